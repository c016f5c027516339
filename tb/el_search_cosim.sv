// ---------------------------------------------------------------------------
// el_search_cosim.sv   d_cosim wrapper of the band search
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim gives the first pin of each list the most significant bit
module el_search_cosim (
    input  logic [6:0] inputs,
    output logic [7:0] outputs
);

    el_search search (
        .clk        (inputs[6]),
        .en         (inputs[5]),
        .start_band (inputs[4:2]),
        .beatf      (inputs[1]),
        .beatq      (inputs[0]),
        .band       (outputs[2:0]),
        .div_rst    (outputs[3]),
        .ota_en     (outputs[4]),
        .lock       (outputs[5]),
        .at_limit   (outputs[6]),
        .fail       (outputs[7])
    );

endmodule

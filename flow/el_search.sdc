# ---------------------------------------------------------------------------
# el_search.sdc   timing constraints of the band search
# ---------------------------------------------------------------------------

current_design el_search

# reference clock from the ref I converter
create_clock -name clk_ref -period 3.333 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk_ref]

# beats, enable and start band arrive through synchronisers or are static
set_input_delay  0.67 -clock clk_ref [get_ports {en start_band[*] beatf beatq}]
set_output_delay 0.67 -clock clk_ref [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs]
set_load 0.01 [all_outputs]

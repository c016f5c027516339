# escort-lock

escort-lock is a 2.40 GHz integer-N LO synthesizer core for a radio transceiver on IHP SG13G2. It multiplies a 300 MHz quadrature reference by 8 with a dual-path quadrature XOR phase detector: the main path compares ref I with div I, the auxiliary path ref Q with div Q, and their currents are summed in one load, so the ripple at twice the reference cancels and the loop can be wide. The same detector gives the two beat signals BEATF and BEATQ, from which a SystemVerilog search picks one of eight VCO bands at start-up before the loop is closed. The core runs from 1.2 V (VCO, dividers, converters, detector, logic) and 3.3 V (the OTA that drives the loop filter).

```
ref I/Q --50R--> C2C x2 --+                     +--> BEATF, BEATQ --> el_search (RTL)
                          +--> el_qxor ---------+                      |  band[2:0], div_rst
div I/Q -------> C2C x2 --+        pd_p/pd_n    +--> el_ota (3.3 V) --> el_loop_filter --> vctrl
   ^                                                                    |   ota_en         |
   +-- el_div2 <-- el_div2 <-- el_div2 <-- el_vco (coil, 3-bit bank, varactor) <----------+
```

## 1. Ports

The core pins are listed in the following table. The search logic connects to the core through internal nets (band[2:0], div_rst, ota_en, beatf, beatq, clk_ref).

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | VCO, dividers, converters, detector, logic |
| vdd_hv | supply | 3.0 to 3.6 V | OTA |
| ref_i_p, ref_i_n, ref_q_p, ref_q_n | input | differential, 0.6 V common mode | 300 MHz reference, Q lagging I by 90 degrees, 50 ohm source |
| tank_p, tank_n | analog | | coil terminals and LO output, 50 fF load each |
| en | input | CMOS | enables the VCO, low holds the search in reset |
| start_band[2:0] | input | CMOS | band loaded by the search at reset |
| lock | output | CMOS | asserted with ota_en when the search has accepted a band and restarted the divider |
| vctrl | analog | 0 to 1.2 V | control voltage, observable |

## 2. Operation

While `en` is low the search is in reset, the band follows start_band and the hold switch ties the loop filter to vdd/2. After `en` rises the VCO starts from its kick, the search waits 16 reference cycles and then judges each band in a window of up to 32 cycles after 8 cycles of settling. Two edges of BEATF or BEATQ closer than 15 cycles mean an error above 5 MHz at the reference (40 MHz at the VCO), and the band is stepped in the direction that the other beat gives. 15 quiet cycles accept the band. On acceptance the logic asserts div_rst for two cycles. A kit flip-flop beside the divider releases it on the ref I converter edge, so div I restarts near its locked phase of 90 degrees behind ref I, and ota_en and lock rise on the same edge.

The auxiliary XOR path cancels the Vctrl ripple at twice the reference. The components at the reference and its third harmonic come only from the converters' duty error and the mismatch of the two paths, so the converters hold their duty error under 1% at every corner.

## 3. Results

RESULTS_TABLE

## 2. Tools

The project needs the following tools, all found on the chip machine image.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; its last line decides, and only `SIGNOFF PASS` is signed off |
| ngspice 45 with the IHP SG13G2 models | every transistor bench, with d_cosim running the logic in Icarus |
| Icarus Verilog 13 | the search testbench and the logic inside the lock run |
| Yosys with read_slang, OpenROAD flow scripts | the stock flow of the search logic |
| Python 3.11 with numpy and pytest | command benches, measurements, the phase-domain model and their tests |

## 3. Setup and test

Setup installs the Python packages and builds the logic; the test runs the unit tests, `signoff run` on every configuration in `signoff/` and prints the pending list.

```
python3 -m pip install numpy pytest && make
make test
```

`bash .ci/run` does both from a clean clone, with the system packages it needs.

CPU_TABLE

# escort-lock

escort-lock is a 2.40 GHz integer-N LO synthesizer core for a radio transceiver on IHP SG13G2. It multiplies a 300 MHz quadrature reference by 8 with a dual-path quadrature XOR phase detector: the main path compares ref I with div I, the auxiliary path ref Q with div Q, and their currents are summed in one load, so the ripple at twice the reference cancels and the loop can be wide. The same detector gives the two beat signals BEATF and BEATQ, from which a SystemVerilog search picks one of eight VCO bands at start-up before the loop is closed. The core runs from 1.2 V (VCO, dividers, converters, detector, logic) and 3.3 V (the OTA that drives the loop filter).

```
ref I/Q --50R--> C2C x2 --+                     +--> BEATF, BEATQ --> el_search (RTL)
                          +--> el_qxor ---------+                      |  band[2:0], div_rst
div I/Q -------> C2C x2 --+        pd_p/pd_n    +--> el_ota (3.3 V) --> el_loop_filter --> vctrl
   ^                                                                    |   ota_en         |
   +-- el_div2 <-- el_div2 <-- el_div2 <-- el_vco (coil, 3-bit bank, varactor) <----------+
```

## 1. Results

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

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

While `en` is low the search is in reset, the band follows start_band and the hold switch ties the loop filter to 0.4 vdd. After `en` rises the VCO starts from its kick, the search waits 16 reference cycles and then judges each band after 8 cycles of settling. The gap g between successive edges of BEATF and BEATQ, in reference cycles, gives the band's error at the VCO as 600 MHz / g. The search acts on each gap as given in the following table.

| Gap | Error at the VCO | Action |
|---|---|---|
| under 15 cycles | over 40 MHz | step towards the target, in the direction that the other beat gives |
| 15 to 18 cycles | 33 to 40 MHz, over half the largest band step | take the next band and end the search |
| 19 to 23 cycles | 26 to 32 MHz | probe the next band and keep the one with the longer gap |
| 24 quiet cycles | under 25 MHz | accept the band |

A window that reaches 60 cycles accepts its band, and every step that ends the search restarts the divider on the same edge, so the search always ends on the band nearest the target or on a neighbour within one cycle of its gap. On acceptance the logic asserts div_rst for two cycles. A kit flip-flop beside the divider releases it on the ref I converter edge, so div I restarts near its locked phase of 90 degrees behind ref I, and ota_en and lock rise on the same edge.

The hold point sits below mid-supply because the loop settles within about half a band step of it, and the varactor groups tune fastest between 0.4 and 0.9 V. The VCO's five varactor cells are split into two groups whose gates are biased at vss and at 0.45 vdd, which flattens Kvco over the control range.

The auxiliary XOR path cancels the Vctrl ripple at twice the reference. The components at the reference and its third harmonic come only from the converters' duty error and the mismatch of the two paths, so the converters hold their duty error under 1% at every corner.

## 3. Results

Every locked row and every row of the project's own is given in the following table, with its worst figure at each corner where it runs. The table was written by doc/results_table.py from the values of one whole `signoff run signoff/escort_lock.toml` on this source (the full sign-off run, 8 cores). That run ended SIGNOFF FAIL because the pending list did not yet name three unmet rows and still named two met ones, and because one planted fault named a row that already failed. The list and the fault were mended after it, and CI runs the whole check again. The analog blocks are simulated as schematics with junction areas and estimated wire loads, and nothing is drawn yet. A row marked unmet stands in signoff/pending with its best figure.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status | Source |
|---|---|---|---|---|---|---|---|
| lock_freq_tt | at most 50 ppm | 0.04547 |  |  |  | met | schematic, full sign-off run |
| lock_freq | at most 50 ppm | 0.04547 | 1.043 | 1.793 | 0.2687 | met | schematic, full sign-off run |
| lock_time | at most 0.6 us | 0.1958 | 0.2093 | 0.2159 | 0.1925 | met | schematic, full sign-off run |
| lock_settle | at most 2 mV | 0.2716 | 1.052 | 1.049 | 0.9281 | met | schematic, full sign-off run |
| lock_vctrl_low | at least 0 V | 0.5666 | 0.3226 | 0.3538 | 0.6048 | met | schematic, full sign-off run |
| lock_vctrl_high | at most 1.2 V | 1.111 | 0.841 | 0.829 | 1.28 | unmet | schematic, full sign-off run |
| band_low_edge | at most 2.3 GHz | 2.158 | 2.08 | 2.076 | 2.24 | met | schematic, full sign-off run |
| band_high_edge | at least 2.5 GHz | 2.618 | 2.54 | 2.539 | 2.699 | met | schematic, full sign-off run |
| band_overlap | at least 20 % | 38.78 | 34.22 | 30.63 | 47.28 | met | schematic, full sign-off run |
| spur | at most -60 dBc | -119.7 | -109.1 | -120.2 | -123.3 | met | schematic, full sign-off run |
| spur_mismatch | at most -60 dBc | -72.3 |  |  |  | met | schematic, full sign-off run |
| spur_stretch | at most -70 dBc | -119.7 | -109.1 | -120.2 | -123.3 | stretch, met | schematic, full sign-off run |
| inband_noise | at most -105 dBc/Hz | -134.1 | -132.4 | -130.9 | -136.9 | met | schematic, full sign-off run |
| phase_margin | at least 50 deg | 53.42 | 54.52 | 54 | 51.94 | met | schematic, full sign-off run |
| crossover | at least 8 MHz | 11.22 | 8.36 | 8.12 | 13.05 | met | schematic, full sign-off run |
| vco_startup | at least 400 mV | 1053 | 677.2 | 648.6 | 1267 | met | schematic, full sign-off run |
| bias_startup | at least 0.95 | 1 | 1 | 1 | 1 | met | schematic, full sign-off run |
| search_from_reset | at most 1.5 us | 0.7323 | 0.8065 | 0.8133 | 0.6897 | met | model, full sign-off run |
| model_agreement | at most 20 % | 11.98 | 22.58 | 8.26 | 22.39 | unmet | model against schematic, full sign-off run |
| jitter_stretch | at most 1 ps | 0.099 | 0.1047 | 0.1221 | 0.08 | stretch, met | model, full sign-off run |
| power | at most 21 mW | 16.24 |  |  |  | met | schematic, full sign-off run |
| logic_bench | at most 0 | 0 |  |  |  | met | RTL in Icarus, full sign-off run |
| logic_cases | at least 48 | 48 |  |  |  | met | RTL in Icarus, full sign-off run |
| logic_reset | at most 0 | 0 |  |  |  | met | RTL in Icarus, full sign-off run |
| flow_setup | at least 0 ns | 0.71 |  |  |  | met | routed logic, full sign-off run |
| flow_hold | at least 0 ns | 0.0834 |  |  |  | met | routed logic, full sign-off run |
| flow_route | at most 0 | 0 |  |  |  | met | routed logic, full sign-off run |
| converter_duty | at most 1 % | 0.286 | 0.3169 | 0.3613 | 0.1064 | met | schematic, full sign-off run |
| divider_headroom | at least 100 mV |  | 112.4 |  |  | met | schematic, full sign-off run |
| divider_restart | at most 90 deg | 44.84 | 45.2 | 45.3 | 44.87 | met | schematic, full sign-off run |
| bias_value | at most 30 % | 0 | 0 | 0 | 0 | met | schematic, full sign-off run |
| beat_gap | at most 15 cycles | 12.8 | 12.84 | 12.83 | 12.83 | met | schematic, full sign-off run |
| beat_sense | at most 0 | 0 | 0 | 0 | 0 | met | schematic, full sign-off run |
| model_vctrl_low | at least 0 V | 0.0559 | 0.0901 | 0.1085 | 0.0425 | met | model, full sign-off run |
| model_vctrl_high | at most 1.2 V | 1.101 | 1.004 | 1.01 | 1.206 | unmet | model, full sign-off run |

The mismatch row runs 12 fixed-seed samples at tt. The lock run finds its start band one below the band nearest 2.40 GHz at the hold voltage with 2 ps VCO runs, and prints its search and settling apart. At tt it starts in band 3, steps once, accepts band 4 and asserts LOCK 0.196 us after enable; the settled div I edge after the restart comes at 112 degrees behind ref I (90 degrees at lock).

## 4. Tools

The project needs the following tools, all found on the chip machine image.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; its last line decides, and only `SIGNOFF PASS` is signed off |
| ngspice 45 with the IHP SG13G2 models | every transistor bench, with d_cosim running the logic in Icarus |
| Icarus Verilog 13 | the search testbench and the logic inside the lock run |
| Yosys with read_slang, OpenROAD flow scripts | the stock flow of the search logic |
| Python 3.11 with numpy and pytest | command benches, measurements, the phase-domain model and their tests |
| matplotlib | the plots of `make plots`, outside CI |
| KLayout 0.30 with the kit's SG13_dev PCells | the layout scripts of el_qxor and el_c2c, and their plots |
| Magic and Netgen | extraction and LVS inside `signoff run` of the drawn cells |

## 5. Setup and test

Setup installs the Python packages and builds the logic; the test runs the unit tests, `signoff run` on every configuration in `signoff/` and prints the pending list.

```
python3 -m pip install numpy pytest && make
make test
```

`bash .ci/run` does both from a clean clone, with the system packages it needs.

The CPU time of each bench at tt is given in the following table, from single runs with `signoff sim` unless noted. The whole of `signoff run`, planted faults included, took 31.6 minutes on 8 cores and 159 CPU minutes (the full sign-off run), so a 2-core machine needs about 80 minutes.

| Bench | CPU time at tt | Note |
|---|---|---|
| lock | 14.4 min | 19.6 min in the full run beside other jobs, 24.8 min at ff_cold; minutes = 45 |
| model | 2.4 min | block runs for its parameters, then 216 model cases |
| bands | 78 s | eight bands, five Vctrl plateaus each |
| startup | 52 s | eight bands |
| chain | 39 s | |
| restart | 39 s | 48 s at ss_cold |
| spur | 52 s | 15.3 min for the 12 mismatch samples |
| noise | 20 s | |
| loop_ac | 51 s | |
| powerup | 5 s | |
| beats | 105 s | |
| search_rtl | 1 s | |
| search_flow | 4 min | stock flow on 2 cores, once |
| ripple (make ripple, not in CI) | 3.2 min | |

## 6. Records kept out of CI

The figures below come from make targets that CI does not run. Each writes its runs under build/records/ or build/ripple/.

| Target | Runs | Record |
|---|---|---|
| `make ripple` | the ripple bench at tt, with the auxiliary path's inputs held static in a second case | doc/ripple_tt.png and the table below |
| `make plots` | `make ripple` and the bands bench at tt | doc/bands_tt.png |
| `make layout-plots` | the layout plotter on build/gds | doc/el_qxor_layout.png, doc/el_c2c_layout.png |
| `make vco-stress` | peak device voltages of the running VCO at tt and ff_cold | escort-lock design review, section 4.1 |
| `make crossed` | each block's shortest bench at six crossed corners | escort-lock crossed-corner record |
| `make lock-range` | transistor lock runs at 2.32 and 2.48 GHz at tt | escort-lock design notes, section 4.14 |

The ripple components at tt are given in the following table (`make ripple`, tt, extracted el_c2c and el_qxor).

| Case | Locked phase | A_1 | A_2 | A_3 | Spur |
|---|---|---|---|---|---|
| Both paths | 91.7 deg | 0.135 mV | 0.060 mV | 0.039 mV | -90.5 dBc |
| Main path alone | 90.9 deg | 0.120 mV | 6.77 mV | 0.040 mV | -62.5 dBc |

The auxiliary path lowers the component at twice the reference by 41 dB, against 77 dB with the schematic detector in the first landing's record.

![Vctrl ripple with both paths and with the main path alone](doc/ripple_tt.png)

![VCO frequency over Vctrl for the eight bands](doc/bands_tt.png)

The drawn cells are shown below (`make layout-plots`).

![Layout of el_qxor](doc/el_qxor_layout.png)

![Layout of el_c2c](doc/el_c2c_layout.png)

## 7. Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per cell, el_top.spice (connections only) and el_coil.spice (lumped coil) |
| layout/ | one KLayout script per drawn cell (el_qxor, el_c2c) and the layout plotter |
| rtl/, tb/ | el_search.sv, its Icarus testbench and the d_cosim wrapper |
| benches/ | bench decks and command benches, shared measurements, make-target records |
| model/ | the phase-domain model |
| flow/ | the stock OpenROAD flow settings and slack script of the search |
| signoff/ | the sign-off configurations of the core and of each drawn cell, the locked limits copy and the pending list |
| doc/ | design review, design notes, the crossed-corner record, plots and the results-table generator |
| tests/ | unit tests, tests/cases (the project's own inputs) and tests/faults (planted bugs) |

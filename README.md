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
| lock | output | CMOS | asserted once the beats have been quiet for 48 reference cycles after the loop closes, deasserted on a cycle slip |
| at_limit | output | CMOS | asserted when the search ended at band 0 or band 7 with the beats still showing an error |
| vctrl | analog | 0 to 1.2 V | control voltage, observable |

## 2. Operation

While `en` is low the search is in reset, the band follows start_band and the hold switch ties the loop filter to 0.4 vdd. After `en` rises the VCO starts from its kick, the search waits 16 reference cycles and then judges each band after 8 cycles of settling. The gap g between successive edges of BEATF and BEATQ, in reference cycles, gives the band's error at the VCO as 600 MHz / g. The search acts on each gap as given in the following table.

| Gap | Error at the VCO | Action |
|---|---|---|
| under 15 cycles | over 40 MHz | step towards the target, in the direction that the other beat gives |
| 15 to 18 cycles | 33 to 40 MHz, over half the largest band step | take the next band and end the search |
| 19 to 23 cycles | 26 to 32 MHz | probe the next band and keep the one with the longer gap |
| 24 quiet cycles | under 25 MHz | accept the band |

A window that reaches 60 cycles accepts its band, and every step that ends the search restarts the divider on the same edge, so the search always ends on the band nearest the target or on a neighbour within one cycle of its gap. On acceptance the logic asserts div_rst for two cycles. A kit flip-flop beside the divider releases it on the ref I converter edge, so div I restarts near its locked phase of 90 degrees behind ref I, and ota_en rises on the same edge and closes the loop.

Once the loop is closed the beats give lock detection, independent of the loop filter. The pull-in can still cross a beat threshold, and every beat edge restarts a count of quiet reference cycles. The lock and status outputs behave as given in the following table.

| Condition after ota_en rises | lock | at_limit |
|---|---|---|
| beats quiet for 48 reference cycles | asserted | low |
| two beat edges under 15 cycles apart while locked (a cycle slip) | deasserted, and asserted again after 48 quiet cycles | low |
| search ended at band 0 or band 7 on a gap under 24 cycles, the target past that band by over 25 MHz | held low | asserted |
| `en` low | low, the search is in reset and starts again from start_band when `en` rises | low |

Searches from one band away close the loop by cycle 75 in the lock runs, and the phase-domain model puts the last beat edge at most 56 cycles after the loop closes over every start band, target, release phase and corner. The quiet count of 48 cycles therefore gives LOCK by 0.6 us even in the model's worst case, and it is twice the gap at which a band is accepted. The slip rule is the gap under which the search steps the band, an error of over 40 MHz at the VCO. A target just past an end band that the loop could still pull in also leaves LOCK low, because the search accepts no band beyond its accept window.

The hold point at 0.4 vdd was chosen from the model's sweep of start band, target and release phase at every corner, With the earlier single varactor group vdd/2 took Vctrl to 1.41 V at ff_cold, and with the present VCO 4/9 vdd took it to -0.026 V at ss_hot (model). The VCO's five varactor cells are split into two groups whose gates are biased at vss and at 0.45 vdd, which flattens Kvco over the control range.

The auxiliary XOR path cancels the Vctrl ripple at twice the reference. The components at the reference and its third harmonic come only from the converters' duty error and the mismatch of the two paths, so the converters hold their duty error under 1% at every corner.

## 3. Results

Every locked row and every row of the project's own is given in the following table, with its worst figure at each corner where it runs. The table was written by doc/results_table.py from the figures of one whole `signoff run signoff/escort_lock.toml` (the full sign-off run, 8 cores). loop_ac and the model failed at ff_cold in that run, on a false operating point of the open-loop servo, and their ff_cold figures come from reruns of those two benches after the servo was limited. proportional_step was added after the run, and its figures are the product of the run's printed I_max and R1. The detector and the converters are drawn, and every bench that lists them simulates their extracted netlists, as the Source column says. The other cells are simulated as schematics with junction areas and estimated wire loads. A row marked unmet stands in signoff/pending with its best figure.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status | Source |
|---|---|---|---|---|---|---|---|
| lock_freq_tt | at most 50 ppm | 1.528 |  |  |  | met | extracted el_c2c and el_qxor, full sign-off run |
| lock_freq | at most 50 ppm | 1.528 | 3.745 | 4.396 | 0.5105 | met | extracted el_c2c and el_qxor, full sign-off run |
| lock_time | at most 0.6 us | 0.2325 | 0.2493 | 0.246 | 0.2191 | met | extracted el_c2c and el_qxor, full sign-off run |
| lock_settle | at most 2 mV | 1.335 | 2.102 | 1.39 | 0.2561 | unmet | extracted el_c2c and el_qxor, full sign-off run |
| lock_vctrl_low | at least 0 V | 0.1725 | 0.2576 | 0.2216 | 0.4103 | met | extracted el_c2c and el_qxor, full sign-off run |
| lock_vctrl_high | at most 1.2 V | 0.583 | 0.7846 | 0.8297 | 0.6443 | met | extracted el_c2c and el_qxor, full sign-off run |
| band_low_edge | at most 2.3 GHz | 2.165 | 2.084 | 2.088 | 2.24 | met | schematic, full sign-off run |
| band_high_edge | at least 2.5 GHz | 2.644 | 2.575 | 2.575 | 2.723 | met | schematic, full sign-off run |
| band_overlap | at least 20 % | 43.08 | 41.02 | 37.2 | 48.9 | met | schematic, full sign-off run |
| spur | at most -60 dBc | -90.47 | -94.25 | -94.24 | -88.92 | met | extracted el_c2c and el_qxor, full sign-off run |
| spur_mismatch | at most -60 dBc | -73.68 |  |  |  | met | extracted el_c2c and el_qxor, full sign-off run |
| spur_stretch | at most -70 dBc | -90.47 | -94.25 | -94.24 | -88.92 | stretch, met | extracted el_c2c and el_qxor, full sign-off run |
| inband_noise | at most -105 dBc/Hz | -134.1 | -132.5 | -131 | -136.7 | met | extracted el_c2c and el_qxor, full sign-off run |
| phase_margin | at least 50 deg | 50.29 | 51.24 | 50.65 | 47.23 | unmet | extracted el_c2c and el_qxor, full sign-off run |
| crossover | at least 8 MHz | 9.84 | 6.01 | 5.3 | 11.48 | unmet | extracted el_c2c and el_qxor, full sign-off run |
| vco_startup | at least 400 mV | 915.3 | 544.8 | 471 | 1235 | met | schematic, full sign-off run |
| bias_startup | at least 0.95 | 1 | 1 | 1 | 1 | met | extracted el_qxor, full sign-off run |
| search_from_reset | at most 1.5 us | 0.7567 | 0.8933 | 0.99 | 0.8034 | met | model, full sign-off run |
| model_agreement | at most 20 % | 10.83 | 6.214 | 4.013 | 33.99 | unmet | model against extracted el_c2c and el_qxor, full sign-off run |
| jitter_stretch | at most 1 ps | 0.1026 | 0.1042 | 0.1171 | 0.0862 | stretch, met | model, full sign-off run |
| power | at most 21 mW | 15.49 |  |  |  | met | extracted el_c2c and el_qxor, full sign-off run |
| logic_bench | at most 0 | 0 |  |  |  | met | RTL in Icarus, full sign-off run |
| logic_cases | at least 48 | 96 |  |  |  | met | RTL in Icarus, full sign-off run |
| logic_reset | at most 0 | 0 |  |  |  | met | RTL in Icarus, full sign-off run |
| flow_setup | at least 0 ns | 0.5432 |  |  |  | met | routed logic, full sign-off run |
| flow_hold | at least 0 ns | 0.0926 |  |  |  | met | routed logic, full sign-off run |
| flow_route | at most 0 | 0 |  |  |  | met | routed logic, full sign-off run |
| converter_duty | at most 1 % | 0.1999 | 0.3431 | 0.3338 | 0.186 | met | extracted el_c2c, full sign-off run |
| divider_headroom | at least 100 mV |  | 111.4 |  |  | met | extracted el_c2c, full sign-off run |
| divider_restart | at most 90 deg | 0.2651 | 0.655 | 0.3842 | 44.88 | met | schematic, full sign-off run |
| divider_restart_crossed | at most 90 deg |  | 45.54 |  |  | met | schematic, full sign-off run |
| bias_value | at most 30 % | 0 | 0 | 0 | 0 | met | extracted el_qxor, full sign-off run |
| beat_gap | at most 15 cycles | 13.09 | 13.26 | 13.19 | 13.08 | met | extracted el_c2c and el_qxor, full sign-off run |
| beat_sense | at most 0 | 0 | 0 | 0 | 0 | met | extracted el_c2c and el_qxor, full sign-off run |
| model_vctrl_low | at least 0 V | 0.0696 | 0.0671 | -0.0067 | 0.1268 | unmet | model, full sign-off run |
| model_vctrl_high | at most 1.2 V | 0.9894 | 0.8652 | 0.9262 | 1.044 | met | model, full sign-off run |
| proportional_step | at most 0.35 V | 0.3233 | 0.2365 | 0.319 | 0.3086 | met | model, full sign-off run |

The mismatch row runs 12 fixed-seed samples at tt. The lock run finds its start band one below the band nearest 2.40 GHz at the hold voltage in 2 ps runs of the band curves, and prints its search and settling apart. At tt it starts in band 3, searches to band 5 (its coarser time step puts the VCO some MHz lower) and asserts LOCK 0.233 us after enable. The settled div I edge after the restart comes at 86 degrees behind ref I at tt, 159 at ss_cold, 149 at ss_hot and 79 at ff_cold (90 at lock). Power is 15.5 mW at tt from the run with the drawn detector and converters.

jitter_stretch is the model's rms jitter at 2.40 GHz, integrated from 10 kHz to 100 MHz offset. It contains the VCO's Leeson noise at the corner temperature and the detector and OTA noise current from .noise runs at the same corner, taken at 1 MHz and held flat. The reference's own noise, the dividers, the converters and the loop filter resistors are left out. The figures in the table were made when the model took the VCO noise at 300 K at every corner. At tt the figure reads 0.1027 ps both before and after the change (two runs of `signoff sim signoff/escort_lock.toml model --corner tt`), of which the VCO alone gives 0.027 ps. With the parameters of that run the jitter at -40 C and 85 C reads 0.1019 and 0.1033 ps, so the cold and hot corners are expected to move by under 1%.

The drawn cells have their own configurations, which both end SIGNOFF PASS with DRC, LVS and extraction (`signoff run` on each). Their rows are given in the following table (extracted).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Area |
|---|---|---|---|---|---|---|
| el_qxor locked_phase (zero-current phase off 90 degrees) | at most 5 deg | 1.30 | 1.84 | 2.02 | 0.60 | 15,933 um2 |
| el_c2c duty_error | at most 1 % | 0.257 | 0.437 | 0.382 | 0.218 | 1,885 um2 |

el_c2c carries the planted layout fault c2c_drain_bar, which its configuration catches at every corner (1.48 to 1.82 %).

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
| KLayout 0.30 with the kit's SG13_dev PCells | the layout scripts of el_qxor, el_c2c and el_ota, and their plots |
| Magic and Netgen | extraction and LVS inside `signoff run` of the drawn cells |

## 5. Setup and test

Setup installs the Python packages and builds the logic and the layouts; the test runs the unit tests, `signoff run` on every configuration in `signoff/` and prints the pending list.

```
python3 -m pip install numpy pytest && make
make test
```

`bash .ci/run` does both from a clean clone, with the system packages it needs.

The time of each bench is given in the following table, from the full sign-off run on 8 cores with eight to ten jobs on the machine. Each run is one ngspice thread, so its time is close to its CPU time. The whole of `signoff run signoff/escort_lock.toml`, planted faults included, took 100 minutes and 524 CPU minutes, so the whole of CI takes about 105 minutes here. 524 CPU minutes is far over the 200 that would let a 2-core machine finish inside CI's 120 minutes, and the budget stands in the pending list (ci_cpu_budget).

| Bench | Time a run | Note |
|---|---|---|
| lock | 61 min at tt and ss_cold, 48 min at ss_hot, 81 min at ff_cold | block runs for the start band and the model, then 0.84 us of the whole loop; minutes = 150 |
| model | 7 to 9 min | band curves and loop runs for its parameters, then the sweep |
| loop_ac | 6 min | band curves, then AC at three operating points |
| spur | 7 to 8.5 min | 12 mismatch samples at tt, about 85 minutes in all |
| beats | 11 min | extracted detector and converters |
| bands | 2.8 min | eight bands, five Vctrl plateaus each |
| startup | 1.5 min | eight bands |
| chain | 1.5 to 1.8 min | |
| restart | 1.1 min | twice as long at ss_cold, which also runs bcs passives |
| noise | 1.6 to 2 min | |
| powerup | 15 s | |
| search_rtl | 1 s | |
| search_flow | 5.7 min | stock flow on 2 cores, once |
| faults | 15 min | restart and the model at every corner, the logic bench once |
| el_qxor, el_c2c configurations | under 5 min each | run beside the core's |

## 6. Records kept out of CI

The figures below come from make targets that CI does not run. Each writes its runs under build/records/ or build/ripple/.

| Target | Runs | Record |
|---|---|---|
| `make ripple` | the ripple bench at tt, with the auxiliary path's inputs held static in a second case | doc/ripple_tt.png and the table below |
| `make plots` | `make ripple` and the bands bench at tt | doc/bands_tt.png |
| `make layout-plots` | the layout plotter on build/gds | doc/el_qxor_layout.png, doc/el_c2c_layout.png, doc/el_ota_layout.png |
| `make vco-stress` | peak device voltages of the running VCO at tt and ff_cold | escort-lock design review, section 4.1 |
| `make crossed` | each block's shortest bench at six crossed corners | escort-lock crossed-corner record |
| `make lock-range` | transistor lock runs at 2.32 and 2.48 GHz at tt | escort-lock design notes, section 4.14 |
| `make beats-far` | the beats bench at a 400 MHz VCO error at every corner | escort-lock design notes, section 4.23 |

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

![Layout of el_ota](doc/el_ota_layout.png)

## 7. Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per cell, el_top.spice (connections only) and el_coil.spice (lumped coil) |
| layout/ | one KLayout script per drawn cell (el_qxor, el_c2c, el_ota) and the layout plotter |
| rtl/, tb/ | el_search.sv, its Icarus testbench and the d_cosim wrapper |
| benches/ | bench decks and command benches, shared measurements, make-target records |
| model/ | the phase-domain model and the extraction of its parameters from block runs |
| flow/ | the stock OpenROAD flow settings and slack script of the search |
| signoff/ | the sign-off configurations of the core and of each drawn cell, the locked limits copy and the pending list |
| doc/ | design review, design notes, the crossed-corner record, plots and the results-table generator |
| tests/ | unit tests, tests/cases (the project's own inputs) and tests/faults (planted bugs) |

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
| start_band[2:0] | input | CMOS | band loaded by the search at reset: the band nearest the target at 0.4 vdd in the datasheet's typical band table, or one of its two neighbours |
| lock | output | CMOS | asserted once BEATQ has been high with both beats quiet for 48 reference cycles after the loop closes, deasserted on a BEATQ edge |
| at_limit | output | CMOS | asserted when the search ended at band 0 or band 7 with the beats still showing an error, the loop then left open |
| fail | output | CMOS | asserted when LOCK has not risen 256 reference cycles after the search ended, or when LOCK falls, held until en falls |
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

Once the loop is closed the beats give lock detection, independent of the loop filter. Locked, BEATF sits at its threshold and BEATQ rests high, so LOCK rises once BEATQ has been high with no edge of either beat for 48 reference cycles. A BEATQ edge while locked is a cycle slip and deasserts LOCK, while a BEATF edge only restarts the count. The status outputs behave as given in the following table (section 5.2 of the datasheet has every state).

| Condition | ota_en | lock | at_limit | fail |
|---|---|---|---|---|
| searching | low | low | low | low |
| loop closed, BEATQ high and quiet for 48 cycles | high | asserted | low | low |
| no LOCK 256 cycles after the search ended, or LOCK lost | high | low | low | asserted |
| search ended at band 0 or band 7 on a gap under 24 cycles | low, the loop held open at 0.4 vdd | low | asserted | asserted 256 cycles later |
| `en` low | low | low | low | low, the search starts again from start_band when `en` rises |

The logic never restarts the search by itself, so `en` must be taken low to search again, and it must stay low for at least 2.2 us so that the hold switch brings Vctrl back within 10 mV of 0.4 vdd before the first decision (hold-return record, datasheet section 5.4). A residual beat under 12.5 MHz can raise LOCK for a quiet stretch, and the BEATQ edge that ends it sets fail, so LOCK must be read together with fail.

The beat averages cannot follow a beat much faster than about 250 MHz at the VCO, and a band that far off reads as quiet and would be accepted. start_band must therefore lie within one band of the band nearest the target in the typical band table (datasheet section 5.1), which leaves at most about 165 MHz of error at the first decision at every corner, where the beats still give edges 2.4 to 3.6 cycles apart (make beats-far).

The hold point at 0.4 vdd was chosen from the model's sweep of start band, target and release phase at every corner. With the earlier single varactor group vdd/2 took Vctrl to 1.41 V at ff_cold, and with the present VCO 4/9 vdd took it to -0.026 V at ss_hot (model). The VCO's five varactor cells are split into two groups whose gates are biased at vss and at 0.45 vdd, which flattens Kvco over the control range.

The auxiliary XOR path cancels the Vctrl ripple at twice the reference. The components at the reference and its third harmonic come only from the converters' duty error and the mismatch of the two paths, so the converters hold their duty error under 1% at every corner.

## 3. Results

Every locked row and every row of the project's own is given in the following table, with its worst figure at each corner where it runs. The table was written by doc/results_table.py from the figures of one whole `signoff run signoff/escort_lock.toml`, the CI run of commit b9fe102 (`.ci/run` on a clean clone with an empty HOME, on six cores). The detector, the converters and the OTA are drawn, and every bench that lists them simulates their extracted netlists, as the Source column says, with parallel fingers written as one device except in the mismatch samples (escort-lock design notes, section 7.7). The VCO, the dividers and the loop filter are simulated as schematics with junction areas and estimated wire loads. A row marked unmet stands in signoff/pending with its best figure. The full characteristics, with each figure's run, are in the escort-lock datasheet, section 4.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status | Source |
|---|---|---|---|---|---|---|---|
| lock_freq_tt | at most 50 ppm | 0.4735 |  |  |  | met | extracted el_c2c and el_ota and el_qxor, CI run of b9fe102 |
| lock_freq | at most 50 ppm | 0.4735 | 12.07 | 1.576 | 0.3877 | met | extracted el_c2c and el_ota and el_qxor, CI run of b9fe102 |
| lock_time | at most 0.6 us | 0.3892 | 0.5127 | 0.4193 | 0.4225 | met | extracted el_c2c and el_ota and el_qxor, CI run of b9fe102 |
| lock_settle | at most 2 mV | 0.241 | 0.7626 | 0.7825 | 0.2213 | met | extracted el_c2c and el_ota and el_qxor, CI run of b9fe102 |
| lock_vctrl_low | at least 0 V | 0.4534 | 0.1173 | 0.09237 | 0.4397 | met | extracted el_c2c and el_ota and el_qxor, CI run of b9fe102 |
| lock_vctrl_high | at most 1.2 V | 1.044 | 0.7749 | 0.7946 | 0.5849 | met | extracted el_c2c and el_ota and el_qxor, CI run of b9fe102 |
| band_low_edge | at most 2.3 GHz | 2.165 | 2.09 | 2.095 | 2.24 | met | schematic, CI run of b9fe102 |
| band_high_edge | at least 2.5 GHz | 2.644 | 2.574 | 2.573 | 2.721 | met | schematic, CI run of b9fe102 |
| band_overlap | at least 20 % | 42.44 | 40.98 | 35.58 | 48.91 | met | schematic, CI run of b9fe102 |
| spur | at most -60 dBc | -90.2 | -95.17 | -96.12 | -87.27 | met | extracted el_c2c and el_ota and el_qxor, CI run of b9fe102 |
| spur_mismatch | at most -60 dBc | -72.84 |  |  |  | met | extracted el_c2c and el_ota and el_qxor, CI run of b9fe102 |
| spur_stretch | at most -70 dBc | -90.2 | -95.17 | -96.12 | -87.27 | stretch, met | extracted el_c2c and el_ota and el_qxor, CI run of b9fe102 |
| inband_noise | at most -105 dBc/Hz | -134 | -132.4 | -130.3 | -136.7 | met | extracted el_c2c and el_ota and el_qxor, CI run of b9fe102 |
| phase_margin | at least 50 deg | 50.3 | 51.53 | 52.14 | 47.44 | unmet | extracted el_c2c and el_ota and el_qxor, CI run of b9fe102 |
| crossover | at least 8 MHz | 9.28 | 7.22 | 5.76 | 11.61 | unmet | extracted el_c2c and el_ota and el_qxor, CI run of b9fe102 |
| vco_startup | at least 400 mV | 915.3 | 544.8 | 471 | 1235 | met | schematic, CI run of b9fe102 |
| bias_startup | at least 0.95 | 1 | 1 | 1 | 1 | met | extracted el_ota and el_qxor, CI run of b9fe102 |
| search_from_reset | at most 1.5 us | 0.6258 | 0.7767 | 0.7233 | 0.6241 | met | model, CI run of b9fe102 |
| model_agreement | at most 20 % | 2.21 | 8.768 | 4.757 | 17.91 | met | model against extracted el_c2c and el_ota and el_qxor, CI run of b9fe102 |
| jitter_stretch | at most 1 ps | 0.1004 | 0.1025 | 0.1176 | 0.0832 | stretch, met | model, CI run of b9fe102 |
| power | at most 21 mW | 15.5 |  |  |  | met | extracted el_c2c and el_ota and el_qxor, CI run of b9fe102 |
| logic_bench | at most 0 | 0 |  |  |  | met | RTL in Icarus, CI run of b9fe102 |
| logic_cases | at least 48 | 170 |  |  |  | met | RTL in Icarus, CI run of b9fe102 |
| logic_reset | at most 0 | 0 |  |  |  | met | RTL in Icarus, CI run of b9fe102 |
| flow_setup | at least 0 ns | 0.2086 |  |  |  | met | routed logic, CI run of b9fe102 |
| flow_hold | at least 0 ns | 0.0814 |  |  |  | met | routed logic, CI run of b9fe102 |
| flow_route | at most 0 | 0 |  |  |  | met | routed logic, CI run of b9fe102 |
| converter_duty | at most 1 % | 0.1999 | 0.3431 | 0.3338 | 0.186 | met | extracted el_c2c, CI run of b9fe102 |
| divider_headroom | at least 100 mV |  | 111.4 |  |  | met | extracted el_c2c, CI run of b9fe102 |
| divider_restart | at most 90 deg | 0.2651 | 0.655 | 0.3842 | 44.88 | met | schematic, CI run of b9fe102 |
| divider_restart_crossed | at most 90 deg |  | 45.54 |  |  | met | schematic, CI run of b9fe102 |
| bias_value | at most 30 % | 6.417e-05 | 0 | 0 | 6.571e-05 | met | extracted el_ota and el_qxor, CI run of b9fe102 |
| beat_gap | at most 15 cycles | 13.09 | 13.26 | 13.18 | 13.08 | met | extracted el_c2c and el_qxor, CI run of b9fe102 |
| beat_sense | at most 0 | 0 | 0 | 0 | 0 | met | extracted el_c2c and el_qxor, CI run of b9fe102 |
| model_vctrl_low | at least 0 V | 0.0712 | 0.0643 | -0.008 | 0.1222 | unmet | model, CI run of b9fe102 |
| model_vctrl_high | at most 1.2 V | 1.083 | 0.9125 | 0.9624 | 1.148 | met | model, CI run of b9fe102 |
| proportional_step | at most 0.35 V | 0.3255 | 0.2415 | 0.3205 | 0.3138 | met | extracted el_c2c and el_ota and el_qxor, CI run of b9fe102 |

The mismatch row runs 12 fixed-seed samples at tt. The spur rows are judged at the operating point of largest Kvco times the loaded filter impedance at fref, over the bands the search can accept at 2.32, 2.40 and 2.48 GHz (escort-lock datasheet, section 6.2), which was band 4 at 2.40 GHz at tt, band 7 at 2.48 GHz at ss_cold and ss_hot, and band 4 at 2.48 GHz at ff_cold. The in-band noise is judged at the worst of vdd/2 and both ends of the Vctrl range the loop can settle in, which was the lowest end at every corner. The lock run finds its start band one below the band nearest 2.40 GHz at the hold voltage in the band curves. It runs the trapezoidal rule at 10 ps, whose VCO runs 3.0 to 5.2 MHz below the band curves (escort-lock design notes, section 7.10; 5.2 MHz at ss_cold stands as a listed miss, lock_vco_offset). In the lock bench of the CI run of b9fe102 (extracted detector, converters and OTA), at tt it starts in band 3 and searches to band 4, the loop closes 0.229 us after enable with no beat edge after it, and LOCK rises at 0.389 us, 0.012 us before Vctrl's cycle mean has settled within 2 mV (0.118 us before it at ss_hot, pending: lock_before_settling). The settled div I edge after the restart comes at 138 degrees behind ref I at tt, 169 at ss_cold, 142 at ss_hot and 81 at ff_cold (90 at lock). Power is 15.5 mW at tt.

jitter_stretch is the model's rms jitter at 2.40 GHz, integrated from 10 kHz to 100 MHz offset. It contains the VCO's Leeson noise at the corner temperature and the detector and OTA noise current from .noise runs at the same corner, taken at 1 MHz and held flat. The reference's own noise, the dividers, the converters and the loop filter resistors are left out.

The drawn cells have their own configurations, which all end SIGNOFF PASS with DRC, LVS and extraction (`signoff run` on each, in the CI run on a clean clone). Their rows are given in the following table (extracted).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Area |
|---|---|---|---|---|---|---|
| el_qxor locked_phase (zero-current phase off 90 degrees) | at most 5 deg | 1.30 | 1.84 | 2.02 | 0.60 | 15,933 um2 |
| el_c2c duty_error | at most 1 % | 0.257 | 0.437 | 0.382 | 0.218 | 1,885 um2 |
| el_ota limit_step (larger output limit times R1) | at most 0.35 V | 0.343 | 0.256 | 0.338 | 0.333 | 21,895 um2 |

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

Every bench runs each deck its figures rest on in its own folder, and each mismatch sample of the spur bench runs its own decks at its own models. No run is copied from one bench to another (escort-lock design notes, section 7.1).

The CI run of commit b9fe102 on a clean clone with an empty HOME, pinned to six of the eight cores (taskset), took 57.0 minutes and 310.1 CPU minutes (user and system time of `.ci/run` as a whole, package installation, build, unit tests and the four sign-off configurations with their planted faults included), against 435.5 CPU minutes for the CI run of a777fc8. That is still more than the 200 CPU minutes in which a two-core machine must finish CI, so the figure stands in the pending list (ci_cpu_time). The time of each bench in that run is given in the following table (`make run-cost COST_RUN=build/signoff/escort_lock/spec` on the run's folder). A run's minutes are the span of the files in its folder, and the ngspice column adds the CPU time of each simulator run that a command bench lists in its runs_cpu.txt.

| Bench | Runs | Minutes in all | A run | ngspice CPU min | A run simulates |
|---|---|---|---|---|---|
| lock | 4 | 139.9 | 34.1 to 35.6 | 134.5 | the model's block runs, then 0.84 us of the whole loop (trapezoidal, 10 ps); minutes = 150 |
| spur | 4 and 12 samples | 57.2 | 2.9 to 4.2 | 56.4 | band curves, filter and tuning-port AC, Kvco, phase search, locked ripple |
| model | 4 | 25.3 | 6.0 to 6.8 | 19.1 | the model's block runs and noise states, then its sweep in Python |
| beats | 4 | 18.6 | 4.0 to 5.4 | 18.5 | two beat transients of the extracted detector and converters |
| loop_ac | 4 | 9.7 | 2.3 to 2.8 | 9.6 | detector gain, band curves, AC at three operating points, loop delay |
| search_flow | 1 | 9.3 | | | stock flow |
| chain | 4 | 7.6 | 1.7 to 2.0 | | |
| restart | 4 | 7.6 | 1.3 to 3.0 | | twice as long at ss_cold, which also runs bcs passives |
| noise | 4 | 7.0 | 1.4 to 2.0 | 6.9 | detector gain, band curves, noise at three Vctrl points |
| startup | 4 | 7.0 | 1.7 to 1.8 | | eight bands |
| bands | 4 | 6.3 | 0.9 to 2.2 | 4.1 | band curves |
| ota_limit | 4 | 2.9 | 0.7 to 0.8 | 2.9 | two OTA limit runs and the filter |
| powerup | 4 | 1.3 | 0.3 to 0.4 | | 3 us of supply ramp |
| search_rtl | 1 | 0.3 | | | 170 cases |
| faults | 9 | 9.4 | | 2.8 | restart and ota_limit at every corner, the logic bench once |
| el_qxor, el_c2c, el_ota configurations | 4 each | 12.9 | | 3.0 | DRC, LVS and extraction besides, about a minute each |

The cost was cut by shorter block runs, each checked against the longer run it replaces in a test under tests/cases: the detector gain, delay and OTA limit runs (section 7.2 of the design notes), a 17 ns band-curve deck with a start near the tank's amplitude (1.11), a spur bench that runs only what its figures rest on (7.3) and a faster model beat path (7.4). Then every bench but the mismatch samples took the extracted cells with their parallel fingers merged, 131 of them, which gave the same waveforms at two thirds of the lock deck's CPU time (7.7); the band-curve and divider-delay decks moved from gear at 2 ps to the trapezoidal rule at 4 ps with the same figures (7.8); and the powerup deck took the tuning port as its capacitance instead of a disabled VCO, which had cost 7.9 minutes at ss_hot (7.9). The lock transient did not get cheaper: checked against gear at 5 ps, gear at 10 ps ran its VCO 15 to 17 MHz slow and read Vctrl about 0.1 V high, so the deck moved to the trapezoidal rule at 10 ps, which matched the finer run at the same cost (7.10). The spur's ripple run keeps ten periods because of a start transient of the OTA's mean current (7.2).

A second clean-clone `.ci/run` of commit 0312ffc (the same benches and decks as b9fe102), pinned to two cores (taskset) and started 39 minutes before the six-core run, exited 0 after 144.0 minutes and 283.1 CPU minutes, with the same verdicts. It was still running at 120 minutes, with the beats, chain, restart, ota_limit, flow and fault runs still to come, so CI does not yet fit a two-core machine. Its four lock runs took 32.9 to 42.1 minutes each, 150.1 in all, about as long as on six cores.

## 6. Records kept out of CI

The figures below come from make targets that CI does not run. Each writes its runs under build/records/ or build/ripple/.

| Target | Runs | Record |
|---|---|---|
| `make ripple` | the ripple bench at tt, with the auxiliary path's inputs held static in a second case | doc/ripple_tt.png and the table below |
| `make plots` | `make ripple` and the bands bench at tt | doc/bands_tt.png |
| `make layout-plots` | the layout plotter on build/gds | doc/el_qxor_layout.png, doc/el_c2c_layout.png, doc/el_ota_layout.png |
| `make vco-stress` | peak device voltages of the running VCO at tt and ff_cold | escort-lock design review, section 4.1 |
| `make crossed` | each block's shortest bench at six crossed corners | escort-lock crossed-corner record |
| `make lock-range` | transistor lock runs at 2.32 and 2.48 GHz at tt | escort-lock design notes, sections 4.14 and 4.27 |
| `make lock-restart-record` | the lock run at 2.40 GHz at tt with the restart flop on the ref Q edge | escort-lock design notes, section 4.27 |
| `make beats-far` | the beats bench at 400 MHz and at 200 MHz of VCO error at every corner | escort-lock design notes, sections 4.23 and 4.24 |
| `make hold-return` | Vctrl's return to 0.4 vdd after en falls, from 0 V and 1.2 V, at every corner | datasheet, section 5.4 |
| `make lock-record`, `make model-record` | the lock bench, and the model with loop_ac, at tt into build/records/ | inputs of the datasheet plots |
| `make datasheet-plots` | the plotter on a lock run and a model run (LOCK_RUN, MODEL_RUN, LOOP_AC_RUN) | doc/lock_tt.png from the CI run of b9fe102, doc/loop_gain_tt.png and doc/phase_noise_tt.png from an earlier CI run |
| `make characteristics` | doc/results_table.py on a sign-off run's values (VALUES, RUN_NAME) | doc/characteristics.rst, made from the CI run of b9fe102 |
| `make lock-step-record` | the lock bench with gear and trapezoidal integration at several maximum steps, at tt and ff_cold (gear at 5 ps the reference), and the chosen setting at ss_hot and ss_cold | tests/cases/lock_step.json, escort-lock design notes, sections 7.5 and 7.10 |
| `make merge-check` | the first 120 ns of a lock bench's deck with every extracted finger and with merged fingers (MERGE_LOCK) | tests/cases/device_merge_check.json, escort-lock design notes, section 7.7 |
| `make divider-method-check` | the divider delay deck with gear at 2 ps and the trapezoidal rule at 4 ps, from lock bench folders of three corners (DIVIDER_FOLDERS) | tests/cases/divider_method.json, escort-lock design notes, section 7.8 |
| `make run-cost` | benches/run_cost.py on a finished sign-off run's folder (COST_RUN) | the bench table of section 5 |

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
| benches/ | bench decks and command benches, common measurements, make-target records |
| model/ | the phase-domain model and the extraction of its parameters from block runs |
| flow/ | the stock OpenROAD flow settings and slack script of the search |
| signoff/ | the sign-off configurations of the core and of each drawn cell, the locked limits copy and the pending list |
| doc/ | datasheet, design review, design notes, the crossed-corner record, plots and the results-table generator |
| tests/ | unit tests, tests/cases (the project's own inputs) and tests/faults (planted bugs) |

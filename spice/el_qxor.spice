* ---------------------------------------------------------------------------
* el_qxor.spice   dual-path quadrature XOR detector with beat comparators
* ---------------------------------------------------------------------------
*
* Locked point: div I lags ref I by 90 degrees. Both paths then steer
* complementary squares into one load pair, so pd_p - pd_n is flat. A lag above
* 90 degrees raises pd_p - pd_n.
*
* Beat sign: beatf rises while beatq is high when the VCO is slow, and while
* beatq is low when the VCO is fast. Locked, beatq rests high and beatf holds
* whichever level it had.
*
* Each beat is taken from an XOR average and its XNOR complement, which cross
* at exactly vdd/2. A latch set by the XNOR side and reset by the XOR side
* switches at vdd - V_M rising and V_M falling, so both thresholds sit
* symmetric about vdd/2 whatever the trip point V_M of its inverters.

.subckt el_qxor ref_i ref_ib ref_q ref_qb div_i div_ib div_q div_qb pd_p pd_n
+ beatf beatq vdd vss

* The layout's dummies have every terminal on vss (vdd for PMOS), which LVS
* drops, so they are not listed here.

* ---------------------------------------------------------------------------
* Load pair
* ---------------------------------------------------------------------------

* 520 ohm with 0.7 mA a path sets about 0.36 V/rad. Each load is two
* parallel 1 um units, placed p n n p in the layout. Two such halves have the
* body and contact resistance of one 2 um resistor.
xrl_p1  vdd    pd_p vss  rppd w=1u l=3.75u
xrl_p2  vdd    pd_p vss  rppd w=1u l=3.75u
xrl_n1  vdd    pd_n vss  rppd w=1u l=3.75u
xrl_n2  vdd    pd_n vss  rppd w=1u l=3.75u
* 0.22 pF across the pair, with the OTA gates a pole near 210 MHz
xcl     pd_p pd_n     cap_cmim w=12u l=12u

* ---------------------------------------------------------------------------
* Main path: ref I against div I
* ---------------------------------------------------------------------------

* tail resistor sets 0.7 mA from the switch source level, two parallel units
* placed m a a m with the auxiliary tail
xrt_m1  tail_m vss  vss  rppd w=1u l=2.5u
xrt_m2  tail_m vss  vss  rppd w=1u l=2.5u
* bottom switches run in triode, wide for a low drop
xm_mi   main_a ref_i  tail_m vss  sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xm_mib  main_b ref_ib tail_m vss  sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
* top quad, with the beat gates 13 to 38 fF on a div converter output
xm_m1   pd_p div_i  main_a vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
xm_m2   pd_n div_ib main_a vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
xm_m3   pd_n div_i  main_b vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
xm_m4   pd_p div_ib main_b vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* ---------------------------------------------------------------------------
* Auxiliary path: ref Q against div Q
* ---------------------------------------------------------------------------

* copy of the main path, a quarter period later
xrt_a1  tail_a vss  vss  rppd w=1u l=2.5u
xrt_a2  tail_a vss  vss  rppd w=1u l=2.5u
xm_aq   aux_a ref_q  tail_a vss  sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xm_aqb  aux_b ref_qb tail_a vss  sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xm_a1   pd_p div_q  aux_a vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
xm_a2   pd_n div_qb aux_a vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
xm_a3   pd_n div_q  aux_b vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
xm_a4   pd_p div_qb aux_b vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* ---------------------------------------------------------------------------
* Beat path: pass-gate XORs averaged on rppd and cap_cmim
* ---------------------------------------------------------------------------
*
* The F pair sees the detector phase and the Q pair the same phase plus 90
* degrees, so the two averages are triangles in quadrature at the beat.

* F pair, ref I with div I
xb_f1n  xor_f1 ref_ib div_i  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_f1p  xor_f1 ref_i  div_i  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb_f2n  xor_f1 ref_i  div_ib vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_f2p  xor_f1 ref_ib div_ib vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* F pair, ref Q with div Q
xb_f3n  xor_f2 ref_qb div_q  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_f3p  xor_f2 ref_q  div_q  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb_f4n  xor_f2 ref_q  div_qb vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_f4p  xor_f2 ref_qb div_qb vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Q pair, ref I with div Q
xb_q1n  xor_q1 ref_ib div_q  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_q1p  xor_q1 ref_i  div_q  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb_q2n  xor_q1 ref_i  div_qb vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_q2p  xor_q1 ref_ib div_qb vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Q pair, ref Q with div I inverted (div Q a quarter later)
xb_q3n  xor_q2 ref_qb div_ib vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_q3p  xor_q2 ref_q  div_ib vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb_q4n  xor_q2 ref_q  div_i  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_q4p  xor_q2 ref_qb div_i  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---------------------------------------------------------------------------
* Complement beat path: the same gates with div swapped
* ---------------------------------------------------------------------------
*
* Every XNOR gate repeats its XOR gate with the div pair swapped, so it loads
* each div converter output with one more pass gate of junction and channel.

* F pair XNOR, ref I
xb_f1xn xnor_f1 ref_ib div_ib vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_f1xp xnor_f1 ref_i  div_ib vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb_f2xn xnor_f1 ref_i  div_i  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_f2xp xnor_f1 ref_ib div_i  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* F pair XNOR, ref Q
xb_f3xn xnor_f2 ref_qb div_qb vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_f3xp xnor_f2 ref_q  div_qb vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb_f4xn xnor_f2 ref_q  div_q  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_f4xp xnor_f2 ref_qb div_q  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Q pair XNOR, ref I
xb_q1xn xnor_q1 ref_ib div_qb vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_q1xp xnor_q1 ref_i  div_qb vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb_q2xn xnor_q1 ref_i  div_q  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_q2xp xnor_q1 ref_ib div_q  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Q pair XNOR, ref Q
xb_q3xn xnor_q2 ref_qb div_i  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_q3xp xnor_q2 ref_q  div_i  vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb_q4xn xnor_q2 ref_q  div_ib vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb_q4xp xnor_q2 ref_qb div_ib vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---------------------------------------------------------------------------
* Averages
* ---------------------------------------------------------------------------

* 40 kohm from each gate, two in parallel on 150 fF, 3 ns from the resistors
* alone and about 6 ns as the beat path run measures it. Each resistor is two
* series halves of 38.5 um, which adds 0.35% of contact resistance and halves
* the height of the bank.
xrb_f1a  xor_f1  mid_f1  vss  rppd w=0.5u l=38.5u
xrb_f1b  mid_f1  avg_f   vss  rppd w=0.5u l=38.5u
xrb_f2a  xor_f2  mid_f2  vss  rppd w=0.5u l=38.5u
xrb_f2b  mid_f2  avg_f   vss  rppd w=0.5u l=38.5u
xrb_q1a  xor_q1  mid_q1  vss  rppd w=0.5u l=38.5u
xrb_q1b  mid_q1  avg_q   vss  rppd w=0.5u l=38.5u
xrb_q2a  xor_q2  mid_q2  vss  rppd w=0.5u l=38.5u
xrb_q2b  mid_q2  avg_q   vss  rppd w=0.5u l=38.5u
xrb_f1xa xnor_f1 mid_f1x vss  rppd w=0.5u l=38.5u
xrb_f1xb mid_f1x avg_fx  vss  rppd w=0.5u l=38.5u
xrb_f2xa xnor_f2 mid_f2x vss  rppd w=0.5u l=38.5u
xrb_f2xb mid_f2x avg_fx  vss  rppd w=0.5u l=38.5u
xrb_q1xa xnor_q1 mid_q1x vss  rppd w=0.5u l=38.5u
xrb_q1xb mid_q1x avg_qx  vss  rppd w=0.5u l=38.5u
xrb_q2xa xnor_q2 mid_q2x vss  rppd w=0.5u l=38.5u
xrb_q2xb mid_q2x avg_qx  vss  rppd w=0.5u l=38.5u
* averaging capacitors, each two 7.07 um units placed a b b a with its
* complement
xcb_f1   avg_f  vss  cap_cmim w=7.07u l=7.07u
xcb_f2   avg_f  vss  cap_cmim w=7.07u l=7.07u
xcb_fx1  avg_fx vss  cap_cmim w=7.07u l=7.07u
xcb_fx2  avg_fx vss  cap_cmim w=7.07u l=7.07u
xcb_q1   avg_q  vss  cap_cmim w=7.07u l=7.07u
xcb_q2   avg_q  vss  cap_cmim w=7.07u l=7.07u
xcb_qx1  avg_qx vss  cap_cmim w=7.07u l=7.07u
xcb_qx2  avg_qx vss  cap_cmim w=7.07u l=7.07u

* ---------------------------------------------------------------------------
* Beat comparators
* ---------------------------------------------------------------------------
*
* The trip inverters sit at 0.30 to 0.37 vdd over the corners, which leaves
* at least 0.13 vdd between a locked average at vdd/2 and either threshold.
* Their inputs rest near vdd/2 when locked, so both devices are long to hold
* the crowbar current to 1 uA an inverter at tt (2.4 uA at ff_cold).

* a strong long NMOS and a weak long PMOS pull the trip point down to
* about 0.3 vdd
xt_fn   reset_f avg_f  vss vss  sg13_lv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xt_fp   reset_f avg_f  vdd vdd  sg13_lv_pmos w=0.3u l=1u   as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the same on the XNOR average
xt_fxn  set_f   avg_fx vss vss  sg13_lv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xt_fxp  set_f   avg_fx vdd vdd  sg13_lv_pmos w=0.3u l=1u   as=0.102p ad=0.102p ps=1.28u pd=1.28u

* beatf NOR, reset side, drives one inv_1 and the other NOR
xl_f1n  beatf   reset_f  vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl_f2n  beatf   beatf_b  vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* series PMOS twice the NMOS
xl_f1p  stack_f reset_f  vdd     vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl_f2p  beatf   beatf_b  stack_f vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* beatf_b NOR, set side, copy of the reset side
xl_f3n  beatf_b set_f    vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl_f4n  beatf_b beatf    vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl_f3p  stbk_f  set_f    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl_f4p  beatf_b beatf    stbk_f  vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Q trip inverters as F
xt_qn   reset_q avg_q  vss vss  sg13_lv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xt_qp   reset_q avg_q  vdd vdd  sg13_lv_pmos w=0.3u l=1u   as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt_qxn  set_q   avg_qx vss vss  sg13_lv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xt_qxp  set_q   avg_qx vdd vdd  sg13_lv_pmos w=0.3u l=1u   as=0.102p ad=0.102p ps=1.28u pd=1.28u

* beatq latch as beatf
xl_q1n  beatq   reset_q  vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl_q2n  beatq   beatq_b  vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl_q1p  stack_q reset_q  vdd     vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl_q2p  beatq   beatq_b  stack_q vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl_q3n  beatq_b set_q    vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl_q4n  beatq_b beatq    vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl_q3p  stbk_q  set_q    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl_q4p  beatq_b beatq    stbk_q  vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends el_qxor

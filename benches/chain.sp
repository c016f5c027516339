escort-lock divider chain and converters
* ---------------------------------------------------------------------------
* chain.sp   divide-by-8 chain with its four converters
* ---------------------------------------------------------------------------

.param fvco   = 2.4g
.param fref   = 300meg
.param tref   = {1/fref}
.param tedge  = 100p
.param refamp = 0.2

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

vdiv  vdd_div 0 {vdd}
vc2c  vdd_c2c 0 {vdd}
vfree vdd_free 0 {vdd}

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------

* A short reset pulse starts every stage from a defined state. Without it a
* stage can sit on its balanced, metastable solution, because the
* simulator adds no noise. Reset is low at the operating point so that the
* coupling capacitors start near their running charge.
vrst  rst 0 pwl(0 0 200p 0 {200p+tedge} {vdd} 600p {vdd} {600p+tedge} 0)

* ---------------------------------------------------------------------------
* Tank stand-in, 0.8 V differential peak at 1.2 V
* ---------------------------------------------------------------------------

vtankp tank_src_p 0 sin({vdd} 0.4 {fvco})
vtankn tank_src_n 0 sin({vdd} -0.4 {fvco})
rtankp tank_src_p tank_p 100
rtankn tank_src_n tank_n 100
* LO load of the tank
ctankp tank_p 0 50f
ctankn tank_n 0 50f

* ---------------------------------------------------------------------------
* Divider chain
* ---------------------------------------------------------------------------

x1 tank_p tank_n rst s1_i_p s1_i_n s1_q_p s1_q_n vdd_div 0 el_div2 itail=1.6
x2 s1_i_p s1_i_n rst s2_i_p s2_i_n s2_q_p s2_q_n vdd_div 0 el_div2 itail=0.9
x3 s2_i_p s2_i_n rst div_i_p div_i_n div_q_p div_q_n vdd_div 0 el_div2 itail=0.6

* ---------------------------------------------------------------------------
* Reference, 0.4 V differential peak at 0.6 V through 50 ohm
* ---------------------------------------------------------------------------

* Each source starts at its mean, so the coupling capacitors of the
* converters start charged as in steady state.
vrefip ref_src_ip 0 pwl(0 0.6 {tedge/2} {0.6+refamp} {tref/2-tedge/2} {0.6+refamp}
+ {tref/2+tedge/2} {0.6-refamp} {tref-tedge/2} {0.6-refamp} {tref+tedge/2} {0.6+refamp}) r={tedge/2}
vrefin ref_src_in 0 pwl(0 0.6 {tedge/2} {0.6-refamp} {tref/2-tedge/2} {0.6-refamp}
+ {tref/2+tedge/2} {0.6+refamp} {tref-tedge/2} {0.6+refamp} {tref+tedge/2} {0.6-refamp}) r={tedge/2}
vrefqp ref_src_qp 0 pwl(0 0.6 {tedge/2} {0.6+refamp} {tref/2-tedge/2} {0.6+refamp}
+ {tref/2+tedge/2} {0.6-refamp} {tref-tedge/2} {0.6-refamp} {tref+tedge/2} {0.6+refamp}) r={tedge/2} td={tref/4}
vrefqn ref_src_qn 0 pwl(0 0.6 {tedge/2} {0.6-refamp} {tref/2-tedge/2} {0.6-refamp}
+ {tref/2+tedge/2} {0.6+refamp} {tref-tedge/2} {0.6+refamp} {tref+tedge/2} {0.6-refamp}) r={tedge/2} td={tref/4}
rrefip ref_src_ip ref_i_p 50
rrefin ref_src_in ref_i_n 50
rrefqp ref_src_qp ref_q_p 50
rrefqn ref_src_qn ref_q_n 50

* ---------------------------------------------------------------------------
* Converters with detector loads
* ---------------------------------------------------------------------------

xcdi div_i_p div_i_n cdi cdi_b vdd_c2c 0 el_c2c
xcdq div_q_p div_q_n cdq cdq_b vdd_c2c 0 el_c2c
xcri ref_i_p ref_i_n cri cri_b vdd_c2c 0 el_c2c
xcrq ref_q_p ref_q_n crq crq_b vdd_c2c 0 el_c2c

* gate load of one detector input
cldi  cdi   0 15f
cldib cdi_b 0 15f
cldq  cdq   0 15f
cldqb cdq_b 0 15f
clri  cri   0 15f
clrib cri_b 0 15f
clrq  crq   0 15f
clrqb crq_b 0 15f
* route to the detector, as the cw_ loads of el_top
cwdi  cdi   0 8f
cwdib cdi_b 0 8f
cwdq  cdq   0 8f
cwdqb cdq_b 0 8f
cwri  cri   0 8f
cwrib cri_b 0 8f
cwrq  crq   0 8f
cwrqb crq_b 0 8f

* ---------------------------------------------------------------------------
* Free-running stages for the self-oscillation check
* ---------------------------------------------------------------------------

vbal balance 0 {vdd}
xf1 balance balance rst f1_i_p f1_i_n f1_q_p f1_q_n vdd_free 0 el_div2 itail=1.6
xf2 balance balance rst f2_i_p f2_i_n f2_q_p f2_q_n vdd_free 0 el_div2 itail=0.9
xf3 balance balance rst f3_i_p f3_i_n f3_q_p f3_q_n vdd_free 0 el_div2 itail=0.6
* next-stage clock load of each free-running stage
cf1p f1_i_p 0 15f
cf1n f1_i_n 0 15f
cf2p f2_i_p 0 15f
cf2n f2_i_n 0 15f
cf3p f3_i_p 0 15f
cf3n f3_i_n 0 15f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.control
* vsat is vds minus vdsat, an operating-point output of the PSP model
save i(vdiv) i(vc2c)
+ div_i_p div_i_n div_q_p div_q_n cdi cdi_b cdq cdq_b cri cri_b crq crq_b
+ f1_i_p f1_i_n f2_i_p f2_i_n f3_i_p f3_i_n
+ @n.x1.xmmt.nsg13_lv_nmos[vsat] @n.x1.xmmt.nsg13_lv_nmos[ids]
+ @n.x1.xmmh.nsg13_lv_nmos[vsat] @n.x1.xmmh.nsg13_lv_nmos[ids]
+ @n.x1.xmst.nsg13_lv_nmos[vsat] @n.x1.xmst.nsg13_lv_nmos[ids]
+ @n.x1.xmsh.nsg13_lv_nmos[vsat] @n.x1.xmsh.nsg13_lv_nmos[ids]
+ @n.x1.xmmtp.nsg13_lv_nmos[vsat] @n.x1.xmmtp.nsg13_lv_nmos[ids]
+ @n.x1.xmmtn.nsg13_lv_nmos[vsat] @n.x1.xmmtn.nsg13_lv_nmos[ids]
+ @n.x1.xmmhp.nsg13_lv_nmos[vsat] @n.x1.xmmhp.nsg13_lv_nmos[ids]
+ @n.x1.xmmhn.nsg13_lv_nmos[vsat] @n.x1.xmmhn.nsg13_lv_nmos[ids]
+ @n.x1.xmstp.nsg13_lv_nmos[vsat] @n.x1.xmstp.nsg13_lv_nmos[ids]
+ @n.x1.xmstn.nsg13_lv_nmos[vsat] @n.x1.xmstn.nsg13_lv_nmos[ids]
+ @n.x1.xmshp.nsg13_lv_nmos[vsat] @n.x1.xmshp.nsg13_lv_nmos[ids]
+ @n.x1.xmshn.nsg13_lv_nmos[vsat] @n.x1.xmshn.nsg13_lv_nmos[ids]
+ @n.x2.xmmt.nsg13_lv_nmos[vsat] @n.x2.xmmt.nsg13_lv_nmos[ids]
+ @n.x2.xmmh.nsg13_lv_nmos[vsat] @n.x2.xmmh.nsg13_lv_nmos[ids]
+ @n.x2.xmst.nsg13_lv_nmos[vsat] @n.x2.xmst.nsg13_lv_nmos[ids]
+ @n.x2.xmsh.nsg13_lv_nmos[vsat] @n.x2.xmsh.nsg13_lv_nmos[ids]
+ @n.x2.xmmtp.nsg13_lv_nmos[vsat] @n.x2.xmmtp.nsg13_lv_nmos[ids]
+ @n.x2.xmmtn.nsg13_lv_nmos[vsat] @n.x2.xmmtn.nsg13_lv_nmos[ids]
+ @n.x2.xmmhp.nsg13_lv_nmos[vsat] @n.x2.xmmhp.nsg13_lv_nmos[ids]
+ @n.x2.xmmhn.nsg13_lv_nmos[vsat] @n.x2.xmmhn.nsg13_lv_nmos[ids]
+ @n.x2.xmstp.nsg13_lv_nmos[vsat] @n.x2.xmstp.nsg13_lv_nmos[ids]
+ @n.x2.xmstn.nsg13_lv_nmos[vsat] @n.x2.xmstn.nsg13_lv_nmos[ids]
+ @n.x2.xmshp.nsg13_lv_nmos[vsat] @n.x2.xmshp.nsg13_lv_nmos[ids]
+ @n.x2.xmshn.nsg13_lv_nmos[vsat] @n.x2.xmshn.nsg13_lv_nmos[ids]
+ @n.x3.xmmt.nsg13_lv_nmos[vsat] @n.x3.xmmt.nsg13_lv_nmos[ids]
+ @n.x3.xmmh.nsg13_lv_nmos[vsat] @n.x3.xmmh.nsg13_lv_nmos[ids]
+ @n.x3.xmst.nsg13_lv_nmos[vsat] @n.x3.xmst.nsg13_lv_nmos[ids]
+ @n.x3.xmsh.nsg13_lv_nmos[vsat] @n.x3.xmsh.nsg13_lv_nmos[ids]
+ @n.x3.xmmtp.nsg13_lv_nmos[vsat] @n.x3.xmmtp.nsg13_lv_nmos[ids]
+ @n.x3.xmmtn.nsg13_lv_nmos[vsat] @n.x3.xmmtn.nsg13_lv_nmos[ids]
+ @n.x3.xmmhp.nsg13_lv_nmos[vsat] @n.x3.xmmhp.nsg13_lv_nmos[ids]
+ @n.x3.xmmhn.nsg13_lv_nmos[vsat] @n.x3.xmmhn.nsg13_lv_nmos[ids]
+ @n.x3.xmstp.nsg13_lv_nmos[vsat] @n.x3.xmstp.nsg13_lv_nmos[ids]
+ @n.x3.xmstn.nsg13_lv_nmos[vsat] @n.x3.xmstn.nsg13_lv_nmos[ids]
+ @n.x3.xmshp.nsg13_lv_nmos[vsat] @n.x3.xmshp.nsg13_lv_nmos[ids]
+ @n.x3.xmshn.nsg13_lv_nmos[vsat] @n.x3.xmshn.nsg13_lv_nmos[ids]

tran 2p 45n 0 5p

* chain_post.py reads these tables in this column order
wrdata chain_signals.txt div_i_p div_i_n div_q_p div_q_n cdi cdi_b cdq cdq_b cri cri_b crq crq_b
wrdata chain_supply.txt i(vdiv) i(vc2c)
wrdata chain_free.txt f1_i_p f1_i_n f2_i_p f2_i_n f3_i_p f3_i_n
wrdata chain_stack.txt
+ @n.x1.xmmt.nsg13_lv_nmos[vsat] @n.x1.xmmt.nsg13_lv_nmos[ids]
+ @n.x1.xmmh.nsg13_lv_nmos[vsat] @n.x1.xmmh.nsg13_lv_nmos[ids]
+ @n.x1.xmst.nsg13_lv_nmos[vsat] @n.x1.xmst.nsg13_lv_nmos[ids]
+ @n.x1.xmsh.nsg13_lv_nmos[vsat] @n.x1.xmsh.nsg13_lv_nmos[ids]
+ @n.x1.xmmtp.nsg13_lv_nmos[vsat] @n.x1.xmmtp.nsg13_lv_nmos[ids]
+ @n.x1.xmmtn.nsg13_lv_nmos[vsat] @n.x1.xmmtn.nsg13_lv_nmos[ids]
+ @n.x1.xmmhp.nsg13_lv_nmos[vsat] @n.x1.xmmhp.nsg13_lv_nmos[ids]
+ @n.x1.xmmhn.nsg13_lv_nmos[vsat] @n.x1.xmmhn.nsg13_lv_nmos[ids]
+ @n.x1.xmstp.nsg13_lv_nmos[vsat] @n.x1.xmstp.nsg13_lv_nmos[ids]
+ @n.x1.xmstn.nsg13_lv_nmos[vsat] @n.x1.xmstn.nsg13_lv_nmos[ids]
+ @n.x1.xmshp.nsg13_lv_nmos[vsat] @n.x1.xmshp.nsg13_lv_nmos[ids]
+ @n.x1.xmshn.nsg13_lv_nmos[vsat] @n.x1.xmshn.nsg13_lv_nmos[ids]
+ @n.x2.xmmt.nsg13_lv_nmos[vsat] @n.x2.xmmt.nsg13_lv_nmos[ids]
+ @n.x2.xmmh.nsg13_lv_nmos[vsat] @n.x2.xmmh.nsg13_lv_nmos[ids]
+ @n.x2.xmst.nsg13_lv_nmos[vsat] @n.x2.xmst.nsg13_lv_nmos[ids]
+ @n.x2.xmsh.nsg13_lv_nmos[vsat] @n.x2.xmsh.nsg13_lv_nmos[ids]
+ @n.x2.xmmtp.nsg13_lv_nmos[vsat] @n.x2.xmmtp.nsg13_lv_nmos[ids]
+ @n.x2.xmmtn.nsg13_lv_nmos[vsat] @n.x2.xmmtn.nsg13_lv_nmos[ids]
+ @n.x2.xmmhp.nsg13_lv_nmos[vsat] @n.x2.xmmhp.nsg13_lv_nmos[ids]
+ @n.x2.xmmhn.nsg13_lv_nmos[vsat] @n.x2.xmmhn.nsg13_lv_nmos[ids]
+ @n.x2.xmstp.nsg13_lv_nmos[vsat] @n.x2.xmstp.nsg13_lv_nmos[ids]
+ @n.x2.xmstn.nsg13_lv_nmos[vsat] @n.x2.xmstn.nsg13_lv_nmos[ids]
+ @n.x2.xmshp.nsg13_lv_nmos[vsat] @n.x2.xmshp.nsg13_lv_nmos[ids]
+ @n.x2.xmshn.nsg13_lv_nmos[vsat] @n.x2.xmshn.nsg13_lv_nmos[ids]
+ @n.x3.xmmt.nsg13_lv_nmos[vsat] @n.x3.xmmt.nsg13_lv_nmos[ids]
+ @n.x3.xmmh.nsg13_lv_nmos[vsat] @n.x3.xmmh.nsg13_lv_nmos[ids]
+ @n.x3.xmst.nsg13_lv_nmos[vsat] @n.x3.xmst.nsg13_lv_nmos[ids]
+ @n.x3.xmsh.nsg13_lv_nmos[vsat] @n.x3.xmsh.nsg13_lv_nmos[ids]
+ @n.x3.xmmtp.nsg13_lv_nmos[vsat] @n.x3.xmmtp.nsg13_lv_nmos[ids]
+ @n.x3.xmmtn.nsg13_lv_nmos[vsat] @n.x3.xmmtn.nsg13_lv_nmos[ids]
+ @n.x3.xmmhp.nsg13_lv_nmos[vsat] @n.x3.xmmhp.nsg13_lv_nmos[ids]
+ @n.x3.xmmhn.nsg13_lv_nmos[vsat] @n.x3.xmmhn.nsg13_lv_nmos[ids]
+ @n.x3.xmstp.nsg13_lv_nmos[vsat] @n.x3.xmstp.nsg13_lv_nmos[ids]
+ @n.x3.xmstn.nsg13_lv_nmos[vsat] @n.x3.xmstn.nsg13_lv_nmos[ids]
+ @n.x3.xmshp.nsg13_lv_nmos[vsat] @n.x3.xmshp.nsg13_lv_nmos[ids]
+ @n.x3.xmshn.nsg13_lv_nmos[vsat] @n.x3.xmshn.nsg13_lv_nmos[ids]
.endc

.end

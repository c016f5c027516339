escort-lock converter duty cycle
* ---------------------------------------------------------------------------
* c2c_duty.sp   converter duty error from reference and divider drive
* ---------------------------------------------------------------------------

.param fref   = 300meg
.param tref   = {1/fref}
.param tedge  = 100p
.param refamp = 0.2
.param cmlamp = 0.4
.param tpull  = 150p
.param tsteer = 75p

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------

vc2c vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Reference, 0.4 V differential peak at 0.6 V through 50 ohm
* ---------------------------------------------------------------------------

* Each source starts at its mean, so the coupling capacitors start charged
* as in steady state.
vrefp ref_src_p 0 pwl(0 0.6 {tedge/2} {0.6+refamp} {tref/2-tedge/2} {0.6+refamp}
+ {tref/2+tedge/2} {0.6-refamp} {tref-tedge/2} {0.6-refamp} {tref+tedge/2} {0.6+refamp}) r={tedge/2}
vrefn ref_src_n 0 pwl(0 0.6 {tedge/2} {0.6-refamp} {tref/2-tedge/2} {0.6-refamp}
+ {tref/2+tedge/2} {0.6+refamp} {tref-tedge/2} {0.6+refamp} {tref+tedge/2} {0.6-refamp}) r={tedge/2}
rrefp ref_src_p ref_p 50
rrefn ref_src_n ref_n 50

* ---------------------------------------------------------------------------
* Divider-like CML drive
* ---------------------------------------------------------------------------

* Each side swings 0.4 V down from vdd through 1 kohm. Its rising edge
* (resistor pull-up) is twice as long as its falling edge (tail switched in),
* so each side alone is unbalanced, as a CML output is.
vcmlp cml_src_p 0 pwl(0 {vdd-cmlamp/2} {tpull/2} {vdd} {tref/2-tsteer/2} {vdd}
+ {tref/2+tsteer/2} {vdd-cmlamp} {tref-tpull/2} {vdd-cmlamp} {tref+tpull/2} {vdd}) r={tpull/2}
vcmln cml_src_n 0 pwl(0 {vdd-cmlamp/2} {tsteer/2} {vdd-cmlamp} {tref/2-tpull/2} {vdd-cmlamp}
+ {tref/2+tpull/2} {vdd} {tref-tsteer/2} {vdd} {tref+tsteer/2} {vdd-cmlamp}) r={tsteer/2}
rcmlp cml_src_p cml_p 1k
rcmln cml_src_n cml_n 1k

* ---------------------------------------------------------------------------
* Converters with detector loads
* ---------------------------------------------------------------------------

xref ref_p ref_n ref_out ref_out_b vdd 0 el_c2c
xdiv cml_p cml_n div_out div_out_b vdd 0 el_c2c

* gate load of one detector input
cgref   ref_out   0 15f
cgrefb  ref_out_b 0 15f
cgdiv   div_out   0 15f
cgdivb  div_out_b 0 15f
* route to the detector, as the cw_ loads of el_top
cwref   ref_out   0 8f
cwrefb  ref_out_b 0 8f
cwdiv   div_out   0 8f
cwdivb  div_out_b 0 8f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.control
save ref_out ref_out_b div_out div_out_b
tran 2p 30n 0 5p
* c2c_duty_post.py reads this table in this column order
wrdata c2c_duty.txt ref_out ref_out_b div_out div_out_b
.endc

.end

* ---------------------------------------------------------------------------
* el_div2.spice   CML master-slave divide-by-2 with reset
* ---------------------------------------------------------------------------

.subckt el_div2 clk_p clk_n rst i_p i_n q_p q_n vdd vss itail=1.6

* widths scale with the stage current, 1.6 mA at k = 1
.param k     = {itail/1.6}
.param wclk  = {10u*k}
.param wdat  = {40u*k}
.param wref  = {1u*k}
.param wpull = {18u*k}
.param wload = {2u*k}

* ---------------------------------------------------------------------------
* Clock bias
* ---------------------------------------------------------------------------

* 19 kohm at k = 1 sets about 30 uA in the diode at tt
xrref vdd vb vss rppd w=0.5u l={37u/k}
* one tenth of a clock switch, so the quiescent switch current is ten times the reference
xmref vb vb vss vss sg13_lv_nmos w={wref} l=0.13u ng=1
+ as={wref*0.34u} ad={wref*0.34u} ps={2*wref+0.68u} pd={2*wref+0.68u}

* ---------------------------------------------------------------------------
* Clock coupling
* ---------------------------------------------------------------------------

* The coupling capacitor is the same in every stage while the shunt grows as
* k^2.5. Stage 1 then sees about a quarter of the 0.4 V tank swing and stages
* 2 and 3 a half to four fifths of the CML swing, so the switch currents,
* which rise with the clock swing, stay near the stage targets.
* 100 fF coupling
xccp clk_p cp cap_cmim w=8.15u l=8.15u
xccn clk_n cn cap_cmim w=8.15u l=8.15u
* 250 fF at k = 1, 22 fF at k = 0.375
xcsp cp vss cap_cmim w={13u*k**1.25} l={13u*k**1.25}
xcsn cn vss cap_cmim w={13u*k**1.25} l={13u*k**1.25}
* 100 kohm holds a stopped clock level for at least 14 ns, twice the reset pulse
xrbp vb cp vss rppd w=0.5u l=192u
xrbn vb cn vss rppd w=0.5u l=192u

* ---------------------------------------------------------------------------
* Master latch, transparent while clk_p is high
* ---------------------------------------------------------------------------

* 690 ohm at k = 1 for a 0.35 V swing at tt
xrmp vdd i_p vss rppd w={wload} l=5u
xrmn vdd i_n vss rppd w={wload} l=5u

* The clock switches have no tail device below them, which leaves the stack
* two devices high and keeps 100 mV of margin at 1.08 V and -40 C.
* mirrors the reference, about 0.37 mA mean at k = 1
xmmt mt cp vss vss sg13_lv_nmos w={wclk} l=0.13u ng=4
+ as={wclk*0.265u} ad={wclk*0.19u} ps={1.5*wclk+2.12u} pd={wclk+1.52u}
xmmh mh cn vss vss sg13_lv_nmos w={wclk} l=0.13u ng=4
+ as={wclk*0.265u} ad={wclk*0.19u} ps={1.5*wclk+2.12u} pd={wclk+1.52u}

* wide for a low gate drive, which lifts the switch drains and the loop gain
xmmtp i_n q_n mt vss sg13_lv_nmos w={wdat} l=0.13u ng=8
+ as={wdat*0.2275u} ad={wdat*0.19u} ps={1.25*wdat+3.64u} pd={wdat+3.04u}
xmmtn i_p q_p mt vss sg13_lv_nmos w={wdat} l=0.13u ng=8
+ as={wdat*0.2275u} ad={wdat*0.19u} ps={1.25*wdat+3.64u} pd={wdat+3.04u}

* equal to the track pair, hold gain above 1 for self-oscillation
xmmhp i_n i_p mh vss sg13_lv_nmos w={wdat} l=0.13u ng=8
+ as={wdat*0.2275u} ad={wdat*0.19u} ps={1.25*wdat+3.64u} pd={wdat+3.04u}
xmmhn i_p i_n mh vss sg13_lv_nmos w={wdat} l=0.13u ng=8
+ as={wdat*0.2275u} ad={wdat*0.19u} ps={1.25*wdat+3.64u} pd={wdat+3.04u}

* ---------------------------------------------------------------------------
* Slave latch, transparent while clk_n is high
* ---------------------------------------------------------------------------

* loads as in the master
xrsp vdd q_p vss rppd w={wload} l=5u
xrsn vdd q_n vss rppd w={wload} l=5u

* clock switches as in the master
xmst st cn vss vss sg13_lv_nmos w={wclk} l=0.13u ng=4
+ as={wclk*0.265u} ad={wclk*0.19u} ps={1.5*wclk+2.12u} pd={wclk+1.52u}
xmsh sh cp vss vss sg13_lv_nmos w={wclk} l=0.13u ng=4
+ as={wclk*0.265u} ad={wclk*0.19u} ps={1.5*wclk+2.12u} pd={wclk+1.52u}

* track pair as in the master
xmstp q_n i_p st vss sg13_lv_nmos w={wdat} l=0.13u ng=8
+ as={wdat*0.2275u} ad={wdat*0.19u} ps={1.25*wdat+3.64u} pd={wdat+3.04u}
xmstn q_p i_n st vss sg13_lv_nmos w={wdat} l=0.13u ng=8
+ as={wdat*0.2275u} ad={wdat*0.19u} ps={1.25*wdat+3.64u} pd={wdat+3.04u}

* hold pair as in the master
xmshp q_n q_p sh vss sg13_lv_nmos w={wdat} l=0.13u ng=8
+ as={wdat*0.2275u} ad={wdat*0.19u} ps={1.25*wdat+3.64u} pd={wdat+3.04u}
xmshn q_p q_n sh vss sg13_lv_nmos w={wdat} l=0.13u ng=8
+ as={wdat*0.2275u} ad={wdat*0.19u} ps={1.25*wdat+3.64u} pd={wdat+3.04u}

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------

* minimum inverter, it drives only the two pull-up gates
xmrn rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* twice the NMOS for a centred trip point
xmrp rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Reset holds I low and Q high. The master is then stable in both clock
* phases, so a stopped stage holds the clock of the next stage at a steady
* level and that stage cannot self-oscillate before the first edge arrives.
* holds i_n within 20 mV of vdd against the latch current
xmpi i_n rst_b vdd vdd sg13_lv_pmos w={wpull} l=0.13u ng=2
+ as={wpull*0.34u} ad={wpull*0.19u} ps={2*wpull+1.36u} pd={wpull+0.76u}
xmpq q_p rst_b vdd vdd sg13_lv_pmos w={wpull} l=0.13u ng=2
+ as={wpull*0.34u} ad={wpull*0.19u} ps={2*wpull+1.36u} pd={wpull+0.76u}

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

* outputs run about 40 um to the next stage at 0.1 fF/um
cwip i_p vss 4f
cwin i_n vss 4f
cwqp q_p vss 4f
cwqn q_n vss 4f

.ends el_div2

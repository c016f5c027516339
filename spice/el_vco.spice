* ---------------------------------------------------------------------------
* el_vco.spice   cross-coupled NMOS LC VCO with band bank
* ---------------------------------------------------------------------------

.subckt el_vco tank_p tank_n vctrl band0 band1 band2 en vdd vss

* ---------------------------------------------------------------------------
* Core and tail
* ---------------------------------------------------------------------------

* 2.9 mA each; 48 um still starts band 0 to 680 mV in 30 ns at ss_cold
xm_core_p tank_p tank_n tail vss sg13_lv_nmos w=48u l=0.13u ng=8
+ as=10.9p ad=9.12p ps=63.6u pd=51u
xm_core_n tank_n tank_p tail vss sg13_lv_nmos w=48u l=0.13u ng=8
+ as=10.9p ad=9.12p ps=63.6u pd=51u

* 100 ohm degeneration sets the tail current from the core's source voltage
xr_tail tail foot vss rppd w=4u l=1.3u
* enable switch, about 13 ohm in triode, small against xr_tail
xm_enable foot en vss vss sg13_lv_nmos w=48u l=0.13u ng=8
+ as=10.9p ad=9.12p ps=63.6u pd=51u
* 100 kohm holds the tail node while disabled. Without it the floating tail
* made ngspice take some 25 Newton iterations a step until enable.
xr_idle foot vss vss rppd w=0.5u l=190u

* ---------------------------------------------------------------------------
* Fixed tank capacitance
* ---------------------------------------------------------------------------

* 1.07 pF across the tank centres the eight bands on 2.40 GHz at tt
xc_fixed tank_p tank_n cap_cmim w=26.7u l=26.7u

* ---------------------------------------------------------------------------
* Varactors
* ---------------------------------------------------------------------------

* The wells sit on vctrl and each group's gates are AC-coupled to the tank and
* biased through rppd. One svaricap group alone tunes three times faster at
* 0.2 V than at 1.0 V, so two groups are staggered: group A with its gates at
* vss is steepest near 0.25 V, group B with its gates at vdd/2 near 0.75 V,
* and their sum changes its slope by about 20% over 0.2 to 1.0 V. Both
* groups have the same coupling and bias time constant (about 115 ns), so a
* fast step on vctrl moves their gates by the same share.

* group A, 2.4 pF coupling per side, two fifths of the varactor
xc_couple_a_p tank_p gate_a_p cap_cmim w=40u l=40u
xc_couple_a_n tank_n gate_a_n cap_cmim w=40u l=40u
xr_gate_a_p   gate_a_p vss vss rppd w=0.5u l=95u
xr_gate_a_n   gate_a_n vss vss rppd w=0.5u l=95u
xvar1 gate_a_p vctrl gate_a_n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
xvar2 gate_a_p vctrl gate_a_n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10

* group B, 3.6 pF coupling per side, gates on a 64 kohm divider
xc_couple_b_p tank_p gate_b_p cap_cmim w=48.8u l=48.8u
xc_couple_b_n tank_n gate_b_n cap_cmim w=48.8u l=48.8u
xr_gate_b_pu  gate_b_p vdd vss rppd w=0.5u l=141u
xr_gate_b_pd  gate_b_p vss vss rppd w=0.5u l=115u
xr_gate_b_nu  gate_b_n vdd vss rppd w=0.5u l=141u
xr_gate_b_nd  gate_b_n vss vss rppd w=0.5u l=115u
xvar3 gate_b_p vctrl gate_b_n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
xvar4 gate_b_p vctrl gate_b_n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
xvar5 gate_b_p vctrl gate_b_n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10

* ---------------------------------------------------------------------------
* Band bank
* ---------------------------------------------------------------------------

* Each channel is biased through the resistors from its band bit: a low bit
* holds the channel at vss (switch on), a high bit lifts it to vdd (switch
* off), so band 0 is the lowest band. The bias time constant is 4 to 5 ns.
*
* An off switch with its gate at vdd conducted about 1 mA at the trough of the
* coupled tank swing at ff_cold (Vgs 0.53 V against a threshold of 0.40 V).
* Its gate therefore drops to vdd/2 while off, from the inverted bit through
* an equal divider. Half of vdd also keeps the gate-drain voltage at the crest
* (vdd plus the swing, 1.85 V at ff_cold) inside the 1.65 V gate rating.

* bit 0, 223 fF per side, about 100 fF differential step
xc_bit0_p tank_p bank0_p cap_cmim w=12.2u l=12.2u
xc_bit0_n tank_n bank0_n cap_cmim w=12.2u l=12.2u
* 13 ohm on, switch Q about 40
xm_bit0 bank0_p gate0 bank0_n vss sg13_lv_nmos w=48u l=0.13u ng=8
+ as=10.9p ad=9.12p ps=63.6u pd=51u
* 17 kohm bias, 4 ns with the bit capacitance
xr_bit0_p bank0_p band0 vss rppd w=0.5u l=34u
xr_bit0_n bank0_n band0 vss rppd w=0.5u l=34u

* bit 1, twice bit 0
xc_bit1_p tank_p bank1_p cap_cmim w=17.3u l=17.3u
xc_bit1_n tank_n bank1_n cap_cmim w=17.3u l=17.3u
* twice bit 0, same switch Q
xm_bit1 bank1_p gate1 bank1_n vss sg13_lv_nmos w=96u l=0.13u ng=16
+ as=20p ad=18.2p ps=115u pd=102u
* half of bit 0, same time constant
xr_bit1_p bank1_p band1 vss rppd w=0.5u l=17u
xr_bit1_n bank1_n band1 vss rppd w=0.5u l=17u

* bit 2, four times bit 0
xc_bit2_p tank_p bank2_p cap_cmim w=24.5u l=24.5u
xc_bit2_n tank_n bank2_n cap_cmim w=24.5u l=24.5u
* four times bit 0, same switch Q
xm_bit2 bank2_p gate2 bank2_n vss sg13_lv_nmos w=192u l=0.13u ng=32
+ as=38.3p ad=36.5p ps=217u pd=204u
* a quarter of bit 0, same time constant
xr_bit2_p bank2_p band2 vss rppd w=0.5u l=8.5u
xr_bit2_n bank2_n band2 vss rppd w=0.5u l=8.5u

* ---------------------------------------------------------------------------
* Bank switch gate drive
* ---------------------------------------------------------------------------

* bit inverters, static loads only
xm_inv0_n nbit0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_inv0_p nbit0 band0 vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_inv1_n nbit1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_inv1_p nbit1 band1 vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_inv2_n nbit2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_inv2_p nbit2 band2 vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 50 kohm halves, 13 uA a bit while off
xr_gate0_up gate0 vdd   vss rppd w=0.5u l=96u
xr_gate0_dn gate0 nbit0 vss rppd w=0.5u l=96u
xr_gate1_up gate1 vdd   vss rppd w=0.5u l=96u
xr_gate1_dn gate1 nbit1 vss rppd w=0.5u l=96u
xr_gate2_up gate2 vdd   vss rppd w=0.5u l=96u
xr_gate2_dn gate2 nbit2 vss rppd w=0.5u l=96u

* hold the gates against the overlap coupling, 4 to 8 ns with the divider
xc_gate0 gate0 vss cap_cmim w=10u l=10u
xc_gate1 gate1 vss cap_cmim w=10u l=10u
xc_gate2 gate2 vss cap_cmim w=14u l=14u

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* 150 um of Metal3 along the bank at about 0.1 fF/um
cw_tank_p tank_p vss 15f
cw_tank_n tank_n vss 15f
* 150 um from the pin to the varactor wells. Some rppd sources on a bare
* vctrl stalled the timestep at 1.0 V; this load alone cleared it.
cw_vctrl vctrl vss 15f

.ends el_vco

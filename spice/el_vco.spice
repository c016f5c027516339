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
* matched to xm_core_p
xm_core_n tank_n tank_p tail vss sg13_lv_nmos w=48u l=0.13u ng=8
+ as=10.9p ad=9.12p ps=63.6u pd=51u

* 82 ohm degeneration sets the tail current from the core's source voltage
xr_tail tail foot vss rppd w=4u l=1u
* enable switch, about 13 ohm in triode, small against xr_tail
xm_enable foot en vss vss sg13_lv_nmos w=48u l=0.13u ng=8
+ as=10.9p ad=9.12p ps=63.6u pd=51u
* 100 kohm holds the tail node while disabled. Without it the floating tail
* made ngspice take some 25 Newton iterations a step until enable.
xr_idle foot vss vss rppd w=0.5u l=190u

* ---------------------------------------------------------------------------
* Fixed tank capacitance
* ---------------------------------------------------------------------------

* 1.16 pF across the tank puts band 7 at 2.62 GHz with Vctrl 1.0 V
xc_fixed tank_p tank_n cap_cmim w=27.8u l=27.8u

* ---------------------------------------------------------------------------
* Varactors
* ---------------------------------------------------------------------------

* Gates sit at vss through xr_gate_* and the wells on vctrl, so V_GW = -Vctrl
* on the steep side of the C-V curve. The gate bias time constant is about
* 150 ns, so a fast step on vctrl moves the gate mean by about 20% of the
* step until it relaxes, and Kvco above a few MHz is about 20% below its
* static value.

* 6 pF coupling, about 3.5x the varactor; tuning falls as (Cc/(Cc+Cv))^2
xc_couple_p tank_p gate_p cap_cmim w=63u l=63u
* matched to xc_couple_p
xc_couple_n tank_n gate_n cap_cmim w=63u l=63u
* 19 kohm, 1% of the tank loss
xr_gate_p gate_p vss vss rppd w=0.5u l=38u
* matched to xr_gate_p
xr_gate_n gate_n vss vss rppd w=0.5u l=38u

* five largest cells give about 150 fF of tank change over Vctrl 0.2 to 1.0 V
xvar1 gate_p vctrl gate_n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
* one fifth of the tuning range
xvar2 gate_p vctrl gate_n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
* one fifth of the tuning range
xvar3 gate_p vctrl gate_n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
* one fifth of the tuning range
xvar4 gate_p vctrl gate_n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10
* one fifth of the tuning range
xvar5 gate_p vctrl gate_n vss sg13_hv_svaricap w=9.74u l=0.8u Nx=10

* ---------------------------------------------------------------------------
* Band bank
* ---------------------------------------------------------------------------

* Each switch gate is tied to vdd and its channel is biased through the
* resistors from the band bit: a low bit holds the channel at vss and the
* switch on, a high bit lifts it to vdd and turns it off. No inverter or
* pull-down is needed, and band 0 is the lowest band. The bias time constant
* is 4 to 5 ns.

* bit 0, 223 fF per side, about 100 fF differential step
xc_bit0_p tank_p bank0_p cap_cmim w=12.2u l=12.2u
* matched to xc_bit0_p
xc_bit0_n tank_n bank0_n cap_cmim w=12.2u l=12.2u
* 13 ohm on, switch Q about 40
xm_bit0 bank0_p vdd bank0_n vss sg13_lv_nmos w=48u l=0.13u ng=8
+ as=10.9p ad=9.12p ps=63.6u pd=51u
* 17 kohm bias, 4 ns with the bit capacitance
xr_bit0_p bank0_p band0 vss rppd w=0.5u l=34u
* matched to xr_bit0_p
xr_bit0_n bank0_n band0 vss rppd w=0.5u l=34u

* bit 1, twice bit 0
xc_bit1_p tank_p bank1_p cap_cmim w=17.3u l=17.3u
* matched to xc_bit1_p
xc_bit1_n tank_n bank1_n cap_cmim w=17.3u l=17.3u
* twice bit 0, same switch Q
xm_bit1 bank1_p vdd bank1_n vss sg13_lv_nmos w=96u l=0.13u ng=16
+ as=20p ad=18.2p ps=115u pd=102u
* half of bit 0, same time constant
xr_bit1_p bank1_p band1 vss rppd w=0.5u l=17u
* matched to xr_bit1_p
xr_bit1_n bank1_n band1 vss rppd w=0.5u l=17u

* bit 2, four times bit 0
xc_bit2_p tank_p bank2_p cap_cmim w=24.5u l=24.5u
* matched to xc_bit2_p
xc_bit2_n tank_n bank2_n cap_cmim w=24.5u l=24.5u
* four times bit 0, same switch Q
xm_bit2 bank2_p vdd bank2_n vss sg13_lv_nmos w=192u l=0.13u ng=32
+ as=38.3p ad=36.5p ps=217u pd=204u
* a quarter of bit 0, same time constant
xr_bit2_p bank2_p band2 vss rppd w=0.5u l=8.5u
* matched to xr_bit2_p
xr_bit2_n bank2_n band2 vss rppd w=0.5u l=8.5u

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* 150 um of Metal3 along the bank at about 0.1 fF/um
cw_tank_p tank_p vss 15f
* matched to cw_tank_p
cw_tank_n tank_n vss 15f
* 150 um from the pin to the varactor wells. Some rppd sources on a bare
* vctrl stalled the timestep at 1.0 V; this load alone cleared it.
cw_vctrl vctrl vss 15f

.ends el_vco

* ---------------------------------------------------------------------------
* el_c2c.spice   CML-to-CMOS converter with self-biased inverters
* ---------------------------------------------------------------------------

.subckt el_c2c in_p in_n out out_b vdd vss

* ---------------------------------------------------------------------------
* Trip-point reference
* ---------------------------------------------------------------------------

* Both input inverters are biased from this shorted replica, not from their
* own outputs. Feedback from a rail-to-rail output pulls the input mean to
* the output duty cycle, which gave 7% duty error at ss_cold.
* half of the input inverter, same ratio, so the same trip point
xmnr vm vm vss vss sg13_lv_nmos w=7u l=0.13u ng=2
+ as=2.38p ad=1.33p ps=15.36u pd=7.76u
* twice the NMOS for a trip point near vdd/2
xmpr vm vm vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2
+ as=4.76p ad=2.66p ps=29.36u pd=14.76u

* ---------------------------------------------------------------------------
* True path, in_p to out
* ---------------------------------------------------------------------------

* 300 fF against about 45 fF at the gate keeps 85% of the input
xcip in_p ap cap_cmim w=14u l=14u
* 50 kohm with the coupling capacitor gives a 17 ns bias time constant
xrbp vm ap vss rppd w=0.5u l=96u
* 0.15 mA at the trip point at tt keeps the edges fast at ss_cold
xmnp1 bp ap vss vss sg13_lv_nmos w=14u l=0.13u ng=2
+ as=4.76p ad=2.66p ps=29.36u pd=14.76u
* twice the NMOS, as the replica
xmpp1 bp ap vdd vdd sg13_lv_pmos w=28u l=0.13u ng=4
+ as=7.42p ad=5.32p ps=44.12u pd=29.52u
* output driver for about 20 fF of detector input
xmnp2 out bp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* twice the NMOS, so both trip points agree
xmpp2 out bp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------------------
* Complement path, in_n to out_b
* ---------------------------------------------------------------------------

* copy of the true path
xcin in_n an cap_cmim w=14u l=14u
xrbn vm an vss rppd w=0.5u l=96u
xmnn1 bn an vss vss sg13_lv_nmos w=14u l=0.13u ng=2
+ as=4.76p ad=2.66p ps=29.36u pd=14.76u
xmpn1 bn an vdd vdd sg13_lv_pmos w=28u l=0.13u ng=4
+ as=7.42p ad=5.32p ps=44.12u pd=29.52u
xmnn2 out_b bn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpn2 out_b bn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------------------
* Cross-coupled pair
* ---------------------------------------------------------------------------

* Each path sees one side of a CML output, whose rising and falling edges
* differ, so both outputs came out about 1.5% long at ff_cold. The weak pair
* makes bp and bn switch together, at the differential crossing.
* one seventh of the input inverter, so the input stage always overrides it
xmxn1 bn bp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmxp1 bn bp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmxn2 bp bn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmxp2 bp bn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends el_c2c

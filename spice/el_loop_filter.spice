* ---------------------------------------------------------------------------
* el_loop_filter.spice   passive second-order loop filter with R3 pole
* ---------------------------------------------------------------------------
*
* The varactor load on vctrl closes the R3 pole, so this cell holds no
* capacitor at vctrl. el_vco puts about 2.1 pF on vctrl at the loop
* frequencies, so R1 is kept low to hold the pole of R1 with that load near
* 50 MHz, and C1 is raised to keep the zero near 3 MHz.

.subckt el_loop_filter vf vctrl vss

* 1.53 kohm, zero at 3.0 MHz with xc1
xr1     vf zero vss  rppd w=2u l=11.55u
* seven 5 pF plates in parallel, 35 pF
xc1a    zero vss  cap_cmim w=57.7u l=57.7u
xc1b    zero vss  cap_cmim w=57.7u l=57.7u
xc1c    zero vss  cap_cmim w=57.7u l=57.7u
xc1d    zero vss  cap_cmim w=57.7u l=57.7u
xc1e    zero vss  cap_cmim w=57.7u l=57.7u
xc1f    zero vss  cap_cmim w=57.7u l=57.7u
xc1g    zero vss  cap_cmim w=57.7u l=57.7u
* 10 fF, the varactor already loads R1
xc2     vf vss    cap_cmim w=2.5u l=2.5u
* 100 ohm, pole well above 500 MHz with 2.1 pF of varactor
xr3     vf vctrl vss  rppd w=4u l=1.3u

.ends el_loop_filter

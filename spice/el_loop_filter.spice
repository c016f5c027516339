* ---------------------------------------------------------------------------
* el_loop_filter.spice   passive second-order loop filter with R3 pole
* ---------------------------------------------------------------------------
*
* The varactor load on vctrl closes the R3 pole, so this cell holds no
* capacitor at vctrl. R3 and C2 are kept small because el_vco puts about
* 2.1 pF on vctrl at the loop frequencies, not the 0.6 to 0.9 pF first planned.

.subckt el_loop_filter vf vctrl vss

* 2.3 kohm, zero at 3.5 MHz with xc1
xr1     vf zero vss  rppd w=2u l=19.0u
* four 5 pF plates in parallel, 20 pF
xc1a    zero vss  cap_cmim w=56.5u l=56.5u
* second plate of C1
xc1b    zero vss  cap_cmim w=56.5u l=56.5u
* third plate of C1
xc1c    zero vss  cap_cmim w=56.5u l=56.5u
* fourth plate of C1
xc1d    zero vss  cap_cmim w=56.5u l=56.5u
* 10 fF, the varactor already loads R1
xc2     vf vss    cap_cmim w=2.5u l=2.5u
* 100 ohm, pole well above 500 MHz with 2.1 pF of varactor
xr3     vf vctrl vss  rppd w=4u l=1.3u

.ends el_loop_filter

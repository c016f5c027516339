escort-lock VCO band coverage
* ---------------------------------------------------------------------------
* bands.sp   VCO frequency over band and control voltage
* ---------------------------------------------------------------------------

.include $ROOT/spice/el_coil.spice

.param bit0 = 0
.param bit1 = 0
.param bit2 = 0

* ---------------------------------------------------------------------------
* Supplies and controls
* ---------------------------------------------------------------------------

v_vco  vdd_vco 0 {vdd}
v_div  vdd     0 {vdd}
v_en   en      0 {vdd}

v_band0 band0 0 {vdd*bit0}
v_band1 band1 0 {vdd*bit1}
v_band2 band2 0 {vdd*bit2}

* Vctrl plateaus for 0.6, 0.2, 0.1, 1.0 and 1.1 V. The varactor gates follow
* a fast step on vctrl by about 20% and relax only over some 150 ns, so each
* step is stretched by 1.25 about 0.6 V (the 0.1 V plateau is clipped at 0).
* bands_post.py takes the effective Vctrl from the gate mean over the same
* whole periods as the frequency, so the stretch only needs to be close and
* vctrl may still move within a window.
v_ctrl ctrl_set 0 pwl(
+ 0n     0.6     5.0n   0.6
+ 5.1n   0.1     8.0n   0.1
+ 8.1n   0.0     11.0n  0.0
+ 11.1n  1.1     14.0n  1.1
+ 14.1n  1.225   17.0n  1.225)
* about 400 ohm source, as R3 of the loop filter
xr_ctrl ctrl_set vctrl 0 rppd w=0.5u l=0.5u

* ---------------------------------------------------------------------------
* VCO, coil and loads
* ---------------------------------------------------------------------------

xvco  tank_p tank_n vctrl band0 band1 band2 en vdd_vco 0 el_vco
xcoil tank_p tank_n vdd_vco el_coil

* first divider stage, held out of reset
xdiv1 tank_p tank_n 0 d1_i_p d1_i_n d1_q_p d1_q_n vdd 0 el_div2 itail=1.6

* 50 fF LO load per side
xc_lo_p tank_p 0 cap_cmim w=5.77u l=5.77u
xc_lo_n tank_n 0 cap_cmim w=5.77u l=5.77u

* The tank is kicked at 0.15 ns to about 0.55 V differential in band 0 and
* 0.8 V in band 7 at ss_hot, near its running amplitude there. At the slow
* corners the amplitude settles with a time constant of some 5 ns, against
* about 1.3 ns at tt, and the frequency rises with the amplitude. From the
* standard start-up kick the tank needs 15 ns at tt to reach its amplitude.
i_kick tank_p tank_n pwl(0 0 0.10n 0 0.15n 30m 0.20n 0)

* ---------------------------------------------------------------------------
* One run per band
* ---------------------------------------------------------------------------

* The trapezoidal rule at 4 ps gives the frequency error of gear at 2 ps
* (about 0.5 MHz below trap at 2 ps at tt) with half the time points: every
* band point agreed with the gear deck within 0.01 MHz and 0.002 mV at tt and
* ss_cold (tests/cases/band_method.json).
.option method=trap

.control
save tank_p tank_n vctrl xvco.gate_a_p xvco.gate_a_n xvco.gate_b_p xvco.gate_b_n i(v_vco)
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code / 4)
  let b1 = floor(($code - 4 * b2) / 2)
  let b0 = $code - 4 * b2 - 2 * b1
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  * The svaricap's well diode (vj = 0.1 V) stops the kit's transient above
  * about 55 C, so it is held at 27 C. Its current and charge are negligible.
  foreach cell 1 2 3 4 5
    alter @d.xvco.xvar{$cell}.dsubw[temp] = 27
  end
  tran 4p 17n 0 4p
  let tank = v(tank_p) - v(tank_n)
  * gate movement from each group's bias, two fifths of the varactor in A
  let gate_a = (v(xvco.gate_a_p) + v(xvco.gate_a_n)) / 2
  let gate_b = (v(xvco.gate_b_p) + v(xvco.gate_b_n)) / 2 - 0.45 * v(vdd_vco)
  let gate = 0.4 * gate_a + 0.6 * gate_b
  let ivco = -i(v_vco)
  wrdata bands_b{$code}.txt tank vctrl gate ivco
end
.endc

.end

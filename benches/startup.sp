escort-lock VCO start-up from the standard kick
* ---------------------------------------------------------------------------
* startup.sp   VCO amplitude 30 ns after enable, every band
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

* enable edge at 2.0 ns, 100 ps
v_en en 0 pwl(0 0 2.0n 0 2.1n {vdd})

v_band0 band0 0 {vdd*bit0}
v_band1 band1 0 {vdd*bit1}
v_band2 band2 0 {vdd*bit2}

* hold voltage through 10 kohm, as from the hold divider
v_ctrl ctrl_set 0 {vdd/2}
xr_ctrl ctrl_set vctrl 0 rppd w=0.5u l=20u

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

.include $ROOT/benches/kick.inc

* ---------------------------------------------------------------------------
* One run per band
* ---------------------------------------------------------------------------

* The amplitude is half the peak-to-peak tank voltage over the 0.5 ns (one
* period or more) that ends 30 ns after the enable edge. The supply current
* is the sample mean over the same window, where the step is a steady 4 ps.
.control
save tank_p tank_n i(v_vco)
set amplitudes = ( )
set currents = ( )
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
  * 4 ps is enough for a peak; it reads the frequency some 2 MHz low
  tran 4p 32.05n 0 4p
  let tank = v(tank_p) - v(tank_n)
  let inside = (time ge 31.55n) * (time le 32.05n)
  let tank_high = vecmax(tank * inside - 10 * (1 - inside))
  let tank_low = vecmin(tank * inside + 10 * (1 - inside))
  let amplitude = 1e3 * (tank_high - tank_low) / 2
  let current = -1e3 * mean(i(v_vco) * inside) / mean(inside)
  echo "amplitude_b{$code}_mv = $&amplitude"
  set amplitudes = ( $amplitudes $&amplitude )
  set currents = ( $currents $&current )
end
let amplitude_min = 1e9
foreach value $amplitudes
  if $value < amplitude_min
    let amplitude_min = $value
  end
end
let current_max = 0
foreach value $currents
  if $value > current_max
    let current_max = $value
  end
end
echo "amplitude_min_mv = $&amplitude_min"
echo "vco_ma = $&current_max"
.endc

.end

escort-lock VCO device voltages
* ---------------------------------------------------------------------------
* vco_stress.sp   peak device voltages in the running VCO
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
v_ctrl vctrl   0 {vdd/2}

v_band0 band0 0 {vdd*bit0}
v_band1 band1 0 {vdd*bit1}
v_band2 band2 0 {vdd*bit2}

* ---------------------------------------------------------------------------
* VCO, coil and loads
* ---------------------------------------------------------------------------

xvco  tank_p tank_n vctrl band0 band1 band2 en vdd_vco 0 el_vco
xcoil tank_p tank_n vdd_vco el_coil
xdiv1 tank_p tank_n 0 d1_i_p d1_i_n d1_q_p d1_q_n vdd 0 el_div2 itail=1.6
xc_lo_p tank_p 0 cap_cmim w=5.77u l=5.77u
xc_lo_n tank_n 0 cap_cmim w=5.77u l=5.77u

.include $ROOT/benches/kick.inc

* ---------------------------------------------------------------------------
* Band 0 (every bank switch on), band 4 (bit 2 off) and band 7 (all off)
* ---------------------------------------------------------------------------

.control
save tank_p tank_n xvco.tail xvco.foot xvco.gate0 xvco.gate2 xvco.bank0_p xvco.bank0_n xvco.bank2_p
+ xvco.bank2_n
foreach code 0 4 7
  let b2 = floor($code / 4)
  let b1 = floor(($code - 4 * b2) / 2)
  let b0 = $code - 4 * b2 - 2 * b1
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  foreach cell 1 2 3 4 5
    alter @d.xvco.xvar{$cell}.dsubw[temp] = 27
  end
  tran 2p 30n 0 2p
  * core pair, drain tank_p, gate tank_n, source tail
  let core_vds = v(tank_p) - v(xvco.tail)
  let core_vgs = v(tank_n) - v(xvco.tail)
  let core_vgd = v(tank_n) - v(tank_p)
  let tank_peak = v(tank_p)
  * enable switch, gate at vdd
  let tail_vds = v(xvco.foot)
  * bank switches, channel on both bank nodes
  let bit0_vgs = v(xvco.gate0) - v(xvco.bank0_n)
  let bit0_vgd = v(xvco.gate0) - v(xvco.bank0_p)
  let bit0_vds = v(xvco.bank0_p) - v(xvco.bank0_n)
  let bit2_vgs = v(xvco.gate2) - v(xvco.bank2_n)
  let bit2_vgd = v(xvco.gate2) - v(xvco.bank2_p)
  let bit2_vds = v(xvco.bank2_p) - v(xvco.bank2_n)
  meas tran tank_peak_b{$code}_v max tank_peak from=22n to=30n
  meas tran core_vds_max_b{$code}_v max core_vds from=22n to=30n
  meas tran core_vgs_max_b{$code}_v max core_vgs from=22n to=30n
  meas tran core_vgd_min_b{$code}_v min core_vgd from=22n to=30n
  meas tran tail_vds_max_b{$code}_v max tail_vds from=22n to=30n
  meas tran bit0_vgs_max_b{$code}_v max bit0_vgs from=22n to=30n
  meas tran bit0_vgd_max_b{$code}_v max bit0_vgd from=22n to=30n
  meas tran bit0_vgd_min_b{$code}_v min bit0_vgd from=22n to=30n
  meas tran bit0_vds_max_b{$code}_v max bit0_vds from=22n to=30n
  meas tran bit2_vgs_max_b{$code}_v max bit2_vgs from=22n to=30n
  meas tran bit2_vgd_max_b{$code}_v max bit2_vgd from=22n to=30n
  meas tran bit2_vgd_min_b{$code}_v min bit2_vgd from=22n to=30n
  meas tran bit2_vds_max_b{$code}_v max bit2_vds from=22n to=30n
end
.endc

.end

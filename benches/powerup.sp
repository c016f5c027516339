powerup: start-up of the OTA constant-gm bias from ramped supplies
* ---------------------------------------------------------------------------
* powerup.sp   supply-ramp start-up of the self-biased OTA
* ---------------------------------------------------------------------------

.include $ROOT/spice/el_coil.spice

* ---------------------------------------------------------------------------
* Supplies ramped from zero
* ---------------------------------------------------------------------------

vdd    vdd    0 pwl(0 0 1u {vdd})
vdd_hv vdd_hv 0 pwl(0 0 1u {vdd_hv})

* ---------------------------------------------------------------------------
* Device under test: detector, OTA, filter and tuning port
* ---------------------------------------------------------------------------

* detector inputs in the first locked state, following the ramp
xqxor vdd 0 0 vdd 0 vdd 0 vdd pd_p pd_n beatf beatq vdd 0 el_qxor
xota  pd_p pd_n vf vdd vdd vdd_hv 0 el_ota
xlf   vf vctrl 0 el_loop_filter

* The VCO is held disabled in band 0, because a running tank would make
* this run as long as the lock run. Its varactors load vctrl all the same.
xvco  tank_p tank_n vctrl 0 0 0 0 vdd 0 el_vco
xcoil tank_p tank_n vdd el_coil

* ---------------------------------------------------------------------------
* Reference copy on steady supplies
* ---------------------------------------------------------------------------

* Its operating point is found with the bias started (nodeset), so it gives
* the designed current whatever the start-up device does.
vdd_ref    vdd_ref    0 {vdd}
vdd_hv_ref vdd_hv_ref 0 {vdd_hv}
xqxor_ref  vdd_ref 0 0 vdd_ref 0 vdd_ref 0 vdd_ref rpd_p rpd_n rbeatf rbeatq vdd_ref 0 el_qxor
xota_ref   rpd_p rpd_n rvf vdd_ref vdd_ref vdd_hv_ref 0 el_ota
xlf_ref    rvf rvctrl 0 el_loop_filter
xvco_ref   rtank_p rtank_n rvctrl 0 0 0 0 vdd_ref 0 el_vco
xcoil_ref  rtank_p rtank_n vdd_ref el_coil
.nodeset v(xota_ref.pbias)={vdd_hv - 0.75} v(xota_ref.nbias)=1.2 v(rbeatf)=0

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------

.save @n.xota.xb_p1.nsg13_hv_pmos[ids] @n.xota_ref.xb_p1.nsg13_hv_pmos[ids]

.control
* The varactor's well diode gives NaN capacitance above about 55 C, so it is
* held at 27 C. Its charge is near 1e-25 F and moves no figure.
foreach cell 1 2 3 4 5
  alter @d.xvco.xvar{$cell}.dsubw[temp] = 27
  alter @d.xvco_ref.xvar{$cell}.dsubw[temp] = 27
end
tran 1n 3u 0 5n
let bias_ua     = 1e6 * abs(@n.xota.xb_p1.nsg13_hv_pmos[ids])
let bias_ref_ua = 1e6 * abs(@n.xota_ref.xb_p1.nsg13_hv_pmos[ids])
* 200 ns and 2 us after the ramps end
meas tran bias_early_ua    find bias_ua     at=1.2u
meas tran bias_late_ua     find bias_ua     at=3u
meas tran bias_design_ua   find bias_ref_ua at=3u
let bias_ratio_min      = bias_early_ua / bias_late_ua
let bias_design_err_pct = 100 * abs(bias_late_ua - bias_design_ua) / bias_design_ua
print bias_ratio_min bias_design_err_pct
.endc
.end

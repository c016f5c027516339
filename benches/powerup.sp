powerup: start-up of the OTA constant-gm bias from ramped supplies
* ---------------------------------------------------------------------------
* powerup.sp   supply-ramp start-up of the self-biased OTA
* ---------------------------------------------------------------------------


* ---------------------------------------------------------------------------
* Supplies ramped from zero
* ---------------------------------------------------------------------------

vdd    vdd    0 pwl(0 0 1u {vdd})
vdd_hv vdd_hv 0 pwl(0 0 1u {vdd_hv})

* ---------------------------------------------------------------------------
* Device under test: detector, OTA, filter and tuning-port capacitance
* ---------------------------------------------------------------------------

* detector inputs in the first locked state, following the ramp
xqxor vdd 0 0 vdd 0 vdd 0 vdd pd_p pd_n beatf beatq vdd 0 el_qxor
xota  pd_p pd_n vf vdd vdd vdd_hv 0 el_ota
xlf   vf vctrl 0 el_loop_filter
cw_vf vf 0 10f

* The tuning port is its capacitance at fref, 2.3 pF at the spur bench's tt
* point (2.55 pF at ss_hot). The disabled VCO that stood here made the ss_hot
* run 36 times as long, at 24 Newton iterations a time point in its tank,
* and gave the same bias figures to all printed digits at every corner: the
* bias core does not see vctrl (escort-lock design notes, section 7.9).
cvctrl vctrl 0 2.3p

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
cw_rvf     rvf 0 10f
cvctrl_ref rvctrl 0 2.3p
.nodeset v(xota_ref.pbias)={vdd_hv - 0.75} v(xota_ref.nbias)=1.2 v(rbeatf)=0

* ---------------------------------------------------------------------------
* Core current of each copy
* ---------------------------------------------------------------------------

* The extracted OTA's devices carry no names, so each copy's core current is
* read from a replica of its diode (xb_p1 of el_ota) biased at the same
* source-gate voltage.
erep_g     rep_g     0 xota.pbias 0 1
vrep_s     vdd_hv    rep_s 0
xrep       rep_g rep_g rep_s vdd_hv sg13_hv_pmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
erep_ref_g rep_ref_g 0 xota_ref.pbias 0 1
vrep_ref_s vdd_hv_ref rep_ref_s 0
xrep_ref   rep_ref_g rep_ref_g rep_ref_s vdd_hv_ref sg13_hv_pmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------

.save i(vrep_s) i(vrep_ref_s)

.control
tran 1n 3u 0 5n
let bias_ua     = 1e6 * abs(i(vrep_s))
let bias_ref_ua = 1e6 * abs(i(vrep_ref_s))
* 200 ns and 2 us after the ramps end
meas tran bias_early_ua    find bias_ua     at=1.2u
meas tran bias_late_ua     find bias_ua     at=3u
meas tran bias_design_ua   find bias_ref_ua at=3u
let bias_ratio_min      = bias_early_ua / bias_late_ua
let bias_design_err_pct = 100 * abs(bias_late_ua - bias_design_ua) / bias_design_ua
print bias_ratio_min bias_design_err_pct
.endc
.end

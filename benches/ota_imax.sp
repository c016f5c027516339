escort-lock OTA output limit
* ---------------------------------------------------------------------------
* ota_imax.sp   limited output current of el_ota against R1
* ---------------------------------------------------------------------------

.param tramp  = 200n
.param tstate = 2u
.param vcm    = {0.75 * vdd}
.param vdiff  = 0.4
.param vhold  = {0.4 * vdd}

* ---------------------------------------------------------------------------
* Supplies, ramped so that the constant-gm core starts as on power-up
* ---------------------------------------------------------------------------

vlv  vdd    0 pwl(0 0 {tramp} {vdd})
vhv  vdd_hv 0 pwl(0 0 {tramp} {vdd_hv})

* ---------------------------------------------------------------------------
* OTA with pd_p above pd_n, then below, output held at the hold voltage
* ---------------------------------------------------------------------------

vinp pd_p 0 pwl(0 {vcm + vdiff/2} {tstate} {vcm + vdiff/2} {tstate + 10n} {vcm - vdiff/2})
vinn pd_n 0 pwl(0 {vcm - vdiff/2} {tstate} {vcm - vdiff/2} {tstate + 10n} {vcm + vdiff/2})
xdut pd_p pd_n vf vdd vdd vdd_hv 0 el_ota
vout vf 0 {vhold}

* ---------------------------------------------------------------------------
* R1 of the loop filter, the same rppd at the same corner
* ---------------------------------------------------------------------------

vr1  r1_top 0 1
xr1  r1_top 0 0 rppd w=2u l=11.55u

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.save i(vout) i(vr1)

.control
tran 2n 4u 0 5n
wrdata ota_imax.txt i(vout) i(vr1)
.endc
.end

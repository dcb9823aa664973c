* wake   storage 60 us after enable rises from settled power-down
*=============================================================================
* wake.sp   active, power-down and wake-up of the whole macro
*=============================================================================

.param vpk    = 2.0
.param freq   = 100k
.param period = {1 / freq}
.param tpd    = 100u
.param twake  = 200u
.param tstop  = {twake + 60u}
.csparam period = {period}
.csparam tpd    = {tpd}
.csparam twake  = {twake}
.csparam tstop  = {tstop}

.include parts/harvest.sp

*--- storage and load --------------------------------------------------------------
cst    vst   0     10n  ic={vpk - 0.16}
rload  vout  0     20k

*--- MCU: power-down at tpd, wake-up at twake -------------------------------------
vcmd   cmd   0     pwl(0 1.8  {tpd} 1.8  {tpd + 20n} 0  {twake} 0  {twake + 20n} 1.8)

.tran 10n {tstop} 0 5n uic

.control
save v(vst) v(pg) v(xdut.ens) v(cmd)
run
let tact0 = tpd - period
let tpd0  = twake - period
let tpd1  = twake - 2 * period
let tend0 = tstop - period
meas tran vact_v  avg v(vst) from=$&tact0 to=$&tpd
meas tran vpd_v   avg v(vst) from=$&tpd0  to=$&twake
meas tran vpd_pre avg v(vst) from=$&tpd1  to=$&tpd0
meas tran vwake_v avg v(vst) from=$&tend0 to=$&tstop
meas tran pg_min_v min v(pg) from=$&tact0 to=$&tstop
let ensd = v(xdut.ens) - 0.5 * v(vst)
meas tran t_ens when ensd=0 rise=1 td=$&twake
let t_ens_us = (t_ens - twake) * 1e6
let err_pct     = 100 * abs(vwake_v - vact_v) / vact_v
let vpd_drift_mv = 1000 * (vpd_v - vpd_pre)
print err_pct vpd_drift_mv t_ens_us
.endc

.end

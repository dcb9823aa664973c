* model_wake   wake-up of the model from settled power-down
*=============================================================================
* model_wake.sp   model storage through power-down and wake-up
*=============================================================================

.param vpk    = 2.0
.param freq   = 100k
.param period = {1 / freq}
.param phase  = 0.125
.param tpd    = 100u
.param tburst = 12u
.param tpdlen = 80u
.param twake  = {tpd + tpdlen + phase * period}
.param tstop  = {twake + 60u}
.csparam period = {period}
.csparam tpd    = {tpd}
.csparam twake  = {twake}
.csparam tstop  = {tstop}

.include model_harvest.sp

*--- storage and load --------------------------------------------------------------
cst    vst   0     10n  ic={vpk - 0.16}
rload  vout  0     20k

*--- MCU: burst, power-down at tpd, wake-up at twake --------------------------------
vcmd   cmd   0     pwl(0 1.8  {tpd} 1.8  {tpd + 20n} 0  {twake} 0  {twake + 20n} 1.8)
vbg    bgate 0     pwl(0 0  {tpd} 0  {tpd + 20n} 1.8  {tpd + tburst} 1.8  {tpd + tburst + 20n} 0)
rburst vout  bl    4k
xburst bl    bgate 0  0  sky130_fd_pr__nfet_01v8  w=10  l=0.15  ad=2.9  as=2.9  pd=20.58  ps=20.58

.tran 10n {tstop} 0 5n uic

.control
pre_osdi $ROOT/build/model/rr_model.osdi
save v(vst) v(pg)
run

*--- storage levels, each the mean over one source period ------------------
let tact0 = tpd - period
let tpd0  = twake - period
let tend0 = tstop - period
meas tran vact_v  avg v(vst) from=$&tact0 to=$&tpd
meas tran vpd_v   avg v(vst) from=$&tpd0  to=$&twake
meas tran vwake_v avg v(vst) from=$&tend0 to=$&tstop
meas tran pg_min_v min v(pg) from=$&tact0 to=$&tstop
let err_pct = 100 * abs(vwake_v - vact_v) / vact_v
print err_pct vact_v vpd_v vwake_v pg_min_v
.endc

.end

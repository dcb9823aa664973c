* wake   storage 60 us after enable rises from settled power-down
*=============================================================================
* wake.sp   active, power-down and wake-up of the whole macro
*=============================================================================

.param vpk    = 2.0
.param freq   = 100k
.param period = {1 / freq}
.param phase  = 0.625
.param tpd    = 100u
.param tburst = 12u
.param tpdlen = 80u
.param twake  = {tpd + tpdlen + phase * period}
.param tstop  = {twake + 60u}
.csparam period = {period}
.csparam tpd    = {tpd}
.csparam tpdlen = {tpdlen}
.csparam given  = {phase}

.include parts/harvest.sp

*--- storage and load --------------------------------------------------------------
* The ammeter between the capacitor and the macro reads every current drawn
* from storage, the load's through the switch included.
cst    vcap  0     10n  ic={vpk - 0.16}
vist   vcap  vst   0
rload  vout  0     20k

*--- MCU: power-down at tpd, wake-up at twake -------------------------------------
* twake falls at the given fraction of a source period after a rising zero
* crossing of the source, because tpd + tpdlen is a whole number of periods.
vcmd   cmd   0     pwl(0 1.8  {tpd} 1.8  {tpd + 20n} 0  {twake} 0  {twake + 20n} 1.8)

*--- MCU burst before sleep ----------------------------------------------------------
* A last burst of 4 kohm for tburst takes storage to about its power-down
* level or below, from where the rectifier charges it back within a few
* periods. Storage otherwise falls through the 20 kohm alone, about 200 us.
vbg    bgate 0     pwl(0 0  {tpd} 0  {tpd + 20n} 1.8  {tpd + tburst} 1.8  {tpd + tburst + 20n} 0)
rburst vout  bl    4k
xburst bl    bgate 0  0  sky130_fd_pr__nfet_01v8  w=10  l=0.15  ad=2.9  as=2.9  pd=20.58  ps=20.58

.tran 10n {tstop} 0 5n uic

.control
set num_threads=1
* en is released at the phase of the source period that the deck is given:
* the worst of the recorded sweep (make wakesweep) unless a run sets another.
* A list in phases runs each in turn.
if $?phases
  echo "release phases: $phases"
else
  set phases = ( $&given )
end

foreach ph $phases
  alterparam phase = $ph
  reset
  save v(vst) v(pg) v(inp) v(inn) v(xdut.ens) v(xdut.xcore.gp) v(xdut.xcore.gn) i(vist)
  run
  let twake = tpd + tpdlen + $ph * period
  let tstop = twake + 60u

  *--- storage levels, each the mean over one source period ------------------
  * Every measure is preset to a failing value, so that one that finds nothing
  * in this phase cannot carry the last phase's value.
  let vact_v   = -1
  let vpd_v    = -1
  let vpd_pre  = 99
  let vwake_v  = -1
  let pg_min_v = -1
  let t_ens    = -1
  let tact0 = tpd - period
  let tpd0  = twake - period
  let tpd1  = twake - 2 * period
  let tend0 = tstop - period
  meas tran vact_v  avg v(vst) from=$&tact0 to=$&tpd
  meas tran vpd_v   avg v(vst) from=$&tpd0  to=$&twake
  meas tran vpd_pre avg v(vst) from=$&tpd1  to=$&tpd0
  meas tran vwake_v avg v(vst) from=$&tend0 to=$&tstop
  meas tran pg_min_v min v(pg) from=$&tact0 to=$&tstop

  *--- enable release -------------------------------------------------------
  let ensd = v(xdut.ens) - 0.5 * v(vst)
  meas tran t_ens when ensd=0 rise=1 td=$&twake
  let t_ens_us = (t_ens - twake) * 1e6

  *--- crowbar --------------------------------------------------------------
  * Current drawn from storage while a switch is on with its own side low,
  * that is, through the upper and lower half of one side at once.
  let half   = 0.5 * v(vst)
  let lowp   = (v(xdut.xcore.gp) lt half) and (v(inp) lt half)
  let lown   = (v(xdut.xcore.gn) lt half) and (v(inn) lt half)
  let inwake = time ge twake
  let crow   = i(vist) * (lowp or lown) * inwake
  let crowbar_ma = 1e3 * vecmax(crow)

  let err_pct      = 100 * abs(vwake_v - vact_v) / vact_v
  let vpd_drift_mv = 1000 * abs(vpd_v - vpd_pre)
  let phase        = $ph
  print phase err_pct vpd_drift_mv vpd_v pg_min_v t_ens_us crowbar_ma
end
.endc

.end

* dropout   source lost while active, storage drained, then restored
*=============================================================================
* dropout.sp   recovery from storage just above the POR's falling threshold
*=============================================================================

.param vpk    = 1.9
.param freq   = 100k
.param period = {1 / freq}
.param tlive  = 30u
.param vlevel = 0
.param margin = 30m
.param isink  = 400u
.param tafter = 150u
.param tfall0 = 27u
.param tfall1 = {tfall0 + 0.45 / 7k}
.param tstop  = 600u
.csparam tlive  = {tlive}
.csparam vlevel = {vlevel}
.csparam margin = {margin}
.csparam tafter = {tafter}
.csparam vpk    = {vpk}
.csparam freq   = {freq}
.csparam period = {period}
.csparam tfall1 = {tfall1}
.csparam tstop  = {tstop}

.include parts/harvest.sp

*--- storage and load --------------------------------------------------------------
cst    vcap  0     10n  ic={vpk - 0.16}
vist   vcap  vst   0
rload  vout  0     20k
vcmd   cmd   0     1.8

*--- drain ---------------------------------------------------------------------------
* A bench sink stands for an MCU burst that empties storage once the source
* has stopped. It is off until the drop and off again at the restore, so the
* recovery sees only the macro and its load.
* Its current fades below 0.1 V, so it can never pull storage negative.
vsink  sink  0     dc 0
bsink  vst   0     i = {isink} * v(sink) * tanh(v(vst) / 50m)

*--- POR replica ---------------------------------------------------------------------
* The restore level follows the POR's falling threshold at the corner. A copy
* of rr_por with its enable-input load gives that threshold in the same run, on
* its own storage falling from 1.0 V at 7 mV/us, as on the POR bench's fast
* ramp. The drain itself is faster, so the POR falls later there.
vrep   vrs   0     pwl(0 0  2.5u 1.4  25u 1.4  {tfall0} 1.0  {tfall1} 0.55)
rrep   vrs   vrp   10
xprep  vrp   0     porr  ipur  rr_por
xerep  vrp   0     ipur  enr   ensr  rr_enin

.tran 10n {tstop} 0 5n uic

.control
set num_threads=1
save v(vst) v(vout) v(pg) v(rdy) v(inp) v(inn) v(xdut.act) v(xdut.xcore.gp) v(xdut.xcore.gn)
+ i(vist) v(vrp) v(porr)

*--- active with the load on ---------------------------------------------------------
* The source stops tlive after pg has closed the switch. A macro that never
* raises pg runs to the end of the transient and every figure after it fails.
* Each resume is skipped once the transient has ended, because a resume then
* starts a new run and the vectors of this one are lost.
stop when v(pg) > 1.2
run
delete all
let tdrop = time[length(time) - 1] + tlive
if tdrop < tfall1 + 1u
  let tdrop = tfall1 + 1u
end
if time[length(time) - 1] < tstop
  stop when time > $&tdrop
  resume
  delete all
end

*--- restore level ------------------------------------------------------------------
* The source stops only once the replica's fall is over.
let repd = v(porr) - 0.5 * v(vrp)
meas tran vfall_v find v(vrp) when repd=0 fall=1 to=$&tfall1
if vlevel > 0
  let vback_v = vlevel
else
  let vback_v = vfall_v + margin
end

*--- source stops, sink drains --------------------------------------------------------
alter @vs[sin] = [ 0 0 $&freq ]
alter @vsink[dc] = 1
if time[length(time) - 1] < tstop
  stop when v(vst) < $&vback_v
  resume
  delete all
end

*--- restore: sink off, source back ------------------------------------------------
let trestore      = time[length(time) - 1]
let vst_restore_v = v(vst)[length(time) - 1]
let act_restore_v = v(xdut.act)[length(time) - 1]
alter @vsink[dc] = 0
alter @vs[sin] = [ 0 $&vpk $&freq ]
let tend = trestore + tafter
if time[length(time) - 1] < tstop
  stop when time > $&tend
  resume
end

*--- the level reached ---------------------------------------------------------------
* A source that never stopped leaves storage near its active value, so the
* level error reads hundreds of mV.
let n     = length(time)
let tlast = time[n - 1]
let tr    = trestore
let reach_err_mv = 1000 * abs(vst_restore_v - vback_v)
let restore_us   = 1e6 * (trestore - tdrop)

*--- recovery ------------------------------------------------------------------------
* Storage is compared over a whole source period before the drop and at the end.
let t0 = tdrop - period
let t1 = tlast - period
meas tran vact_v avg v(vst) from=$&t0 to=$&tdrop
meas tran vend_v avg v(vst) from=$&t1 to=$&tlast
let storage_err_pct = 100 * abs(vend_v - vact_v) / vact_v
let act_back = v(xdut.act)[n - 1] / v(vst)[n - 1]
let pg_back  = v(pg)[n - 1] / v(vst)[n - 1]

*--- MCU rail while pg is low ----------------------------------------------------------
* pg must fall in the drain. From 2 us after its fall, and while pg stays
* under a tenth of storage, the switch is off and only an output driving an
* MCU input's clamp can hold the rail up. The switch's driver turns it on as
* pg passes about half of storage, so the rising edge is left out.
let half = 0.5 * v(vst)
let pgd  = v(pg) - half
meas tran t_pgfall when pgd=0 fall=1 td=$&tdrop
let t_rail = t_pgfall + 2u
let pglow  = (time ge t_rail) and (v(pg) lt 0.1 * v(vst))
let vout_dead_v = vecmax(v(vout) * pglow)

*--- crowbar after the restore -----------------------------------------------------------
let lowp   = (v(xdut.xcore.gp) lt half) and (v(inp) lt half)
let lown   = (v(xdut.xcore.gn) lt half) and (v(inn) lt half)
let after  = time ge tr
let crow   = i(vist) * (lowp or lown) * after
let crowbar_ma = 1e3 * vecmax(crow)

print vfall_v vback_v vst_restore_v reach_err_mv act_restore_v restore_us
print vact_v vend_v storage_err_pct act_back pg_back vout_dead_v crowbar_ma
.endc

.end

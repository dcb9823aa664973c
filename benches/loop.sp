* loop   turn-ons per cycle of each active diode
*=============================================================================
* loop.sp   active-diode loops of the whole macro, storage near active
*=============================================================================

.param vpk    = 2.0
.param freq   = 100k
.param tcount = 10u
.param cycles = 6
.param tstart = 20u
.param tend   = 50u
.param tstop  = {tcount + cycles / freq}
.csparam tcount = {tcount}
.csparam cycles = {cycles}
.csparam tstart = {tstart}
.csparam tend   = {tend}
.csparam tstop  = {tstop}
.csparam freq   = {freq}

.include parts/harvest.sp

*--- storage, load, MCU idle -----------------------------------------------------
* The load sits on storage, so the loops run at full load from the first
* comparator cycle without waiting for power-good.
cst    vst   0     10n  ic={vpk - 0.16}
rload  vst   0     20k
vcmd   cmd   0     1.8

.tran 10n {tstop} 0 5n uic

.control
set num_threads=1
save v(vst) v(inp) v(inn) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.act) i(vs)
run
let t      = time
let n      = length(t)
let inside = t[1,n-1] ge tcount

*--- turn-ons in every source cycle ------------------------------------------------
* A turn-on is a falling crossing of the gate through half storage. Cycles run
* from one zero crossing of the source to the next but one, so each holds one
* conduction a side. The row judges every value printed under its name: side P's
* cycles come first, then side N's.
let onp   = v(xdut.xcore.gp) lt (0.5 * v(vst))
let onn   = v(xdut.xcore.gn) lt (0.5 * v(vst))
let risep = onp[1,n-1] gt onp[0,n-2]
let risen = onn[1,n-1] gt onn[0,n-2]
let side = 0
while side lt 2
  let rises = risep
  if side gt 0
    let rises = risen
  end
  let cycle = 0
  while cycle lt cycles
    let tcycle  = tcount + cycle / freq
    let incycle = (t[1,n-1] ge tcycle) and (t[1,n-1] lt tcycle + 1 / freq)
    let turnons_per_cycle = floor(mean(rises * incycle) * length(rises) + 0.5)
    print turnons_per_cycle
    let cycle = cycle + 1
  end
  let side = side + 1
end

*--- act falling in the counted cycles (0 when the loops hold) ----------------------
let acthi     = v(xdut.act) gt (0.5 * v(vst))
let actfall   = (acthi[1,n-1] lt acthi[0,n-2]) and inside
let act_drops = mean(actfall) * length(actfall)

*--- threshold and delays, side P -------------------------------------------------
let dp    = v(inp) - v(vst)
let gpd   = v(xdut.xcore.gp) - 0.5 * v(vst)
meas tran t_up   when dp=0  rise=1 td=$&tstart
meas tran t_on   when gpd=0 fall=1 td=$&tstart
* in - vst dips below zero just after turn-on, so the reversal is searched
* for from 500 ns after it
let t_search = t_on + 500n
meas tran t_down when dp=0  fall=1 td=$&t_search
meas tran t_off  when gpd=0 rise=1 td=$&t_on
meas tran vth_v  find dp when gpd=0 rise=1 td=$&t_on
let ton_ns  = (t_on - t_up) * 1e9
let toff_ns = (t_off - t_down) * 1e9
let vth_mv  = vth_v * 1000

*--- reverse charge, side P --------------------------------------------------
* Current back into the source while the P switch is still on, against the
* forward charge of the same window.
let ip     = -i(vs)
let gplow  = v(xdut.xcore.gp) lt (0.5 * v(vst))
let ifwd   = ip * (ip gt 0)
let irev   = -ip * (ip lt 0) * gplow
meas tran qfwd integ ifwd from=$&tstart to=$&tend
meas tran qrev integ irev from=$&tstart to=$&tend
let qrev_pct = 100 * qrev / qfwd
print ton_ns toff_ns vth_mv act_drops qrev_pct
.endc

.end

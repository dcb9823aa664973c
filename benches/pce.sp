* pce   power conversion efficiency of rr_top
*=============================================================================
* pce.sp   whole-macro PCE over settled source cycles
*=============================================================================

.param vpk    = 2.0
.param freq   = 100k
.param tstart = 90u
.param tstop  = 140u
.param tmid   = {(tstart + tstop) / 2}
.csparam tstart = {tstart}
.csparam tstop  = {tstop}
.csparam tmid   = {tmid}

.include parts/harvest.sp

*--- storage, load, MCU idle -----------------------------------------------------
* Storage starts near its active value, so only the wake-up precedes the window.
cst    vst   0     10n  ic={vpk - 0.16}
rload  vout  0     20k
vcmd   cmd   0     1.8

.tran 10n {tstop} 0 5n uic

.control
set num_threads=1
save v(inp) v(inn) v(vst) v(vout) i(vs) v(xdut.act)
run
let pin  = (v(inp) - v(inn)) * (-i(vs))
let pout = v(vout) * v(vout) / 20k
meas tran pin_w   avg pin    from=$&tstart to=$&tstop
meas tran pout_w  avg pout   from=$&tstart to=$&tstop
meas tran vst_v   avg v(vst) from=$&tstart to=$&tstop
meas tran vfirst  avg v(vst) from=$&tstart to=$&tmid
meas tran vlast   avg v(vst) from=$&tmid   to=$&tstop
* act falling after the comparators took over (0 when the loops hold)
let actn      = length(time)
let acthi     = v(xdut.act) gt (0.5 * v(vst))
let actfall   = (acthi[1,actn-1] lt acthi[0,actn-2]) and (time[1,actn-1] ge 20u)
let act_drops = mean(actfall) * length(actfall)
let pce_pct   = 100 * pout_w / pin_w
let settle_mv = 1000 * (vlast - vfirst)
print pce_pct settle_mv act_drops
.endc

.end

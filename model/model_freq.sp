* model_freq   model PCE and storage at one source frequency
*=============================================================================
* model_freq.sp   model PCE and storage against source frequency
*=============================================================================

.param vpk    = 2.0
.param freq   = 100k
.param tstart = {10 / freq}
.param tstop  = {15 / freq}
.csparam tstart = {tstart}
.csparam tstop  = {tstop}

.include model_harvest.sp

*--- storage, load, MCU idle -----------------------------------------------------
* At 1 kHz the wake-up counter alone takes 4 ms, so storage starts near its
* active value and the window opens after ten periods.
cst    vst   0     10n  ic={vpk - 0.16}
rload  vout  0     20k
vcmd   cmd   0     1.8

.tran {0.002 / freq} {tstop} 0 {0.002 / freq} uic

.control
pre_osdi $ROOT/build/model/rr_model.osdi
save v(inp) v(inn) v(vst) v(vout) v(pg) i(vs)
run
let pin  = (v(inp) - v(inn)) * (-i(vs))
let pout = v(vout) * v(vout) / 20k
meas tran pin_w   avg pin    from=$&tstart to=$&tstop
meas tran pout_w  avg pout   from=$&tstart to=$&tstop
meas tran vst_v   avg v(vst) from=$&tstart to=$&tstop
meas tran vst_min min v(vst) from=$&tstart to=$&tstop
meas tran vst_max max v(vst) from=$&tstart to=$&tstop
meas tran pg_min  min v(pg)  from=$&tstart to=$&tstop
let pce_pct   = 100 * pout_w / pin_w
let ripple_mv = 1000 * (vst_max - vst_min)
let freq_khz  = 1e-3 / (tstop / 15)
print freq_khz pce_pct vst_v ripple_mv pg_min
.endc

.end

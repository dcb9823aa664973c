* model_pce   power conversion efficiency of the model
*=============================================================================
* model_pce.sp   model PCE over settled source cycles
*=============================================================================

.param vpk    = 2.0
.param freq   = 100k
.param tstart = {9 / freq}
.param tstop  = {14 / freq}
.csparam tstart = {tstart}
.csparam tstop  = {tstop}

.include model_harvest.sp

*--- storage, load, MCU idle -----------------------------------------------------
cst    vst   0     10n  ic={vpk - 0.16}
rload  vout  0     20k
vcmd   cmd   0     1.8

.tran {0.001 / freq} {tstop} 0 {0.0005 / freq} uic

.control
pre_osdi $ROOT/build/model/rr_model.osdi
save v(inp) v(inn) v(vst) v(vout) i(vs)
run
let pin  = (v(inp) - v(inn)) * (-i(vs))
let pout = v(vout) * v(vout) / 20k
meas tran pin_w   avg pin    from=$&tstart to=$&tstop
meas tran pout_w  avg pout   from=$&tstart to=$&tstop
meas tran vst_v   avg v(vst) from=$&tstart to=$&tstop
let pce_pct = 100 * pout_w / pin_w
print pce_pct vst_v
.endc

.end

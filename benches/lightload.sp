* lightload   storage of the active macro under a light load
*=============================================================================
* lightload.sp   storage's maximum with the MCU drawing little
*=============================================================================

.param vpk    = 2.1
.param freq   = 100k
.param rl     = 200k
.param tstart = 200u
.param tstop  = 300u
.csparam tstart = {tstart}
.csparam tstop  = {tstop}

.include parts/harvest.sp

*--- storage, load, MCU idle -----------------------------------------------------
cst    vst   0     10n  ic={vpk - 0.16}
rload  vout  0     {rl}
vcmd   cmd   0     1.8

.tran 10n {tstop} 0 5n uic

.control
set num_threads=1
save v(vst) v(pg)
run

*--- storage over the last 100 us ---------------------------------------------------
* pg must have closed the switch, or the load was never on.
meas tran vst_max_v  max v(vst) from=$&tstart to=$&tstop
meas tran vst_mean_v avg v(vst) from=$&tstart to=$&tstop
meas tran pg_min_v   min v(pg)  from=$&tstart to=$&tstop
print vst_max_v vst_mean_v pg_min_v
.endc

.end

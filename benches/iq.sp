* iq   active quiescent current, no input, load removed
*=============================================================================
* iq.sp   active quiescent current of the whole macro
*=============================================================================

.param vdd = 1.8

.include parts/quiet.sp

*--- enable released to its pull-up ------------------------------------------------
vdrv   drv   0     0

.control
set num_threads=1
let iq_ua = -isup * 1e6
print iq_ua
.endc

.end

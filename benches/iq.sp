* iq   active quiescent current, no input, load removed
*=============================================================================
* iq.sp   active quiescent current of the whole macro
*=============================================================================

.param vdd = 1.8

*--- state nodes ------------------------------------------------------------------
* Set ahead of the shared part's run, which saves the supply current alone.
.control
set num_threads=1
save v(vst) v(xdut.act) v(xdut.ok)
.endc

.include parts/quiet.sp

*--- enable released to its pull-up ------------------------------------------------
vdrv   drv   0     0

.control
let iq_ua = -isup * 1e6

*--- act and ok held over the averaging window of parts/quiet.sp -------------------
* A macro whose bias never started draws little and passes on current alone,
* so both must stay above half storage throughout. A run that ends before the
* window holds no samples there and reads 0.
let inside   = time ge tavg
let filled   = vecmax(inside)
let act_held = filled * (1 - vecmax(inside * (v(xdut.act) lt 0.5 * v(vst))))
let ok_held  = filled * (1 - vecmax(inside * (v(xdut.ok) lt 0.5 * v(vst))))
print iq_ua act_held ok_held
.endc

.end

* ipd   power-down current, input at rest, load removed
*=============================================================================
* ipd.sp   power-down current of the whole macro
*=============================================================================

.param vdd = 1.8

*--- state node ---------------------------------------------------------------------
* Set ahead of the shared part's run, which saves the supply current alone.
.control
set num_threads=1
save v(vst) v(xdut.run)
.endc

.include parts/quiet.sp

*--- enable held low by the open-drain driver --------------------------------------
vdrv   drv   0     1.8

.control
let ipd_na = -isup * 1e9

*--- run held low over the averaging window of parts/quiet.sp ----------------------
* A run that ends before the window holds no samples there and reads 0.
let inside  = time ge tavg
let filled  = vecmax(inside)
let run_low = filled * (1 - vecmax(inside * (v(xdut.run) gt 0.5 * v(vst))))
print ipd_na run_low
.endc

.end

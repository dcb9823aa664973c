* ipd   power-down current, input at rest, load removed
*=============================================================================
* ipd.sp   power-down current of the whole macro
*=============================================================================

.param vdd = 1.8

.include parts/quiet.sp

*--- enable held low by the open-drain driver --------------------------------------
vdrv   drv   0     1.8

.control
set num_threads=1
let ipd_na = -isup * 1e9
print ipd_na
.endc

.end

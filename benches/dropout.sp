* dropout   source lost while active, then restored
*=============================================================================
* dropout.sp   recovery from storage just above the POR's falling threshold
*=============================================================================

.param vpk    = 1.9
.param freq   = 100k
.param tdrop  = 100u
.param vback  = 0.9
.param tafter = 150u
.csparam tdrop  = {tdrop}
.csparam vback  = {vback}
.csparam tafter = {tafter}
.csparam vpk    = {vpk}
.csparam freq   = {freq}

.include parts/harvest.sp

*--- storage and load --------------------------------------------------------------
* 50 kohm on storage stands for the MCU's sleep current and leaks. Through the
* macro's own 2 uA alone the decay below power-good would take about 2 ms.
cst    vcap  0     10n  ic={vpk - 0.16}
vist   vcap  vst   0
rload  vout  0     20k
rleak  vst   0     50k
vcmd   cmd   0     1.8

.tran 10n 2m 0 5n uic

.control
set num_threads=1
save v(vst) v(pg) v(rdy) v(inp) v(inn) v(xdut.act) v(xdut.xcore.gp) v(xdut.xcore.gn) i(vist)

*--- source stops at tdrop ------------------------------------------------------
stop when time > $&tdrop
run
delete all
alter @vs[sin] = [ 0 0 $&freq ]

*--- restored once storage is just above the POR's falling threshold -----------
stop when v(vst) < $&vback
resume
delete all
let trestore = time[length(time) - 1]
alter @vs[sin] = [ 0 $&vpk $&freq ]
let tend = trestore + tafter
stop when time > $&tend
resume

*--- state at the restore, and recovery -----------------------------------------
let n     = length(time)
let half  = 0.5 * v(vst)
let tr    = trestore
meas tran vst_restore_v find v(vst)       at=$&tr
meas tran act_restore_v find v(xdut.act)  at=$&tr
let tlast = time[n - 1]
let pg_back = v(pg)[n - 1] / v(vst)[n - 1]
let restore_us = 1e6 * (trestore - tdrop)

*--- crowbar after the restore --------------------------------------------------
let lowp   = (v(xdut.xcore.gp) lt half) and (v(inp) lt half)
let lown   = (v(xdut.xcore.gn) lt half) and (v(inn) lt half)
let after  = time ge tr
let crow   = i(vist) * (lowp or lown) * after
let crowbar_ma = 1e3 * vecmax(crow)
print restore_us pg_back crowbar_ma
.endc

.end

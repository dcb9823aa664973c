* enpulse   brief enable pulses while active
*=============================================================================
* enpulse.sp   en pulled low for 1 us and for half a period
*=============================================================================

.param vpk    = 1.9
.param freq   = 100k
.param period = {1 / freq}
.param tfirst = 90u
.param tsecnd = 180u
.param tstop  = 270u
.csparam tfirst = {tfirst}
.csparam tsecnd = {tsecnd}
.csparam tstop  = {tstop}
.csparam period = {period}

.include parts/harvest.sp

*--- storage and load --------------------------------------------------------------
cst    vcap  0     10n  ic={vpk - 0.16}
vist   vcap  vst   0
rload  vout  0     20k

*--- MCU: en low for 1 us, then for half a source period ---------------------------
vcmd   cmd   0     pwl(0 1.8  {tfirst} 1.8  {tfirst + 20n} 0  {tfirst + 1u} 0  {tfirst + 1u + 20n} 1.8
+                          {tsecnd} 1.8  {tsecnd + 20n} 0  {tsecnd + period / 2} 0  {tsecnd + period / 2 + 20n} 1.8)

.tran 10n {tstop} 0 5n uic

.control
set num_threads=1
save v(vst) v(pg) v(rdy) v(inp) v(inn) v(xdut.act) v(xdut.xcore.gp) v(xdut.xcore.gn) i(vist)
run

*--- pg held through both pulses ----------------------------------------------
let tfrom = tfirst - 1u
meas tran pg_min_v min v(pg) from=$&tfrom to=$&tstop

*--- act cleared by each pulse, wake-up completed after each -------------------
let half  = 0.5 * v(vst)
let actd  = v(xdut.act) - half
meas tran t_act1 when actd=0 fall=1 td=$&tfirst
meas tran t_act2 when actd=0 fall=1 td=$&tsecnd
let act_clear_us = 1e6 * (t_act1 - tfirst)
let tback1 = tsecnd - 1u
let tback2 = tstop - 10n
meas tran rdy1 find v(rdy) at=$&tback1
meas tran rdy2 find v(rdy) at=$&tback2
meas tran vst1 find v(vst) at=$&tback1
meas tran vst2 find v(vst) at=$&tback2

*--- crowbar --------------------------------------------------------------------
* Current drawn from storage while a switch is on with its own side low.
let lowp   = (v(xdut.xcore.gp) lt half) and (v(inp) lt half)
let lown   = (v(xdut.xcore.gn) lt half) and (v(inn) lt half)
let after  = time ge tfirst
let crow   = i(vist) * (lowp or lown) * after
let crowbar_ma = 1e3 * vecmax(crow)

* each wake-up is judged under one name
let rdy_back = rdy1 / vst1
print rdy_back
let rdy_back = rdy2 / vst2
print rdy_back
let act_clear2_us = 1e6 * (t_act2 - tsecnd)
print pg_min_v act_clear_us act_clear2_us crowbar_ma
.endc

.end

* model_mcu   model with a periodically waking MCU
*=============================================================================
* model_mcu.sp   storage, pg and energy over many MCU bursts
*=============================================================================

.param vpk     = 2.0
.param freq    = 100k
.param cycle   = 2m
.param bursts  = 20
.param twake   = 100u
.param tburst  = 10u
.param tstop   = {bursts * cycle}
.csparam cycle  = {cycle}
.csparam bursts = {bursts}
.csparam tstop  = {tstop}

.include model_harvest.sp

*--- storage and MCU load --------------------------------------------------------
* The MCU sleeps on 200 kohm with the macro in power-down. It wakes the macro
* twake before each burst, draws about 450 uA (4 kohm) for tburst, and pulls
* en low again 10 us after it.
cst    vst   0     10n  ic={vpk - 0.16}
rsleep vout  0     200k
vcmd   cmd   0     pulse(0 1.8 {cycle - twake} 20n 20n {twake + tburst + 10u} {cycle})
vbg    bgate 0     pulse(0 1.8 {cycle} 20n 20n {tburst} {cycle})
rburst vout  bl    4k
xburst bl    bgate 0  0  sky130_fd_pr__nfet_01v8  w=10  l=0.15  ad=2.9  as=2.9  pd=20.58  ps=20.58
vist   vst   vmeas 0

.tran 100n {tstop} 0 200n uic

.control
pre_osdi $ROOT/build/model/rr_model.osdi
save v(vst) v(vout) v(pg) v(rdy) v(en) v(inp) v(inn) v(bgate) i(vs)
run

*--- energy balance over the whole record ---------------------------------------
let pin   = (v(inp) - v(inn)) * (-i(vs))
meas tran ein_j   integ pin from=0 to=$&tstop
let pload = v(vout) * v(vout) / 200k + v(vout) * v(vout) / 4k * (v(bgate) gt 0.9)
meas tran eload_j integ pload from=0 to=$&tstop
let vst0 = v(vst)[0]
meas tran vst1    find v(vst) at=$&tstop
let estore_j = 0.5 * 10n * (vst1 * vst1 - vst0 * vst0)
let eloss_j  = ein_j - eload_j - estore_j
let eff_pct  = 100 * eload_j / ein_j

*--- storage and pg over the bursts ----------------------------------------------
let tlast = tstop - cycle
meas tran vst_min  min v(vst) from=$&cycle to=$&tstop
meas tran vst_max  max v(vst) from=$&cycle to=$&tstop
meas tran pg_min   min v(pg)  from=$&cycle to=$&tstop
meas tran vout_min min v(vout) from=$&cycle to=$&tstop
print ein_j eload_j estore_j eloss_j eff_pct vst_min vst_max pg_min vout_min
wrdata mcu.dat v(vst) v(pg) v(en) v(vout)
.endc

.end

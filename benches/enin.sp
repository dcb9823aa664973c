* enin   enable pull-up current, release time and Schmitt thresholds
*=============================================================================
* enin.sp   rr_enin with an open-drain driver on en
*=============================================================================

.param vdd   = 1.8
.param tvst  = 2u
.param toff  = 150u
.param tramp = 100u
.param ton   = 220u
.param tstop = {ton + tramp + 20u}

*--- storage and reference -------------------------------------------------------
* Every node starts at 0 V (uic), so the pull-up is seen starting from empty
* nodes as in a cold start of the macro.
vsup   supply 0     pwl(0 0 {tvst} {vdd})
rsup   supply vst   10
cst    vst    0     10n
vamm   vst    vena  0
xpor   vst    0     por_n  ib  rr_por
xdut   vena   0     ib     enp  ens  rr_enin

*--- en net and open-drain driver --------------------------------------------------
* The driver turns off fast at toff and its gate ramps up again from ton. Once
* on, the driver pulls en down fast, so vt_fall_v is en's level as ens falls,
* below the input's static falling threshold.
vamen  enp    en    0
cen    en     0     1p
ileak  en     0     10n
vgate  gsrc   0     pwl(0 {vdd} {toff} {vdd} {toff + 10n} 0 {ton} 0 {ton + tramp} {vdd})
rgate  gsrc   gate  1k
xdrv   en     gate  0  0  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

*--- logic load ----------------------------------------------------------------------
xand   ens    por_n  0  0  vst  vst  run  sky130_fd_sc_hd__and2_0

.option method=gear
.tran 20n {tstop} uic

.csparam tvst = {tvst}
.csparam toff = {toff}
.csparam ton  = {ton}

.control
set num_threads=1
save v(vst) v(en) v(ens) v(gate) i(vamm) i(vamen)
run

*--- currents with en held low -------------------------------------------------
let tfrom = toff - 10u
meas tran ipu  avg i(vamen) from=$&tfrom to=$&toff
meas tran iall avg i(vamm)  from=$&tfrom to=$&toff
let ipu_na = ipu * 1e9
let ien_na = iall * 1e9

*--- pull-up start-up ----------------------------------------------------------
* The last sample before the averaging window outside 10% of the held-low
* current, counted from the end of the storage ramp. A pull-up already in band
* reads 0 and a dead one 1 ms.
let ipull    = i(vamen)
let before   = (time ge tvst) and (time le tfrom)
let outband  = abs(ipull / (ipu + 1e-18) - 1) gt 0.1
let tout     = vecmax(time * outband * before)
let t_pu_us  = 1e6 * (tout - tvst)
if tout lt tvst
  let t_pu_us = 0
end
if abs(ipu) lt 1n
  let t_pu_us = 1e3
end

*--- release -------------------------------------------------------------------
let half  = 0.5 * v(vst)
let gated = v(gate) - half
let ensd  = v(ens) - half
meas tran tg when gated=0 fall=1 td=$&tfrom
meas tran te when ensd=0 rise=1 td=$&tfrom
let t_release_us = (te - tg) * 1e6

*--- Schmitt thresholds ----------------------------------------------------------
meas tran vt_rise_v find v(en) when ensd=0 rise=1 td=$&tfrom
meas tran vt_fall_v find v(en) when ensd=0 fall=1 td=$&ton
print ipu_na ien_na t_pu_us t_release_us vt_rise_v vt_fall_v
.endc

.end

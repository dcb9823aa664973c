rr_pgmon thresholds on a bench bias current
*=============================================================================
* pgmon.sp   rr_pgmon rising and falling thresholds, 100 nA bias
*=============================================================================

.param vlow=0.9 vhigh=1.9 tsweep=500u
.param slope = {(vhigh - vlow) / tsweep}
.param t1 = 20u
.param t2 = {t1 + tsweep}
.param t3 = {t2 + 20u}
.param t4 = {t3 + tsweep}

*--- storage -----------------------------------------------------------------
* 2 mV/us through 1 kohm into 1 nF, against a divider that settles in about 1 us
vsup  sup   0     pwl(0 0 5u {vlow} {t1} {vlow} {t2} {vhigh} {t3} {vhigh} {t4} {vlow})
rsup  sup   vst   1k
cst   vst   0     1n
vamm  vst   vstm  0

*--- block -------------------------------------------------------------------
* mon held high, bias from an ideal 100 nA source
iib   0     ib    100n
xmon  vstm  0     vst   ib    pgr   rr_pgmon

*--- load --------------------------------------------------------------------
xlpg  pgr   0  0  0  vst  vst  pgq  sky130_fd_sc_hd__dlxtp_1

*--- half storage, the crossing level ----------------------------------------
rh1   vst   half  10meg
rh2   half  0     10meg

.option method=gear
.tran 200n {t4}

.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}

.control
set num_threads=1
save v(vst) v(pgr) v(half) i(vamm)
run

* A measure that fails keeps the sentinel, so no figure rests on a stale value.
let vrise = 0
let vfall = 0
meas tran vrise find v(vst) when v(pgr)=v(half) rise=1 from=$&t1 to=$&t2
meas tran vfall find v(vst) when v(pgr)=v(half) fall=1 from=$&t3 to=$&t4
let th = t3 - 10u
meas tran imon avg i(vamm) from=$&th to=$&t3

let vrise_v  = vrise
let vfall_v  = vfall
let vhyst_mv = (vrise - vfall) * 1e3
if vrise eq 0
  let vrise_v  = 100
  let vhyst_mv = 1e4
end
if vfall eq 0
  let vfall_v  = 100
  let vhyst_mv = 1e4
end
let imon_ua = imon * 1e6
print vrise_v vfall_v vhyst_mv imon_ua
.endc

.end

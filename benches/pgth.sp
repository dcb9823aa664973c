power-good thresholds of rr_pgmon biased by rr_bias
*=============================================================================
* pgth.sp   rr_pgmon rising and falling thresholds
*=============================================================================

.param vlow=0.9 vhigh=1.9 vhold=1.8 tsweep=1m
.param slope = {(vhigh - vlow) / tsweep}
.param t1 = 20u
.param t2 = {t1 + tsweep}
.param t3 = {t2 + (vhigh - vhold) / slope}
.param t4 = {t3 + 30u}
.param t5 = {t4 + (vhold - vlow) / slope}

*--- storage -----------------------------------------------------------------
* 1 mV/us against a divider settling in about 1 us, with a hold at vhold
* for the supply currents
vsup  sup   0     pwl(0 0 5u {vlow} {t1} {vlow} {t2} {vhigh} {t3} {vhold} {t4} {vhold} {t5} {vlow})
rsup  sup   vst   1k
cst   vst   0     1n
vamb  vst   vstb  0
vamm  vst   vstm  0

*--- blocks ------------------------------------------------------------------
xbias vstb  0  vst   ibp  ibn  ibm  ok  rr_bias
xmon  vstm  0  vst   ibm  pgr  rr_pgmon

*--- loads -------------------------------------------------------------------
xdp   ibp   ibp   0  0  sky130_fd_pr__nfet_01v8  w=1.062  l=8  ad=0.308  as=0.308  pd=2.70  ps=2.70
xdn   ibn   ibn   0  0  sky130_fd_pr__nfet_01v8  w=1.062  l=8  ad=0.308  as=0.308  pd=2.70  ps=2.70
xlok  ok   0  0  vst  vst  okl  sky130_fd_sc_hd__inv_1
xlpg  pgr  0  0  0  vst  vst  pgq  sky130_fd_sc_hd__dlxtp_1

*--- half storage, the crossing level ------------------------------------------
rh1   vst   half  10meg
rh2   half  0     10meg

.option method=gear
.tran 200n {t5}

.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam t5 = {t5}

.control
set num_threads=1
save v(vst) v(pgr) v(half) i(vamb) i(vamm)
run

* A measure that fails keeps the sentinel, so no figure rests on a stale value.
let vrise = 0
let vfall = 0
meas tran vrise find v(vst) when v(pgr)=v(half) rise=1 from=$&t1 to=$&t2
meas tran vfall find v(vst) when v(pgr)=v(half) fall=1 from=$&t4 to=$&t5
let th = t4 - 20u
meas tran ibias avg i(vamb) from=$&th to=$&t4
meas tran imon  avg i(vamm) from=$&th to=$&t4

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
let ibias_ua = ibias * 1e6
let imon_ua  = imon * 1e6
print vrise_v vfall_v vhyst_mv ibias_ua imon_ua
.endc

.end

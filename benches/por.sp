* por   power-on reset thresholds, leak and current
*=============================================================================
* por.sp   rr_por thresholds on storage ramps
*=============================================================================

.param vdd   = 1.8
.param tramp = 1m
* Storage cannot fall faster than the 20 kohm load discharges 10 nF, so the
* fall takes at least 200 us whatever the rise.
.param tfall = {max(tramp, 200u)}
.param thold = {tramp * 0.2 + 20u}
.param t1    = {tramp}
.param t2    = {t1 + thold}
.param t3    = {t2 + tfall}
.param t4    = {t3 + thold}
.param t5    = {t4 + tramp}
.param tstop = {t5 + thold}
* Steps of at least 10 ns: the fast ramp moves 7 mV in one, and the thresholds
* are interpolated between steps.
.param tstep = {max(min(tramp, tfall) / 2000, 10n)}

*--- storage -------------------------------------------------------------------
vsup   supply 0    pwl(0 0 {t1} {vdd} {t2} {vdd} {t3} 0.4 {t4} 0.4 {t5} {vdd})
rsup   supply vst  100
cst    vst    0    10n
vamm   vst    vpor 0

*--- reset and its load ----------------------------------------------------------
* rr_enin's bias diode stands on ipu, outside the ammeter, because its
* current is counted against rr_enin.
xdut   vpor   0    por_n  ipu  rr_por
vref   ipub   ipu  0
xbias  ipub   ipub vst    vst  sky130_fd_pr__pfet_01v8  w=20  l=1  ad=5.8  as=5.8  pd=40.58  ps=40.58
xand   por_n  one  0  0  vst  vst  run  sky130_fd_sc_hd__and2_0
xlat   one    one  por_n  0  0  vst  vst  q  sky130_fd_sc_hd__dlrtp_1
rone   vst    one  10k

.option method=gear
.tran {tstep} {tstop}

.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}

.control
set num_threads=1
save v(vst) v(por_n) i(vamm) i(vref)
run

*--- thresholds ----------------------------------------------------------------
* The rise is taken once storage has passed 0.5 V, because below that the
* output stage cannot hold por_n at a rail. The fall is taken on the way down.
let half = 0.5 * v(vst)
let pord = v(por_n) - half
meas tran tlow when v(vst)=0.5 rise=1
meas tran vrise_v find v(vst) when pord=0 rise=1 td=$&tlow
meas tran vfall_v find v(vst) when pord=0 fall=1 td=$&t2

*--- reset asserted at the end of the low hold ---------------------------------
* vfall_v alone would also take a crossing on the second rise, so por_n is
* also read at the end of the low hold, where it must be low.
meas tran por_held_v find v(por_n) at=$&t4

*--- reset held on the first ramp ------------------------------------------------
* por_n over storage while storage is between 0.5 and 0.9 V on the way up. A
* POR stuck high gives about 1 here, and a stuck-low one fails vrise_v.
let inside   = (v(vst) ge 0.5) and (v(vst) le 0.9) and (time le t1)
let ratio    = v(por_n) / (v(vst) + 1m)
let por_leak = vecmax(ratio * inside)

*--- current at the first hold -------------------------------------------------
let tfrom = t2 - 0.5 * (t2 - t1)
meas tran iavg avg i(vamm) from=$&tfrom to=$&t2
let ipor_na = iavg * 1e9
*--- reference start-up ----------------------------------------------------------
* The last sample of the first hold outside 10% of the final current, counted
* from the end of the ramp, so a reference already in band reads 0.
let tref0 = t2 - 2u
meas tran iref_fin avg i(vref) from=$&tref0 to=$&t2
let iref     = i(vref)
let inhold   = (time ge t1) and (time le t2)
let outband  = abs(iref / (iref_fin + 1e-18) - 1) gt 0.1
let tout     = vecmax(time * outband * inhold)
let t_ref_us = 1e6 * (tout - t1)
if tout lt t1
  let t_ref_us = 0
end
if abs(iref_fin) lt 1n
  let t_ref_us = 1e3
end
let iref_na = 1e9 * abs(iref_fin)

* meas has printed the thresholds; a threshold that is never crossed then
* voids only its own figure
print por_leak ipor_na t_ref_us iref_na
.endc

.end

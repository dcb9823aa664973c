rr_bias start-up from a storage ramp and a run step
*=============================================================================
* biasstart.sp   rr_bias start-up time, current and ok
*=============================================================================

.param vdd=1.8 tramp=1u ten=0
.param late  = {ten > 0 ? 1 : 0}
.param tref  = {tramp + ten}
.param tstop = {tramp + ten + 30u}

*--- storage -----------------------------------------------------------------
vsup  sup   0     pwl(0 0 {tramp} {vdd})
rsup  sup   vst   10
cst   vst   0     10n
vamt  vst   vstb  0

*--- run ---------------------------------------------------------------------
* With ten = 0 the buffer input follows the ramp, otherwise it steps at tref.
vrun  runs  0     pwl(0 0 {tramp} {vdd*(1-late)} {tref+1n} {vdd*(1-late)} {tref+21n} {vdd})
rrun  runs  runi  1k
xbrun runi  0  0  vst  vst  run  sky130_fd_sc_hd__buf_1

*--- block -------------------------------------------------------------------
xdut  vstb  0  run  ibp  ibn  ibm  ok  rr_bias

*--- consumer diodes ---------------------------------------------------------
vamp  ibp   dp    0
vamn  ibn   dn    0
vamm  ibm   dm    0
xdp   dp    dp    0  0  sky130_fd_pr__nfet_01v8  w=1.062  l=8  ad=0.308  as=0.308  pd=2.70  ps=2.70
xdn   dn    dn    0  0  sky130_fd_pr__nfet_01v8  w=1.062  l=8  ad=0.308  as=0.308  pd=2.70  ps=2.70
xdm   dm    dm    0  0  sky130_fd_pr__nfet_01v8  w=1.062  l=8  ad=0.308  as=0.308  pd=2.70  ps=2.70
* gates of the mirrors each consumer drives
cgp   dp    0     50f
cgn   dn    0     50f
cgm   dm    0     50f

*--- ok load -----------------------------------------------------------------
xlok  ok  0  0  vst  vst  okl  sky130_fd_sc_hd__inv_1

* Gear integration, because trapezoidal ringing on the ammeters beats the 10% band
.option method=gear
.tran 10n {tstop}

.csparam tref  = {tref}
.csparam tstop = {tstop}

.control
set num_threads=1
save i(vamt) i(vamm) v(ok) v(vst)
run

*--- final values ------------------------------------------------------------
let tend  = tstop - 10n
let tlast = tstop - 2u
let tp0   = tstop - 12u
let tp1   = tstop - 10u
meas tran ifin  avg  i(vamm) from=$&tlast to=$&tend
meas tran iprev avg  i(vamm) from=$&tp0   to=$&tp1
meas tran itot  avg  i(vamt) from=$&tlast to=$&tend
meas tran okend find v(ok)   at=$&tend
meas tran vend  find v(vst)  at=$&tend

*--- settling ----------------------------------------------------------------
* The last sample outside the 10% band gives the start-up time, so nothing
* fails when the current is already in band at tref.
let ib     = i(vamm)
let ifinal = abs(ifin)
let drift  = abs(ifin - iprev) / (ifinal + 1e-15)
let band   = abs(ib / (ifinal + 1e-15) - 1) gt 0.1
let tout   = vecmax(time * band)
let tstart = tout - tref
if tstart lt 0
  let tstart = 0
end
if ifinal lt 10n
  let tstart = 1m
end
if drift gt 0.02
  let tstart = 1m
end

*--- ok ----------------------------------------------------------------------
let high = v(ok) gt 0.5 * v(vst)
let tlow = vecmax(time * (1 - high))
let tok  = tlow - tref
if tok lt 0
  let tok = 0
end
if okend lt 0.5 * vend
  let tok = 1m
end

let t_start_us = tstart * 1e6
let ib_na      = ifinal * 1e9
let itot_ua    = abs(itot) * 1e6
let t_ok_us    = tok * 1e6
print t_start_us ib_na itot_ua t_ok_us
.endc

.end

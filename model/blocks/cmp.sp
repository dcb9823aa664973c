* cmp   active-diode comparator thresholds and delays, side P
*=============================================================================
* cmp.sp   rr_cmp thresholds and delays on the real switch
*=============================================================================

.param vdd    = 1.8
.param vstore = {vdd}
.param vsweep = 30m
.param tsweep = 120u
.param vstep  = 50m
.param rate   = 12k
.param tmax   = 100n
.param t1     = 20u
.param t2     = {t1 + tsweep}
.param t3     = {t2 + 2u}
.param t4     = {t3 + tsweep}
.param t5     = {t4 + 2u}
.param t6     = {t5 + 2u}
.param t7     = {t6 + 2u}
.param t8     = {t7 + 2u}
.param t9     = {t8 + 2 * vsweep / rate}
.param tstop  = {t9 + 1u}

*--- storage -------------------------------------------------------------------
vsup   sup    0     pwl(0 0 1u {vstore})
rsup   sup    vst   1
cst    vst    0     10n

*--- run with storage, act at a fixed time ----------------------------------------
* act rises 12 us after run, well after the bias's ok (about 4 us at tt), and
* does not wait for ok, so that these figures stand apart from ok's timing.
vrun   runs   0     pwl(0 0 1u {vstore})
rrun   runs   runi  1k
xbrun  runi   0  0  vst  vst  run  sky130_fd_sc_hd__buf_1
vact   acts   0     pwl(0 0 13u 0 13.02u {vstore})
xbact  acts   0  0  vst  vst  act  sky130_fd_sc_hd__buf_1

*--- bias and core ---------------------------------------------------------------
xbias  vst    0     run  ibp  ibn  ibm  ok  rr_bias
xdut   inp    inn   vst  0    ibp  ibn  run  act  rr_core
* gm/ID 18, L 8 um, ID 100 nA: the monitor's mirror input, as in pgth.sp
xdm    ibm    ibm   0  0  sky130_fd_pr__nfet_01v8  w=1.062  l=8  ad=0.308  as=0.308  pd=2.70  ps=2.70

*--- source on side P ----------------------------------------------------------------
* The source follows storage up, then moves about it:
*   t1 to t2   slow rise through both thresholds, 0.5 mV/us
*   t3 to t4   slow fall
*   t5, t6     steps to +vstep and -vstep, 20 ns edges
*   t8 to t9   fall at `rate`, near what the rectifier gives at turn-off:
*              peak current times ron_p per quarter period of 100 kHz,
*              12 mV/us for 2 mA and 15 ohm
* 2 ohm keeps in - vst on the programmed course whether the switch is on or
* off, while the switch carries the source's current in either direction.
* Side N stays low through its lower NMOS, whose gate is inp.
vsrc   src    0     pwl(0 0 1u {vstore - vsweep} {t1} {vstore - vsweep} {t2} {vstore + vsweep}
+                       {t3} {vstore + vsweep} {t4} {vstore - vsweep} {t4 + 1u} {vstore - vstep}
+                       {t5} {vstore - vstep} {t5 + 20n} {vstore + vstep}
+                       {t6} {vstore + vstep} {t6 + 20n} {vstore - vstep}
+                       {t7} {vstore - vstep} {t7 + 20n} {vstore + vsweep}
+                       {t8} {vstore + vsweep} {t9} {vstore - vsweep})
rsrc   src    inp   2

.option method=gear
.tran 10n {tstop} 0 {tmax}

.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam t5 = {t5}
.csparam t6 = {t6}
.csparam t7 = {t7}
.csparam t8 = {t8}
.csparam t9 = {t9}
.csparam tstop = {tstop}

.control
save v(inp) v(vst) v(act) v(xdut.gp)
run

let dp   = v(inp) - v(vst)
let gmid = v(xdut.gp) - 0.5 * v(vst)

*--- static thresholds -----------------------------------------------------------
* in - vst is read as the gate leaves its rail, at 10% of storage from it,
* because by mid-storage the switch has moved in - vst by itself.
let gon  = v(xdut.gp) - 0.9 * v(vst)
let goff = v(xdut.gp) - 0.1 * v(vst)
meas tran vos_on  find dp when gon=0  fall=1 from=$&t1 to=$&t2
meas tran vos_off find dp when goff=0 rise=1 from=$&t3 to=$&t4

*--- delays on 20 ns steps ---------------------------------------------------------
meas tran tz_on  when dp=0   rise=1 from=$&t5 to=$&t6
meas tran tg_on  when gmid=0 fall=1 from=$&t5 to=$&t6
meas tran tz_off when dp=0   fall=1 from=$&t6 to=$&t7
meas tran tg_off when gmid=0 rise=1 from=$&t6 to=$&t7
let td_on  = tg_on - tz_on
let td_off = tg_off - tz_off

*--- turn-off on the rectifier's ramp ----------------------------------------------
* counted from the static threshold, as the ramp takes long to reach it
let dth = dp - vos_off
meas tran tth_ramp when dth=0  fall=1 from=$&t8 to=$&tstop
meas tran tg_ramp  when gmid=0 rise=1 from=$&t8 to=$&tstop
let td_off_ramp = tg_ramp - tth_ramp

* act still low or the gate low when the sweep starts voids every figure
meas tran acton  find v(act)      at=$&t1
meas tran gstart find v(xdut.gp)  at=$&t1
meas tran vstart find v(vst)      at=$&t1
if (acton lt 0.8 * vstart) or (gstart lt 0.9 * vstart)
  let vos_on      = 1
  let vos_off     = 1
  let td_on       = -1
  let td_off      = -1
  let td_off_ramp = -1
end

print vos_on vos_off td_on td_off td_off_ramp
.endc

.end

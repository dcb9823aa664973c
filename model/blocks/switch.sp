* switch   on-resistance of the active diode and the lower NMOS at 2 mA
*=============================================================================
* switch.sp   rr_core switch resistances with the real bias
*=============================================================================

.param vdd   = 1.8
.param vstore = {vdd}
.param iload = 2m
.param ton   = 20u
.param tread = {ton + 3u}
.param tstop = {ton + 4u}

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

*--- forward current -------------------------------------------------------------
* The current enters at inp, passes the P switch into storage and returns
* through the lower NMOS of side N, whose gate is inp. It ramps up only once
* act is high, so the P switch is driven and not a MOS diode.
iload  inn    isrc  pwl(0 0 {ton} 0 {ton + 1u} {iload})
vamp   isrc   inp   0

.option method=gear
.tran 10n {tstop}

.csparam ton   = {ton}
.csparam tread = {tread}
.csparam tstop = {tstop}

.control
save v(inp) v(inn) v(vst) v(act) v(xdut.gp) i(vamp)
run

*--- settled drops ---------------------------------------------------------------
meas tran vp    avg v(inp)     from=$&tread to=$&tstop
meas tran vn    avg v(inn)     from=$&tread to=$&tstop
meas tran vs    avg v(vst)     from=$&tread to=$&tstop
meas tran ip    avg i(vamp)    from=$&tread to=$&tstop
meas tran gate  max v(xdut.gp) from=$&tread to=$&tstop
meas tran acton find v(act)    at=$&ton

let ron_p = (vp - vs) / ip
let ron_n = -vn / ip
let vg_n  = vp

* A P switch that is not driven fully on voids both figures.
if (acton lt 0.8 * vs) or (gate gt 0.1 * vs)
  let ron_p = -1
  let ron_n = -1
end
print ron_p ron_n vg_n
.endc

.end

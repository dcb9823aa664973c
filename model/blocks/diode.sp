* diode   upper PMOS of side P as a MOS diode in power-down
*=============================================================================
* diode.sp   rr_core forward current in power-down, square-law fit
*=============================================================================

.param vdd = 1.8

*--- storage -------------------------------------------------------------------
vsup   sup    0     {vdd}
rsup   sup    vst   1
cst    vst    0     10n

*--- power-down, run and act held low -------------------------------------------
rrun   run    0     10k
ract   act    0     10k

*--- bias and core ---------------------------------------------------------------
xbias  vst    0     run  ibp  ibn  ibm  ok  rr_bias
xdut   inp    inn   vst  0    ibp  ibn  run  act  rr_core
* gm/ID 18, L 8 um, ID 100 nA: the monitor's mirror input, as in pgth.sp
xdm    ibm    ibm   0  0  sky130_fd_pr__nfet_01v8  w=1.062  l=8  ad=0.308  as=0.308  pd=2.70  ps=2.70

*--- forward voltage, set from storage ------------------------------------------
* The source sits on storage, so its current circulates through side P alone
* and storage droop does not shift in - vst. Side N stays low through its
* lower NMOS, whose gate is inp.
vfwd   fwd    vst   0.4
rfwd   fwd    fwdr  1
vamp   fwdr   inp   0
rinn   inn    0     1meg

.dc vfwd 0.4 0.8 0.2

.control
save v(inp) v(vst) v(xdut.gp) i(vamp)
run

*--- square law through 0.6 and 0.8 V -------------------------------------------
* At 0.4 V the PMOS is in weak inversion (a few uA), where no square law
* holds, and a least-squares fit over all three points overstates the current
* at 0.6 V threefold. The fit therefore passes through the two upper points,
* and the 0.4 V current is printed for the record.
let vd    = v(inp) - v(vst)
let id    = i(vamp)
let rt    = sqrt(id)
let slope = (rt[2] - rt[1]) / (vd[2] - vd[1])
let vt_d  = vd[1] - rt[1] / slope
let k_d   = slope * slope
let i_04  = id[0]
let i_06  = id[1]
let i_08  = id[2]

* A P switch driven on, not a MOS diode, voids the fit.
let gate = vecmin(v(xdut.gp) - v(vst))
if gate lt -0.1
  let vt_d = -1
  let k_d  = -1
end
print vt_d k_d i_04 i_06 i_08
.endc

.end

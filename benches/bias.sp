rr_bias output current into a consumer diode
*=============================================================================
* bias.sp   rr_bias ibp current and block current at the corner supply
*=============================================================================

.param vdd=1.8

*--- storage -----------------------------------------------------------------
vsup  sup   0     pwl(0 0 1u {vdd})
rsup  sup   vst   10
cst   vst   0     10n
vamt  vst   vstb  0

*--- block, run high ---------------------------------------------------------
xdut  vstb  0  vst  ibp  ibn  ibm  ok  rr_bias

*--- consumer diodes ---------------------------------------------------------
vamp  ibp   dp    0
xdp   dp    dp    0  0  sky130_fd_pr__nfet_01v8  w=1.062  l=8  ad=0.308  as=0.308  pd=2.70  ps=2.70
xdn   ibn   ibn   0  0  sky130_fd_pr__nfet_01v8  w=1.062  l=8  ad=0.308  as=0.308  pd=2.70  ps=2.70
xdm   ibm   ibm   0  0  sky130_fd_pr__nfet_01v8  w=1.062  l=8  ad=0.308  as=0.308  pd=2.70  ps=2.70
cgp   dp    0     50f
cgn   ibn   0     50f
cgm   ibm   0     50f

.option method=gear
.tran 10n 30u

.control
set num_threads=1
save i(vamp) i(vamt)
run

* A core that never started leaves ok low and the outputs off, so ibp reads
* near zero and fails its row.
meas tran ibp_a  avg i(vamp) from=25u to=30u
meas tran itot_a avg i(vamt) from=25u to=30u
let ibp_na  = abs(ibp_a) * 1e9
let itot_ua = abs(itot_a) * 1e6
print ibp_na itot_ua
.endc

.end

*=============================================================================
* rr_cmp.spice   common-gate active-diode comparator and gate driver
*=============================================================================

.subckt rr_cmp in vst gnd ib run act g

*--- bias mirror -------------------------------------------------------------
* gm/ID 18, L 8 um, ID 100 nA: long unit devices for mirror matching
xmb0   ib   ib    gnd  gnd  sky130_fd_pr__nfet_01v8  w=1.06  l=8    ad=0.31  as=0.31  pd=2.70  ps=2.70
xmb1a  ref  ib    gnd  gnd  sky130_fd_pr__nfet_01v8  w=1.06  l=8    ad=0.31  as=0.31  pd=2.70  ps=2.70
xmb1b  ref  ib    gnd  gnd  sky130_fd_pr__nfet_01v8  w=1.06  l=8    ad=0.31  as=0.31  pd=2.70  ps=2.70
xmb1c  ref  ib    gnd  gnd  sky130_fd_pr__nfet_01v8  w=1.06  l=8    ad=0.31  as=0.31  pd=2.70  ps=2.70
xmb1d  ref  ib    gnd  gnd  sky130_fd_pr__nfet_01v8  w=1.06  l=8    ad=0.31  as=0.31  pd=2.70  ps=2.70
xmb2a  out  ib    gnd  gnd  sky130_fd_pr__nfet_01v8  w=1.06  l=8    ad=0.31  as=0.31  pd=2.70  ps=2.70
xmb2b  out  ib    gnd  gnd  sky130_fd_pr__nfet_01v8  w=1.06  l=8    ad=0.31  as=0.31  pd=2.70  ps=2.70
xmb2c  out  ib    gnd  gnd  sky130_fd_pr__nfet_01v8  w=1.06  l=8    ad=0.31  as=0.31  pd=2.70  ps=2.70
xmb2d  out  ib    gnd  gnd  sky130_fd_pr__nfet_01v8  w=1.06  l=8    ad=0.31  as=0.31  pd=2.70  ps=2.70
xmb2e  out  ib    gnd  gnd  sky130_fd_pr__nfet_01v8  w=1.06  l=8    ad=0.31  as=0.31  pd=2.70  ps=2.70
xmb2f  out  ib    gnd  gnd  sky130_fd_pr__nfet_01v8  w=1.06  l=8    ad=0.31  as=0.31  pd=2.70  ps=2.70
xmb2g  out  ib    gnd  gnd  sky130_fd_pr__nfet_01v8  w=1.06  l=8    ad=0.31  as=0.31  pd=2.70  ps=2.70
xmb2h  out  ib    gnd  gnd  sky130_fd_pr__nfet_01v8  w=1.06  l=8    ad=0.31  as=0.31  pd=2.70  ps=2.70

*--- common-gate pair --------------------------------------------------------
* Ten input units against eight sink units put the static threshold at -10 mV
* (ss_cold) to -20 mV (ff_hot), so the switch opens only on reversed current
* over mismatch. The input branch draws from in, and only while in is near vst.
* gm/ID 16.1, L 0.25 um, ID 100 nA: low Vsg for headroom at 1.0 V storage
xm1a   ref  ref   vst  vst  sky130_fd_pr__pfet_01v8  w=4.5   l=0.25 ad=1.30  as=1.30  pd=9.58  ps=9.58
xm1b   ref  ref   vst  vst  sky130_fd_pr__pfet_01v8  w=4.5   l=0.25 ad=1.30  as=1.30  pd=9.58  ps=9.58
xm1c   ref  ref   vst  vst  sky130_fd_pr__pfet_01v8  w=4.5   l=0.25 ad=1.30  as=1.30  pd=9.58  ps=9.58
xm1d   ref  ref   vst  vst  sky130_fd_pr__pfet_01v8  w=4.5   l=0.25 ad=1.30  as=1.30  pd=9.58  ps=9.58
* gm/ID 16.2, L 0.25 um, ID 80 nA: same unit as the reference at 0.8 of its current
xm2a   out  ref   in   vst  sky130_fd_pr__pfet_01v8  w=4.5   l=0.25 ad=1.30  as=1.30  pd=9.58  ps=9.58
xm2b   out  ref   in   vst  sky130_fd_pr__pfet_01v8  w=4.5   l=0.25 ad=1.30  as=1.30  pd=9.58  ps=9.58
xm2c   out  ref   in   vst  sky130_fd_pr__pfet_01v8  w=4.5   l=0.25 ad=1.30  as=1.30  pd=9.58  ps=9.58
xm2d   out  ref   in   vst  sky130_fd_pr__pfet_01v8  w=4.5   l=0.25 ad=1.30  as=1.30  pd=9.58  ps=9.58
xm2e   out  ref   in   vst  sky130_fd_pr__pfet_01v8  w=4.5   l=0.25 ad=1.30  as=1.30  pd=9.58  ps=9.58
xm2f   out  ref   in   vst  sky130_fd_pr__pfet_01v8  w=4.5   l=0.25 ad=1.30  as=1.30  pd=9.58  ps=9.58
xm2g   out  ref   in   vst  sky130_fd_pr__pfet_01v8  w=4.5   l=0.25 ad=1.30  as=1.30  pd=9.58  ps=9.58
xm2h   out  ref   in   vst  sky130_fd_pr__pfet_01v8  w=4.5   l=0.25 ad=1.30  as=1.30  pd=9.58  ps=9.58
xm2i   out  ref   in   vst  sky130_fd_pr__pfet_01v8  w=4.5   l=0.25 ad=1.30  as=1.30  pd=9.58  ps=9.58
xm2j   out  ref   in   vst  sky130_fd_pr__pfet_01v8  w=4.5   l=0.25 ad=1.30  as=1.30  pd=9.58  ps=9.58

*--- buffer ------------------------------------------------------------------
* switch: inverter, long weak NMOS raises its threshold and limits crossover
xi1p   on1  out   vst  vst  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xi1n   on1  out   gnd  gnd  sky130_fd_pr__nfet_01v8  w=0.42  l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
* switch: inverter into the 20 fF NAND input
xi2p   on2  on1   vst  vst  sky130_fd_pr__pfet_01v8  w=2     l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xi2n   on2  on1   gnd  gnd  sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

*--- gate driver, act low ties g to vst --------------------------------------
* switch: NAND of on2 and act, 3.4 ns edges into the 0.5 pF switch gate
xdpa   g    on2   vst  vst  sky130_fd_pr__pfet_01v8  w=6     l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
xdpb   g    act   vst  vst  sky130_fd_pr__pfet_01v8  w=6     l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
xdna   g    on2   dn   gnd  sky130_fd_pr__nfet_01v8  w=6     l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
xdnb   dn   act   gnd  gnd  sky130_fd_pr__nfet_01v8  w=6     l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58

*--- power-down --------------------------------------------------------------
* switch: run inverter
xrip   runb run   vst  vst  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xrin   runb run   gnd  gnd  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
* The ties cut the mirror and hold out and ref with run low. out goes to vst,
* not gnd, because the source keeps driving in while run is low and the input
* units would otherwise carry that current to ground.
* switch: ties at L 0.5 um, so their leakage stays small against the branches
xtib   ib   runb  gnd  gnd  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42
xtout  out  run   vst  vst  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42
* ref stays at vst until act, not only until run, so that the input units see
* no more than in - vst while out is held low.
* switch: L 0.15 um, holds ref against four sinks at 1.0 V and ss_cold
xtref  ref  act   vst  vst  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

*--- hold off until act ------------------------------------------------------
* Between run and act, out is held low whatever the mirrors do, so that when
* act rises no comparator still reports on from power-down, where out sat at
* vst.
* switch: NOR of runb and act, minimum size
xhp1   hp   runb  vst  vst  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xhp2   hold act   hp   vst  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xhn1   hold runb  gnd  gnd  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xhn2   hold act   gnd  gnd  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
* With in 0.7 V above vst through the MOS diode, the hold keeps out below
* 70 mV at every corner against the ten input units (0.44 mA at ff_hot).
* switch: W 4 um, still holds out at 0.31 V with in 0.8 V up at 1.0 V, ss_cold
xthold out  hold  gnd  gnd  sky130_fd_pr__nfet_01v8  w=4     l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

.ends rr_cmp

*=============================================================================
* rr_enin.spice   enable input with pull-up and Schmitt trigger
*=============================================================================

.subckt rr_enin vst gnd ib en ens

*--- pull-up mirror ----------------------------------------------------------
* ib sinks about 8 nA from rr_por's always-on reference. A wide diode keeps its
* |VGS| low, so the output stays saturated with en near 0.5 V at 1.0 V storage.
* gm/ID 21.4, L 0.5 um, ID 8 nA
xmpd  ib    ib    vst   vst   sky130_fd_pr__pfet_01v8  w=5.63  l=0.5   ad=1.63  as=1.63  pd=11.8  ps=11.8
* gm/ID 21.4, L 0.5 um, ID 8 nA: twelve units of MPD for about 100 nA
xmpua en    ib    vst   vst   sky130_fd_pr__pfet_01v8  w=5.63  l=0.5   ad=1.63  as=1.63  pd=11.8  ps=11.8
xmpub en    ib    vst   vst   sky130_fd_pr__pfet_01v8  w=5.63  l=0.5   ad=1.63  as=1.63  pd=11.8  ps=11.8
xmpuc en    ib    vst   vst   sky130_fd_pr__pfet_01v8  w=5.63  l=0.5   ad=1.63  as=1.63  pd=11.8  ps=11.8
xmpud en    ib    vst   vst   sky130_fd_pr__pfet_01v8  w=5.63  l=0.5   ad=1.63  as=1.63  pd=11.8  ps=11.8
xmpue en    ib    vst   vst   sky130_fd_pr__pfet_01v8  w=5.63  l=0.5   ad=1.63  as=1.63  pd=11.8  ps=11.8
xmpuf en    ib    vst   vst   sky130_fd_pr__pfet_01v8  w=5.63  l=0.5   ad=1.63  as=1.63  pd=11.8  ps=11.8
xmpug en    ib    vst   vst   sky130_fd_pr__pfet_01v8  w=5.63  l=0.5   ad=1.63  as=1.63  pd=11.8  ps=11.8
xmpuh en    ib    vst   vst   sky130_fd_pr__pfet_01v8  w=5.63  l=0.5   ad=1.63  as=1.63  pd=11.8  ps=11.8
xmpui en    ib    vst   vst   sky130_fd_pr__pfet_01v8  w=5.63  l=0.5   ad=1.63  as=1.63  pd=11.8  ps=11.8
xmpuj en    ib    vst   vst   sky130_fd_pr__pfet_01v8  w=5.63  l=0.5   ad=1.63  as=1.63  pd=11.8  ps=11.8
xmpuk en    ib    vst   vst   sky130_fd_pr__pfet_01v8  w=5.63  l=0.5   ad=1.63  as=1.63  pd=11.8  ps=11.8
xmpul en    ib    vst   vst   sky130_fd_pr__pfet_01v8  w=5.63  l=0.5   ad=1.63  as=1.63  pd=11.8  ps=11.8

*--- Schmitt input ----------------------------------------------------------
* switch: the NMOS stack is the stronger, so the rising threshold sits below half storage
xp1   np    en    vst   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xp2   out   en    np    vst   sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xn2   out   en    nn    gnd   sky130_fd_pr__nfet_01v8  w=1     l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xn1   nn    en    gnd   gnd   sky130_fd_pr__nfet_01v8  w=1     l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58

*--- hysteresis feedback ------------------------------------------------------
* switch: feedback ratio sets the hysteresis
xp3   np    out   gnd   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xn3   nn    out   vst   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.122  as=0.122  pd=1.42  ps=1.42

*--- output inverter ------------------------------------------------------------
* switch: drives one logic input and the wire
xpo   ens   out   vst   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.122  as=0.122  pd=1.42  ps=1.42
xno   ens   out   gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=0.18  ad=0.122  as=0.122  pd=1.42  ps=1.42

*--- wire load, removed once drawn ---------------------------------------------
cwib  ib    gnd   5f
cwout out   gnd   2f
cwen  en    gnd   5f

.ends rr_enin

*=============================================================================
* rr_enin.spice   enable input with pull-up and Schmitt trigger
*=============================================================================

.subckt rr_enin vst gnd ib en ens

*--- pull-up mirror ----------------------------------------------------------
* ib sinks about 8 nA from rr_por's always-on reference. L is 1 um rather than
* 0.5 um because drain-induced gain at 1.95 V otherwise lifts ff_hot over 200 nA.
* gm/ID 20, L 1 um, ID 8 nA
xmpd  ib    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
* gm/ID 20, L 1 um, ID 8 nA: eighteen units of MPD for 65 nA at ss_cold and 1.0 V
xmpua en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpub en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpuc en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpud en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpue en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpuf en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpug en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpuh en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpui en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpuj en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpuk en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpul en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpum en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpun en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpuo en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpup en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpuq en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpur en    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9

*--- Schmitt input ----------------------------------------------------------
* switch: at 1.0 V storage and ss_cold both stacks are subthreshold, so the
* NMOS pair is lvt to bring the rising threshold down to half storage
xp1   np    en    vst   vst   sky130_fd_pr__pfet_01v8      w=1     l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xp2   out   en    np    vst   sky130_fd_pr__pfet_01v8      w=1     l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58
xn2   out   en    nn    gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1     ad=0.122 as=0.122 pd=1.42  ps=1.42
xn1   nn    en    gnd   gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1     ad=0.122 as=0.122 pd=1.42  ps=1.42

*--- hysteresis feedback ------------------------------------------------------
* switch: both are the weakest drawn, because the feedback device sees full
* storage on its gate and still sets a hysteresis of about a third of storage
xp3   np    out   gnd   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=8     ad=0.122 as=0.122 pd=1.42  ps=1.42
xn3   nn    out   vst   gnd   sky130_fd_pr__nfet_01v8      w=0.42  l=8     ad=0.122 as=0.122 pd=1.42  ps=1.42

*--- output inverter ------------------------------------------------------------
* switch: drives one logic input and the wire
xpo   ens   out   vst   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=0.18  ad=0.122 as=0.122 pd=1.42  ps=1.42
xno   ens   out   gnd   gnd   sky130_fd_pr__nfet_01v8      w=0.42  l=0.18  ad=0.122 as=0.122 pd=1.42  ps=1.42

*--- wire load, removed once drawn ---------------------------------------------
cwib  ib    gnd   5f
cwout out   gnd   2f
cwen  en    gnd   5f

.ends rr_enin

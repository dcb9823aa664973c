*=============================================================================
* rr_enin.spice   enable input with pull-up and Schmitt trigger
*=============================================================================

.subckt rr_enin vst gnd ib en ens

*--- pull-up mirror ----------------------------------------------------------
* ib sinks about 24 nA from rr_por's always-on reference. L is 1 um rather than
* 0.5 um because drain-induced gain at 1.95 V otherwise lifts ff_hot over 200 nA.
* Four diode units rather than one: the diode's offset is shared by every copy,
* and the larger ib current recharges the mirror gates sooner at start-up.
* gm/ID 20.7, L 1 um, ID 6 nA
xmpda ib    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpdb ib    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpdc ib    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmpdd ib    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
* gm/ID 20.7, L 1 um, ID 6 nA: eighteen units of MPD, 4.5 times ib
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

*--- input threshold ---------------------------------------------------------
* Each stage trips where an NMOS sinks a mirrored unit current, so the
* thresholds follow the reference's VGS and not storage. A CMOS inverter on
* det would trip near half storage, and det, charged by nA, then lags a
* falling en by up to 0.2 V. With en low neither stage draws current.
* threshold: lvt, L 4 um as MN1, static falling threshold 0.46 V at ss_cold, 0.36 V at ff_hot and 1.0 V
xmin  det   en    gnd   gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4     ad=0.122 as=0.122 pd=1.42  ps=1.42
* gm/ID 20.7, L 1 um, ID 6 nA: two units of MPD set the falling threshold
xmla  det   ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmlb  det   ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9

*--- hysteresis --------------------------------------------------------------
* Four more units join the load while ens is low, so the input device must sink
* three times the falling current before ens rises, about 55 mV of hysteresis.
* gm/ID 20.7, L 1 um, ID 6 nA: units of MPD
xmha  nh    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmhb  nh    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmhc  nh    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmhd  nh    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
* switch: passes nA only
xmhs  det   ens   nh    vst   sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.122 as=0.122 pd=1.42  ps=1.42

*--- output stage --------------------------------------------------------------
* threshold: trips with det near 0.4 V at ss_cold and 0.3 V at ff_hot
xmon  ens   det   gnd   gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5   ad=0.122 as=0.122 pd=1.42  ps=1.42
* gm/ID 20.7, L 1 um, ID 6 nA: two units of MPD lift ens in 0.4 us at ss_cold and 1.0 V
xmoa  no    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
xmob  no    ib    vst   vst   sky130_fd_pr__pfet_01v8      w=5.65  l=1     ad=1.64  as=1.64  pd=11.9  ps=11.9
* switch: cuts the pull-up while det is high
xmos  ens   det   no    vst   sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.122 as=0.122 pd=1.42  ps=1.42

*--- wire load, removed once drawn ---------------------------------------------
cwib  ib    gnd   5f
cwdet det   gnd   2f
cwens ens   gnd   2f
cwen  en    gnd   5f

.ends rr_enin

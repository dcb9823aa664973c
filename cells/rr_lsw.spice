*=============================================================================
* rr_lsw.spice   PMOS load switch to the MCU rail
*=============================================================================

.subckt rr_lsw vst gnd on vout

*--- driver ------------------------------------------------------------------
* switch: gate driver, about 2 ns into the 0.3 pF switch gate
xmdp  gate  on    vst   vst   sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdn  gate  on    gnd   gnd   sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

*--- switch ------------------------------------------------------------------
* switch: 8 x 16 um at L 0.18 um, 5.0 kohm*um / 128 um = 39 ohm at ss and 1.6 V
xmsa  vout  gate  vst   vst   sky130_fd_pr__pfet_01v8  w=16    l=0.18  ad=4.64   as=4.64   pd=32.58  ps=32.58
xmsb  vout  gate  vst   vst   sky130_fd_pr__pfet_01v8  w=16    l=0.18  ad=4.64   as=4.64   pd=32.58  ps=32.58
xmsc  vout  gate  vst   vst   sky130_fd_pr__pfet_01v8  w=16    l=0.18  ad=4.64   as=4.64   pd=32.58  ps=32.58
xmsd  vout  gate  vst   vst   sky130_fd_pr__pfet_01v8  w=16    l=0.18  ad=4.64   as=4.64   pd=32.58  ps=32.58
xmse  vout  gate  vst   vst   sky130_fd_pr__pfet_01v8  w=16    l=0.18  ad=4.64   as=4.64   pd=32.58  ps=32.58
xmsf  vout  gate  vst   vst   sky130_fd_pr__pfet_01v8  w=16    l=0.18  ad=4.64   as=4.64   pd=32.58  ps=32.58
xmsg  vout  gate  vst   vst   sky130_fd_pr__pfet_01v8  w=16    l=0.18  ad=4.64   as=4.64   pd=32.58  ps=32.58
xmsh  vout  gate  vst   vst   sky130_fd_pr__pfet_01v8  w=16    l=0.18  ad=4.64   as=4.64   pd=32.58  ps=32.58

*--- wire load, removed once drawn ---------------------------------------------
cwg   gate  gnd   10f
cwo   vout  gnd   20f

.ends

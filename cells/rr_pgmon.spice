*=============================================================================
* rr_pgmon.spice   power-good monitor with hysteretic threshold
*=============================================================================

.subckt rr_pgmon vst gnd mon ib pgr

*--- mon inverter ------------------------------------------------------------
* switch: logic inverter, minimum size
xmip  monb  mon   vst   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmin  monb  mon   gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*--- divider -----------------------------------------------------------------
* switch: cuts the divider at mon low, 10 kohm against 7.8 Mohm
xmdp  vtop  monb  vst   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* The upper segments are shorted while pgr is high, which raises the tap and
* sets the falling threshold below the rising one.
xra01 vtop  a1    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xra02 a1    a2    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xra03 a2    a3    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xra04 a3    a4    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xra05 a4    vhy   gnd   sky130_fd_pr__res_high_po  w=0.35  l=100
xrb01 vhy   b1    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb02 b1    b2    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb03 b2    b3    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb04 b3    b4    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb05 b4    b5    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb06 b5    b6    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb07 b6    b7    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb08 b7    b8    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb09 b8    b9    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb10 b9    b10   gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb11 b10   b11   gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb12 b11   b12   gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb13 b12   b13   gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb14 b13   b14   gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb15 b14   b15   gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb16 b15   b16   gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb17 b16   b17   gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrb18 b17   tap   gnd   sky130_fd_pr__res_high_po  w=0.35  l=100
xrc01 tap   c1    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrc02 c1    c2    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrc03 c2    c3    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrc04 c3    c4    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrc05 c4    c5    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrc06 c5    c6    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrc07 c6    c7    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrc08 c7    c8    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrc09 c8    c9    gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrc10 c9    c10   gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrc11 c10   c11   gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrc12 c11   c12   gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrc13 c12   c13   gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrc14 c13   c14   gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrc15 c14   c15   gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrc16 c15   c16   gnd   sky130_fd_pr__res_high_po  w=0.35  l=200
xrc17 c16   gnd   gnd   sky130_fd_pr__res_high_po  w=0.35  l=200

* switch: hysteresis, on while pgr is high
xmhp  vhy   dn    vtop  vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*--- bias --------------------------------------------------------------------
* gm/ID 18, L 8 um, ID 100 nA: diode for the ib input
xmb   ib    ib    gnd   gnd   sky130_fd_pr__nfet_01v8  w=1.062 l=8     ad=0.308  as=0.308  pd=2.70  ps=2.70
* gm/ID 18, L 8 um, ID 100 nA: tail, so nothing conducts while unbiased
xmt   vt    ib    gnd   gnd   sky130_fd_pr__nfet_01v8  w=1.062 l=8     ad=0.308  as=0.308  pd=2.70  ps=2.70
* gm/ID 18, L 8 um, ID 50 nA: reference the threshold device is compared with
xmr   d     ib    gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.531 l=8     ad=0.154  as=0.154  pd=1.64  ps=1.64

*--- threshold device --------------------------------------------------------
* gm/ID 22, L 8 um, ID 50 nA: VGS near 0.55 V follows the NMOS process corner
xmth  dp    tap   vt    gnd   sky130_fd_pr__nfet_01v8  w=2.244 l=8     ad=0.651  as=0.651  pd=5.07  ps=5.07

* gm/ID 18, L 0.5 um, ID 50 nA: mirror of the threshold current onto d
xmpa  dp    dp    vst   vst   sky130_fd_pr__pfet_01v8  w=6.665 l=0.5   ad=1.933  as=1.933  pd=13.91 ps=13.91
xmpb  d     dp    vst   vst   sky130_fd_pr__pfet_01v8  w=6.665 l=0.5   ad=1.933  as=1.933  pd=13.91 ps=13.91

* While ib is zero nothing drives d, so a capacitor keeps the storage ramp
* from coupling it up and a minimum-length device leaks it back to ground.
* capacitance: 25 fF against about 4 fF of coupling to storage
xcd   d     gnd   sky130_fd_pr__cap_mim_m3_1  w=3.5  l=3.5
* leakage: outleaks the PMOS mirror while ib is zero
xmdl  d     gnd   gnd   gnd   sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
* switch: holds d low at mon low
xmdc  d     monb  gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*--- output ------------------------------------------------------------------
* switch: logic inverters, minimum size
xmop  dn    d     vst   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmon  dn    d     gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmqp  pgr   dn    vst   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmqn  pgr   dn    gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

.ends

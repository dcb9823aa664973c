*=============================================================================
* rr_por.spice   always-on power-on reset and nA reference
*=============================================================================

.subckt rr_por vst gnd por_n ipu

*--- reference core ----------------------------------------------------------
* gm/ID 24, L 0.5 um, ID 5 nA: wide for a low |VGS|, so the core runs below 0.8 V
xmp1  vgp   vgp   vst   vst   sky130_fd_pr__pfet_01v8      w=9.75  l=0.5  ad=2.83  as=2.83  pd=20.08  ps=20.08
xmp2  vgn   vgp   vst   vst   sky130_fd_pr__pfet_01v8      w=9.75  l=0.5  ad=2.83  as=2.83  pd=20.08  ps=20.08

* gm/ID 25.7, L 4 um, ID 5 nA
xmn1  vgn   vgn   gnd   gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42   ps=1.42
* gm/ID 28.8, L 4 um, ID 0.625 nA: eight units of MN1
xmn8a vgp   vgn   vr    gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmn8b vgp   vgn   vr    gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmn8c vgp   vgn   vr    gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmn8d vgp   vgn   vr    gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmn8e vgp   vgn   vr    gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmn8f vgp   vgn   vr    gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmn8g vgp   vgn   vr    gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmn8h vgp   vgn   vr    gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42   ps=1.42

*--- core resistor -----------------------------------------------------------
* R = n*UT*ln(8)/ID, about 19 Mohm (about 360 ohm per square), 4 to 5 nA
xr1   vr    vr1   gnd   sky130_fd_pr__res_high_po  w=0.35  l=2600
xr2   vr1   vr2   gnd   sky130_fd_pr__res_high_po  w=0.35  l=2600
xr3   vr2   vr3   gnd   sky130_fd_pr__res_high_po  w=0.35  l=2600
xr4   vr3   vr4   gnd   sky130_fd_pr__res_high_po  w=0.35  l=2600
xr5   vr4   vr5   gnd   sky130_fd_pr__res_high_po  w=0.35  l=2600
xr6   vr5   vr6   gnd   sky130_fd_pr__res_high_po  w=0.35  l=2600
xr7   vr6   gnd   gnd   sky130_fd_pr__res_high_po  w=0.35  l=2600

*--- start-up ----------------------------------------------------------------
* xmnk is a ninth unit on the core resistor, so an over-driven vgn cannot hold
* okd low: the resistor limits its current while MP1's copy grows with MN1's.
* gm/ID 24, L 0.5 um, ID 5 nA: copy of MP1
xmpk  okd   vgp   vst   vst   sky130_fd_pr__pfet_01v8      w=9.75  l=0.5  ad=2.83  as=2.83  pd=20.08  ps=20.08
* gm/ID 28.8, L 4 um, ID 0.625 nA: unit of MN8
xmnk  okd   vgn   vr    gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42   ps=1.42
* injector current: feeds MN1 until okd rises
xmsi  vgn   okd   vst   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=2      ad=0.12  as=0.12  pd=1.42   ps=1.42
* holds okd low through a storage ramp
xcok  okd   gnd   sky130_fd_pr__cap_mim_m3_1  w=4  l=4

*--- threshold ---------------------------------------------------------------
* threshold: ten L 8 um devices at |VGS| = storage against one MN1 copy set
* the rising threshold near 1.04 V
xmpd1  dp1   gnd   vst   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=8    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmpd2  dp2   gnd   dp1   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=8    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmpd3  dp3   gnd   dp2   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=8    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmpd4  dp4   gnd   dp3   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=8    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmpd5  dp5   gnd   dp4   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=8    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmpd6  dp6   gnd   dp5   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=8    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmpd7  dp7   gnd   dp6   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=8    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmpd8  dp8   gnd   dp7   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=8    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmpd9  dp9   gnd   dp8   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=8    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmpd10  det   gnd   dp9   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=8    ad=0.12  as=0.12  pd=1.42   ps=1.42
* threshold: on while por_n is high, sets the falling threshold near 0.72 V
xmph  det   nd    vst   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=2  ad=0.12  as=0.12  pd=1.42   ps=1.42
* gm/ID 25.7, L 4 um, ID 5 nA: copy of MN1
xmnd  det   vgn   gnd   gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42   ps=1.42
* holds det low through a storage ramp
xcdet det   gnd   sky130_fd_pr__cap_mim_m3_1  w=4  l=4

*--- output ------------------------------------------------------------------
* switch: det and okd move slowly, so the gate is long to limit crowbar current
xmap  nd    det   vst   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=1    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmbp  nd    okd   vst   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=1    ad=0.12  as=0.12  pd=1.42   ps=1.42
xman  nd    det   ns    gnd   sky130_fd_pr__nfet_01v8      w=0.42  l=1    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmbn  ns    okd   gnd   gnd   sky130_fd_pr__nfet_01v8      w=0.42  l=1    ad=0.12  as=0.12  pd=1.42   ps=1.42
* switch: drives two logic inputs and the wire. The pull-down is lvt so that it
* still holds por_n low at 0.5 V storage and ss_cold, where every PMOS is off.
xmop  por_n nd    vst   vst   sky130_fd_pr__pfet_01v8      w=0.42  l=0.18 ad=0.12  as=0.12  pd=1.42   ps=1.42
xmon  por_n nd    gnd   gnd   sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
* Below about 0.4 V storage nothing drives por_n, and the load's gates couple it
* to half of storage on a fast ramp. About 100 fF to ground holds it under 2%.
xcpor por_n gnd   sky130_fd_pr__cap_mim_m3_1  w=7  l=7

*--- rr_enin bias ------------------------------------------------------------
* gm/ID 25.7, L 4 um, ID 5 nA: two copies of MN1 sink 10 nA from rr_enin
xmi1  ipu   vgn   gnd   gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42   ps=1.42
xmi2  ipu   vgn   gnd   gnd   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42   ps=1.42

*--- wire load, removed once drawn -------------------------------------------
cwgp  vgp   gnd   5f
cwgn  vgn   gnd   5f
cwdet det   gnd   2f

.ends rr_por

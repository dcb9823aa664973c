*=============================================================================
* rr_bias.spice   beta-multiplier bias with start-up and ok
*=============================================================================

.subckt rr_bias vst gnd run ibp ibn ibm ok

*--- run inverter ------------------------------------------------------------
* switch: logic inverter, minimum size
xmrp  runb  run   vst   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmrn  runb  run   gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*--- core, PMOS side ---------------------------------------------------------
* gm/ID 18, L 0.5 um, ID 100 nA: |VGS| below 0.9 V at ss_cold leaves MN1 its drain headroom at 1.0 V
xmp1  vgp   vgp   vst   vst   sky130_fd_pr__pfet_01v8  w=13.33 l=0.5   ad=3.866  as=3.866  pd=27.24  ps=27.24

* gm/ID 22.5, L 0.5 um, ID 12.5 nA: eight units of MP1, body at own source
xmp2a vgn   vgp   vr    vr    sky130_fd_pr__pfet_01v8  w=13.33 l=0.5   ad=3.866  as=3.866  pd=27.24  ps=27.24
xmp2b vgn   vgp   vr    vr    sky130_fd_pr__pfet_01v8  w=13.33 l=0.5   ad=3.866  as=3.866  pd=27.24  ps=27.24
xmp2c vgn   vgp   vr    vr    sky130_fd_pr__pfet_01v8  w=13.33 l=0.5   ad=3.866  as=3.866  pd=27.24  ps=27.24
xmp2d vgn   vgp   vr    vr    sky130_fd_pr__pfet_01v8  w=13.33 l=0.5   ad=3.866  as=3.866  pd=27.24  ps=27.24
xmp2e vgn   vgp   vr    vr    sky130_fd_pr__pfet_01v8  w=13.33 l=0.5   ad=3.866  as=3.866  pd=27.24  ps=27.24
xmp2f vgn   vgp   vr    vr    sky130_fd_pr__pfet_01v8  w=13.33 l=0.5   ad=3.866  as=3.866  pd=27.24  ps=27.24
xmp2g vgn   vgp   vr    vr    sky130_fd_pr__pfet_01v8  w=13.33 l=0.5   ad=3.866  as=3.866  pd=27.24  ps=27.24
xmp2h vgn   vgp   vr    vr    sky130_fd_pr__pfet_01v8  w=13.33 l=0.5   ad=3.866  as=3.866  pd=27.24  ps=27.24

*--- core resistor -----------------------------------------------------------
* 1.05 Mohm sets 100 nA, more than n*UT*ln(8)/ID because MP1 is in moderate inversion
xr1a  vst   vr1   gnd   sky130_fd_pr__res_high_po  w=0.35  l=150
xr1b  vr1   vr2   gnd   sky130_fd_pr__res_high_po  w=0.35  l=150
xr1c  vr2   vr3   gnd   sky130_fd_pr__res_high_po  w=0.35  l=150
xr1d  vr3   vr4   gnd   sky130_fd_pr__res_high_po  w=0.35  l=150
xr1e  vr4   vr5   gnd   sky130_fd_pr__res_high_po  w=0.35  l=150
xr1f  vr5   vr6   gnd   sky130_fd_pr__res_high_po  w=0.35  l=150
xr1g  vr6   vr    gnd   sky130_fd_pr__res_high_po  w=0.35  l=150

*--- core, NMOS side ---------------------------------------------------------
* gm/ID 18, L 8 um, ID 100 nA
xmn2  vgn   vgn   gnd   gnd   sky130_fd_pr__nfet_01v8  w=1.062 l=8     ad=0.308  as=0.308  pd=2.70   ps=2.70
* gm/ID 18, L 8 um, ID 100 nA
xmn1  vgp   vgn   gnd   gnd   sky130_fd_pr__nfet_01v8  w=1.062 l=8     ad=0.308  as=0.308  pd=2.70   ps=2.70

*--- outputs -----------------------------------------------------------------
* gm/ID 18, L 0.5 um, ID 100 nA: copies of MP1
xmpop opp   vgp   vst   vst   sky130_fd_pr__pfet_01v8  w=13.33 l=0.5   ad=3.866  as=3.866  pd=27.24  ps=27.24
xmpon opn   vgp   vst   vst   sky130_fd_pr__pfet_01v8  w=13.33 l=0.5   ad=3.866  as=3.866  pd=27.24  ps=27.24
xmpom opm   vgp   vst   vst   sky130_fd_pr__pfet_01v8  w=13.33 l=0.5   ad=3.866  as=3.866  pd=27.24  ps=27.24

* The outputs stay off until ok, because a consumer comparing against a few
* nA of bias would act on a threshold that has collapsed.
* switch: on at ok high, about 1 mV at 100 nA
xmsp  ibp   okn   opp   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmsn  ibn   okn   opn   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmsm  ibm   okn   opm   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*--- current detector --------------------------------------------------------
* MP2 gives more than 1/0.7 times MP1 below about 56% of the final current,
* so okd is low until the core is close to settled. The trip sits below 70%
* because the 43% margin at the final current must cover the mismatch of the
* copies, about 9% sigma.
* gm/ID 18, L 0.5 um, ID 100 nA: two copies of MP1, doubled for matching
xmpda okd   vgp   vst   vst   sky130_fd_pr__pfet_01v8  w=13.33 l=0.5   ad=3.866  as=3.866  pd=27.24  ps=27.24
xmpdb okd   vgp   vst   vst   sky130_fd_pr__pfet_01v8  w=13.33 l=0.5   ad=3.866  as=3.866  pd=27.24  ps=27.24
* gm/ID 18, L 8 um, ID 70 nA: two at 0.7 of MN2
xmnda okd   vgn   gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.743 l=8     ad=0.215  as=0.215  pd=2.07   ps=2.07
xmndb okd   vgn   gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.743 l=8     ad=0.215  as=0.215  pd=2.07   ps=2.07
* capacitance: 32 fF holds okd low through a storage ramp while the core is off
xcok  okd   gnd   sky130_fd_pr__cap_mim_m3_1  w=4  l=4

*--- start-up ----------------------------------------------------------------
* Two kicks run while okd is low: the injector feeds the NMOS diode and the
* pull-down drags vgp towards ground, because at 0.9 V and ss_cold the
* injector alone slews the 0.5 pF of vgp too slowly. Held on together, the
* kicks still leave okd at 0.97 of vst at every corner from 0.9 to 1.95 V, so
* they cannot lock the core.
* injector current: L 1 um, two units; a shorter unit locked the core
xmsia vgn   okb   vsi   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
xmsib vgn   okb   vsi   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.122  as=0.122  pd=1.42  ps=1.42
* switch: on at run high
xmss  vsi   runb  vst   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
* switch: clears okd at run low, so a run step always fires the kicks
xmsc  okd   runb  gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
* switch: vgp pull-down, on while okn is high; L 0.18 um against leakage
xmka  vgp   okn   vka   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=0.18  ad=0.122  as=0.122  pd=1.42  ps=1.42
* The pull-down gives 0.5 uA at 0.9 V and ss_cold, and slews vgp within 1 us.
* gm/ID 4.8, L 8 um, ID 740 nA: pull-down current at 0.9 V, gated by run
xmkl  vka   run   gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=8     ad=0.122  as=0.122  pd=1.42  ps=1.42
* The injector's gate is okd restored to logic levels, so that a storage ramp
* that lifts okd halfway cannot weaken the kick.
* switch: inverter of okn, minimum size
xmip  okb   okn   vst   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmin  okb   okn   gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*--- power-down --------------------------------------------------------------
* switch: gates off at run low
xmop  vgp   run   vst   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmon  vgn   runb  gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*--- ok ----------------------------------------------------------------------
* A storage ramp couples okd to about a third of vst, where a minimum PMOS
* lifts okn slowly at 0.9 V and ss_cold and the kicks start late. The wide
* one cut the slowest start after a 1 us ramp there from 5.1 to 4.2 us.
* switch: okd inverter, wide PMOS at L 0.18 um against leakage at ff_hot
* (64 nA at L 0.15 um); okn turns the outputs on at once
xmbp  okn   okd   vst   vst   sky130_fd_pr__pfet_01v8  w=1.5   l=0.18  ad=0.435  as=0.435  pd=3.58  ps=3.58
xmbn  okn   okd   gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*--- ok delay ----------------------------------------------------------------
* ok rises only after a copy of the bias current has charged okc past the
* inverter's threshold. The comparators' mirrors settle from the same current
* into their gate capacitance, so the delay tracks their settling at every
* corner and supply. The discharge switch clears okc as soon as okd falls.
* gm/ID 18, L 0.5 um, ID 100 nA: copy of MP1, in triode once okc is at vst
xmpq  okc   vgp   vst   vst   sky130_fd_pr__pfet_01v8  w=13.33 l=0.5   ad=3.866  as=3.866  pd=27.24  ps=27.24
* switch: discharge, on while okd is low
xmqd  okc   okn   gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
* capacitance: 0.88 pF, 5.6 us at 1.0 V and ss_cold, 2.4 times the mirrors' settling
xcq   okc   gnd   sky130_fd_pr__cap_mim_m3_1  w=21  l=21
* switch: threshold near half of vst; the long NMOS limits the crossover
* current while okc ramps
xmqp  okq   okc   vst   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42  ps=1.42
xmqn  okq   okc   gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=2     ad=0.122  as=0.122  pd=1.42  ps=1.42
* switch: logic inverter, minimum size
xmkp  ok    okq   vst   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmkn  ok    okq   gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

.ends

*=============================================================================
* rr_clkin.spice   source-polarity clock from inp
*=============================================================================

.subckt rr_clkin inp vst gnd run clk

*--- Schmitt input, gated by run -------------------------------------------------
* inp ramps through mid-rail for about a microsecond at each zero crossing, so
* every stack device is long to hold the crowbar current near 100 nA.
* switch: crowbar limit, L 4 um
xp1   np    inp   vst   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42  ps=1.42
xp2   out   inp   np    vst   sky130_fd_pr__pfet_01v8  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42  ps=1.42
xn2   out   inp   nn    gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42  ps=1.42
xn1   nn    inp   nr    gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=4    ad=0.12  as=0.12  pd=1.42  ps=1.42

*--- hysteresis feedback ---------------------------------------------------------
* switch: feedback ratio sets about 15% of storage of hysteresis
xp3   np    out   gnd   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=2    ad=0.12  as=0.12  pd=1.42  ps=1.42
xn3   nn    out   vst   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=2    ad=0.12  as=0.12  pd=1.42  ps=1.42

*--- run gate ------------------------------------------------------------------------
* switch: run low opens the NMOS stack and holds out high, so clk stays low
xnr   nr    run   gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpr   out   run   vst   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42

*--- output buffer -------------------------------------------------------------------
* out moves through the long stack, so clk took 1.8 ns to fall (20 to 80%) at
* ss_cold, past the kit's 1.5 ns limit on a clock pin. Two minimum inverters
* sharpen it before the output stage.
* switch: minimum, sees the slow out node
xpb1  ob1   out   vst   vst   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xnb1  ob1   out   gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
* switch: twice the PMOS for equal edges into the output stage
xpb2  ob2   ob1   vst   vst   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
xnb2  ob2   ob1   gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* switch: drives three flip-flop clock pins and the wire
xpo   clk   ob2   vst   vst   sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xno   clk   ob2   gnd   gnd   sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.15  as=0.15  pd=1.58  ps=1.58

*--- wire load, removed once drawn ---------------------------------------------
cw_out  out  gnd  2f
cw_ob1  ob1  gnd  1f
cw_ob2  ob2  gnd  1f
cw_inp  inp  gnd  5f

.ends rr_clkin

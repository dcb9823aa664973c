*=============================================================================
* rr_top.spice   rattle-rect macro top level
*=============================================================================

.subckt rr_top inp inn vst gnd vout en pg rdy

*--- drawn core ----------------------------------------------------------------
xcore   inp inn vst gnd ibp ibn run act            rr_core

*--- always on -----------------------------------------------------------------
* The POR's always-on reference also feeds the enable pull-up.
xpor    vst gnd por_n ipu                          rr_por
xenin   vst gnd ipu en ens                         rr_enin

*--- bias, monitor, clock --------------------------------------------------------
* The bias follows mon, not run, so the monitor's current lasts until the
* power-good latch has closed on the way into power-down.
xbias   vst gnd mon ibp ibn ibm ok                 rr_bias
xpgmon  vst gnd mon ibm pgr                        rr_pgmon
xclkin  inp vst gnd run clk                        rr_clkin

*--- logic and load switch -------------------------------------------------------
xctrl   vst gnd por_n ens clk ok pgr run mon act pg rdy  rr_ctrl
xlsw    vst gnd pg vout                            rr_lsw

*--- wire load, removed once drawn ---------------------------------------------
cw_run    run    gnd  10f
cw_act    act    gnd  10f
cw_mon    mon    gnd  10f
cw_clk    clk    gnd  10f
cw_ok     ok     gnd  5f
cw_pgr    pgr    gnd  5f
cw_por    por_n  gnd  10f
cw_ens    ens    gnd  5f
cw_ipu    ipu    gnd  5f
cw_ibp    ibp    gnd  10f
cw_ibn    ibn    gnd  10f
cw_ibm    ibm    gnd  10f
cw_pg     pg     gnd  10f

.ends rr_top

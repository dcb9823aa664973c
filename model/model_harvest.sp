*=============================================================================
* model_harvest.sp   source, model and pin loads of the model benches
*=============================================================================

.include rr_model.spice

*--- floating source, 200 ohm ----------------------------------------------------
vs     srca  srcb  sin(0 {vpk} {freq})
rsa    srca  inp   100
rsb    srcb  inn   100
rref   srcb  0     1g

*--- model of the macro ---------------------------------------------------------
xdut   inp inn vst 0 vout en pg rdy  rr_model_top

*--- substrate PNP of the bridge PMOS ----------------------------------------------
* As in the transistor benches, where the MOS models leave them out.
xqp1   0  vst  inp  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqp2   0  vst  inp  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqp3   0  vst  inp  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqn1   0  vst  inn  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqn2   0  vst  inn  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqn3   0  vst  inn  sky130_fd_pr__pnp_05v5_W3p40L3p40

*--- enable: open-drain MCU driver and pin load ------------------------------------
xmcuen cmd   0     0  vout  vout  drive  sky130_fd_sc_hd__inv_1
xdrv   en    drive 0  0  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
cen    en    0     1p
ileak  en    0     10n

*--- MCU inputs on the switched rail -----------------------------------------------
xinpg  pg    0     0  vout  vout  pg_mcu   sky130_fd_sc_hd__inv_1
xinrdy rdy   0     0  vout  vout  rdy_mcu  sky130_fd_sc_hd__inv_1

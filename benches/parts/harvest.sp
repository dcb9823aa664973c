*=============================================================================
* harvest.sp   source, macro and pin loads shared by the whole-top benches
*=============================================================================

.include ../../cells/rr_top.spice
.include ../../cells/rr_core.spice
.include ../../build/rtl/rr_ctrl.spice

*--- floating source, 200 ohm ----------------------------------------------------
vs     srca  srcb  sin(0 {vpk} {freq})
rsa    srca  inp   100
rsb    srcb  inn   100
rref   srcb  0     1g

*--- macro -------------------------------------------------------------------------
xdut   inp inn vst 0 vout en pg rdy  rr_top

*--- substrate PNP of the bridge PMOS ----------------------------------------------
* The MOS models leave out the vertical PNP under every p+ region on inp or
* inn in the storage well: the bridge PMOS drain (26 um2) and the comparator's
* input sources (13 um2), about three kit units a side.
xqp1   0  vst  inp  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqp2   0  vst  inp  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqp3   0  vst  inp  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqn1   0  vst  inn  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqn2   0  vst  inn  sky130_fd_pr__pnp_05v5_W3p40L3p40
xqn3   0  vst  inn  sky130_fd_pr__pnp_05v5_W3p40L3p40

*--- enable: open-drain MCU driver and pin load ------------------------------------
* The MCU runs from the switched rail and asks for power-down with `cmd` low.
* Unpowered, it cannot hold the driver on, so enable returns to its pull-up.
* 1 pF and a 10 nA leak are the largest pin load the datasheet allows.
xmcuen cmd   0     0  vout  vout  drive  sky130_fd_sc_hd__inv_1
xdrv   en    drive 0  0  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
cen    en    0     1p
ileak  en    0     10n

*--- MCU inputs on the switched rail -----------------------------------------------
* Each input has an ESD clamp to the MCU's rail, so an output held high while
* the switch is open would power the rail through it. The clamp is the p+ to
* n-well junction of a kit PMOS whose terminals all sit on the pin, 25 um2 in
* all: the kit's pd2nw diode model stalled the macro's transient.
xinpg  pg    0     0  vout  vout  pg_mcu   sky130_fd_sc_hd__inv_1
xinrdy rdy   0     0  vout  vout  rdy_mcu  sky130_fd_sc_hd__inv_1
xcpg   pg    pg    pg    vout  sky130_fd_pr__pfet_01v8  w=5  l=0.15  ad=12.5  as=12.5  pd=10  ps=10
xcrdy  rdy   rdy   rdy   vout  sky130_fd_pr__pfet_01v8  w=5  l=0.15  ad=12.5  as=12.5  pd=10  ps=10

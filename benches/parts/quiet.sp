*=============================================================================
* quiet.sp   macro at a fixed storage voltage, source at rest
*=============================================================================

.include ../../cells/rr_top.spice
.include ../../cells/rr_core.spice
.include ../../build/rtl/rr_ctrl.spice

*--- storage from a supply, ramped for a defined reset -------------------------------
vsup   supply 0    pwl(0 0  10u {vdd})
rsup   supply vst  1
cst    vst    0    10n

*--- source at rest through its 200 ohm --------------------------------------------
rsa    inp    inn  200
rref   inn    0    1g

*--- macro, load removed -----------------------------------------------------------
xdut   inp inn vst 0 vout en pg rdy  rr_top

*--- enable pin ----------------------------------------------------------------------
xdrv   en    drive 0  0  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
rdrive drive drv   1k
cen    en    0     1p

*--- MCU inputs on the switched rail -----------------------------------------------
xinpg  pg    0     0  vout  vout  pg_mcu   sky130_fd_sc_hd__inv_1
xinrdy rdy   0     0  vout  vout  rdy_mcu  sky130_fd_sc_hd__inv_1

.param tavg = 80u
.csparam tavg = {tavg}
.tran 100n 120u 0 200n

.control
save i(vsup)
run
meas tran isup avg i(vsup) from=$&tavg to=120u
.endc

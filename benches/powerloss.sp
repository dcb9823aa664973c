* powerloss   input lost in power-down until POR, then restored
*=============================================================================
* powerloss.sp   power-down, input removed until POR, input restored
*=============================================================================

.param vpk    = 1.9
.param freq   = 100k
.param tpd    = 100u
.param toff   = 140u
.param ton    = 320u
.param tstop  = 650u
.csparam ton  = {ton}

.include ../cells/rr_top.spice
.include ../cells/rr_core.spice
.include ../build/rtl/rr_ctrl.spice

*--- floating source, removed between toff and ton ---------------------------------
* A bench stimulus only: the emf drops to zero at toff and returns at ton.
bs     srca  srcb  v = {vpk} * sin(6.283185307 * {freq} * time) * ((time < {toff}) + (time > {ton}))
rsa    srca  inp   100
rsb    srcb  inn   100
rref   srcb  0     1g

*--- macro, storage and load -------------------------------------------------------
xdut   inp inn vst 0 vout en pg rdy  rr_top
cst    vst   0     10n  ic={vpk - 0.16}
rload  vout  0     20k

*--- MCU: asks for power-down at tpd, released by its own reset at ton -------------
vcmd   cmd   0     pwl(0 1.8  {tpd} 1.8  {tpd + 20n} 0  {ton} 0  {ton + 20n} 1.8)
xmcuen cmd   0     0  vout  vout  drive  sky130_fd_sc_hd__inv_1
xdrv   en    drive 0  0  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
cen    en    0     1p
ileak  en    0     10n
xinpg  pg    0     0  vout  vout  pg_mcu   sky130_fd_sc_hd__inv_1
xinrdy rdy   0     0  vout  vout  rdy_mcu  sky130_fd_sc_hd__inv_1

.tran 10n {tstop} 0 5n uic

.control
set num_threads=1
save v(vst) v(pg) v(en) v(xdut.por_n)
run
let half  = 0.5 * v(vst)
let pgd   = v(pg) - half
let pord  = v(xdut.por_n) - half
meas tran t_por_fall when pord=0 fall=1
meas tran vpor_fall_v find v(vst) when pord=0 fall=1
meas tran t_pg_lost  when pgd=0 fall=1
meas tran t_pg_back  when pgd=0 rise=1 td=$&ton
meas tran ven_v      find v(en) at=$&ton
let t_por_fall_us = t_por_fall * 1e6
let t_pg_back_us  = (t_pg_back - ton) * 1e6
print t_por_fall_us t_pg_back_us
.endc

.end

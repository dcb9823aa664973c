* model_sequence   model through cold start, power-down and wake-up
*=============================================================================
* model_sequence.sp   control sequence of the model for the timing diagram
*=============================================================================

.param vpk    = 2.0
.param freq   = 100k
.param tpd    = 200u
.param tpdlen = 100u
.param tstop  = 400u

.include model_harvest.sp

*--- empty storage, MCU asks for power-down at tpd ----------------------------------
cst    vst   0     10n  ic=0
rload  vout  0     20k
vcmd   cmd   0     pwl(0 1.8  {tpd} 1.8  {tpd + 20n} 0  {tpd + tpdlen} 0  {tpd + tpdlen + 20n} 1.8)

.tran 20n {tstop} 0 20n uic

.control
pre_osdi $ROOT/build/model/rr_model.osdi
save v(vst) v(en) v(xdut.por_n) v(xdut.ok) v(xdut.act) v(rdy) v(pg) v(vout)
run
meas tran t_por when v(xdut.por_n)=0.5 rise=1
meas tran t_act when v(xdut.act)=0.9 rise=1
meas tran t_rdy when v(rdy)=0.9 rise=1
meas tran t_pg  when v(pg)=0.9 rise=1
let t_pg_us = t_pg * 1e6
print t_pg_us
wrdata sequence.dat v(vst) v(en) v(xdut.por_n) v(xdut.ok) v(xdut.act) v(rdy) v(pg) v(vout)
.endc

.end

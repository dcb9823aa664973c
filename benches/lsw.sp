load switch on-resistance and off leakage
*=============================================================================
* lsw.sp   rr_lsw on-resistance and leakage
*=============================================================================

.param vdd=1.8

*--- storage -----------------------------------------------------------------
vsup  sup   0     pwl(0 0 1u {vdd})
rsup  sup   vst   10
cst   vst   0     10n
vams  vst   vstb  0

*--- on, from a kit inverter -------------------------------------------------
vonb  onbs  0     pwl(0 0 20u 0 20.01u {vdd})
ronb  onbs  onb   1k
xdrv  onb  0  0  vst  vst  on  sky130_fd_sc_hd__inv_1

*--- block and load ----------------------------------------------------------
xdut  vstb  0  on  vout  rr_lsw
rld   vout  0     20k
* 100 uA step on top of the 20 kohm load reads the on-resistance
istp  vout  0     pwl(0 0 10u 0 10.1u 100u 19.9u 100u 19.95u 0)

.option method=gear
.tran 10n 40u

.control
set num_threads=1
save v(vstb) v(vout) i(vams)
run

meas tran vs1   avg v(vstb) from=8u   to=9.9u
meas tran vo1   avg v(vout) from=8u   to=9.9u
meas tran vs2   avg v(vstb) from=18u  to=19.8u
meas tran vo2   avg v(vout) from=18u  to=19.8u
meas tran ioff  avg i(vams) from=35u  to=39.9u

let ron_ohm = ((vs2 - vo2) - (vs1 - vo1)) / 100u
let ioff_na = ioff * 1e9
print ron_ohm ioff_na
.endc

.end

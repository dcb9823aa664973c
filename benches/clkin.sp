* clkin   clock input from a bridge-like inp
*=============================================================================
* clkin.sp   edges, delay and current of the clock input
*=============================================================================

.param vdd   = 1.8
.param freq  = 100k
.param tedge = 1.5u

*--- storage and run ---------------------------------------------------------------
vsup   supply 0    {vdd}
rsup   supply vst  10
cst    vst    0    10n
xrun   runb   0    0  vst  vst  run   sky130_fd_sc_hd__inv_1
vrunb  runb   0    0

*--- inp as the bridge leaves it ---------------------------------------------------
* inp swings between ground and storage, with edges as slow as the source's
* zero crossings, through the bridge's on-resistance.
vin    src    0    pulse(0 {vdd + 0.05} 1u {tedge} {tedge} {0.5 / freq - tedge} {1 / freq})
rin    src    inp  30

*--- clock input and its load ------------------------------------------------------
xdut   inp vst 0 run clk  rr_clkin
xff1   clk    d    one  0  0  vst  vst  q1  sky130_fd_sc_hd__dfrtp_1
xff2   clk    d    one  0  0  vst  vst  q2  sky130_fd_sc_hd__dfrtp_1
xff3   clk    d    one  0  0  vst  vst  q3  sky130_fd_sc_hd__dfrtp_1
vone   one    0    {vdd}
vd     d      0    0

.tran 10n 60u 0 20n

.control
set num_threads=1
save v(inp) v(clk) v(vst) i(vsup)
run
let t      = time
let n      = length(t)
let inside = t[1,n-1] ge 20u
let hi     = v(clk) gt (0.5 * v(vst))
let rises  = (hi[1,n-1] gt hi[0,n-2]) and inside
let falls  = (hi[1,n-1] lt hi[0,n-2]) and inside
let rises_per_cycle = mean(rises) * length(rises) / 4
let falls_per_cycle = mean(falls) * length(falls) / 4
let ind  = v(inp) - 0.5 * v(vst)
let clkd = v(clk) - 0.5 * v(vst)
meas tran t_in  when ind=0  rise=1 td=20u
meas tran t_clk when clkd=0 rise=1 td=20u
meas tran isup  avg i(vsup) from=20u to=60u
let delay_ns = (t_clk - t_in) * 1e9
let iavg_ua  = -isup * 1e6

*--- edges at the clock pins, 20 to 80% as the kit's Liberty measures them ---
meas tran vclk avg v(vst) from=20u to=60u
let v20 = 0.2 * vclk
let v80 = 0.8 * vclk
meas tran t_rise trig v(clk) val=$&v20 rise=1 td=20u targ v(clk) val=$&v80 rise=1 td=20u
meas tran t_fall trig v(clk) val=$&v80 fall=1 td=20u targ v(clk) val=$&v20 fall=1 td=20u
let edge_ns = 1e9 * (t_rise * (t_rise ge t_fall) + t_fall * (t_fall gt t_rise))
print rises_per_cycle falls_per_cycle delay_ns iavg_ua edge_ns
.endc

.end

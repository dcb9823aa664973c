* coldstart   power-good from empty storage
*=============================================================================
* coldstart.sp   cold start from empty storage, enable left high
*=============================================================================

.param vpk   = 2.0
.param freq  = 100k
.param tstop = 320u

.include parts/harvest.sp

*--- storage, load, MCU idle -----------------------------------------------------
cst    vst   0     10n  ic=0
rload  vout  0     20k
vcmd   cmd   0     1.8

.tran 10n {tstop} 0 5n uic

.control
set num_threads=1
save v(vst) v(pg) v(xdut.xctrl.ready) v(xdut.por_n) v(xdut.act) v(xdut.ok)
* A run whose pg has risen has nothing more to show, so it stops there.
stop when v(pg) > 1.0
run
let half   = 0.5 * v(vst)
let pgd    = v(pg) - half
let pord   = v(xdut.por_n) - half
let actd   = v(xdut.act) - half
* Every node starts at 0 V, so the crossings are searched for once storage
* has passed 0.5 V, and pg and act only after the POR has released.
meas tran t_live  when v(vst)=0.5 rise=1
meas tran t_por   when pord=0 rise=1 td=$&t_live
meas tran vpor_v  find v(vst) when pord=0 rise=1 td=$&t_live
meas tran t_pg    when pgd=0  rise=1 td=$&t_por
meas tran vpass_v find v(vst) when actd=0 rise=1 td=$&t_por
* pg high before the counter's ready, once the logic can hold a state. The
* rdy pin is gated by pg, so ready is read inside the logic. The run stops
* once pg is over 1 V, so any such sample counts.
let early    = (v(pg) gt half) and (v(xdut.xctrl.ready) lt half) and (v(vst) gt 0.6)
let pg_early = vecmax(early)
* act set before the bias reports ok. It counts only if it lasts 20 ns in all,
* because the gate that makes act from ok switches a few ns either side of
* half storage on ok's edge.
let actearly = (v(xdut.act) gt half) and (v(xdut.ok) lt half) and (v(vst) gt 0.6)
let tlast    = time[length(time) - 1]
meas tran act_early_s integ actearly from=0 to=$&tlast
let act_early    = act_early_s gt 20n
let act_early_ns = act_early_s * 1e9
let t_pg_us  = t_pg * 1e6
let t_por_us = t_por * 1e6
print t_pg_us t_por_us pg_early act_early act_early_ns
.endc

.end

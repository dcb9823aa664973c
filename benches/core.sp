* core   block bench of rr_core: PCE, turn-ons, delays and threshold
*=============================================================================
* core.sp   rr_core on a floating source, storage and 20 kohm load
*=============================================================================

.param vpk    = 2.0
.param freq   = 100k
.param tstart = 70u
.param tstop  = 120u
.param tq     = 20u
.csparam tstart = {tstart}
.csparam tstop  = {tstop}
.csparam tq     = {tq}
.csparam tmid   = {(tstart + tstop) / 2}
.csparam cycles = {(tstop - tstart) * freq}

.include ../cells/rr_core.spice

*--- floating source, 200 ohm ----------------------------------------------------
vs     srca  srcb  sin(0 {vpk} {freq})
rsa    srca  inp   100
rsb    srcb  inn   100
* 1 Gohm gives the floating source a DC path for the operating point.
rref   srcb  0     1g

*--- core, storage, load ---------------------------------------------------------
xdut   inp inn vst 0 ibp ibn run act  rr_core
cst    vst   0     10n
rload  vst   0     20k

* run and act are held high through a resistor, as a kit gate output would.
rrun   vst   run   10k
ract   vst   act   10k

* Ideal 100 nA sources stand in for the bias block's mirror outputs.
ibp    vst   ibp   100n
ibn    vst   ibn   100n

*--- second core at rest for the quiescent current -------------------------------
* Its source is at rest through the same 200 ohm, and its supply is {vdd}.
vq     vq    0     {vdd}
vqm    vq    vqc   0
xrest  rinp rinn vqc 0 ribp ribn rrun ract  rr_core
rra    rinp  rinn  200
rrref  rinn  0     1g
rqrun  vq    rrun  10k
rqact  vq    ract  10k
iqbp   vq    ribp  100n
iqbn   vq    ribn  100n

.ic v(vst)={vpk - 0.16}
.tran 2n {tstop} 0 5n

.control
set num_threads=1
save v(srca) v(srcb) v(inp) v(inn) v(vst) v(xdut.gp) v(xdut.gn) i(vs) i(vqm)
run

*--- efficiency and storage -----------------------------------------------------
let pin  = (v(inp) - v(inn)) * (-i(vs))
let psrc = (v(srca) - v(srcb)) * (-i(vs))
let pout = v(vst) * v(vst) / 20k
meas tran pin_w   avg pin    from=$&tstart to=$&tstop
meas tran pout_w  avg pout   from=$&tstart to=$&tstop
meas tran vst_v   avg v(vst) from=$&tstart to=$&tstop
meas tran psrc_w  avg psrc   from=$&tstart to=$&tstop
meas tran vfirst  avg v(vst) from=$&tstart to=$&tmid
meas tran vlast   avg v(vst) from=$&tmid   to=$&tstop
let pce_pct     = 100 * pout_w / pin_w
let pce_src_pct = 100 * pout_w / psrc_w
let settle_mv   = 1000 * (vlast - vfirst)

*--- quiescent current of the core at rest -------------------------------------
meas tran iq_a    avg i(vqm) from=$&tq to=$&tstop
let iq_ua = 1e6 * iq_a

*--- turn-ons per cycle, falling gate crossings of vst/2 -------------------------
let gpn  = v(xdut.gp) - v(vst) / 2
let gnn  = v(xdut.gn) - v(vst) / 2
let win  = time ge $&tstart
let ap   = gpn gt 0
let an   = gnn gt 0
let last = length(time) - 1
let prev = last - 1
let fp   = ap[0,$&prev] * (1 - ap[1,$&last]) * win[1,$&last]
let fn   = an[0,$&prev] * (1 - an[1,$&last]) * win[1,$&last]
let turnons_p = mean(fp) * length(fp) / cycles
let turnons_n = mean(fn) * length(fn) / cycles

*--- delays and threshold, side P, first event in the window --------------------
* The zero-current crossing at turn-off is searched from 500 ns after turn-on,
* because a negative threshold closes the switch while in is still below vst.
let dp = v(inp) - v(vst)
let ip = -i(vs)
meas tran t_zero_on  when dp=0  rise=1 td=$&tstart
let t_early = t_zero_on - 300n
meas tran t_gate_on  when gpn=0 fall=1 td=$&t_early
let t_peak = t_gate_on + 500n
meas tran t_zero_off when dp=0  fall=1 td=$&t_peak
meas tran t_gate_off when gpn=0 rise=1 td=$&t_peak
meas tran vth_v      find dp when gpn=0 rise=1 td=$&t_peak
meas tran irev_a     find ip when gpn=0 rise=1 td=$&t_peak
let ton_ns  = 1e9 * (t_gate_on - t_zero_on)
let toff_ns = 1e9 * (t_gate_off - t_zero_off)
let vth_mv  = 1e3 * vth_v
let irev_ua = 1e6 * irev_a

*--- reverse charge, side P --------------------------------------------------
* Current back into the source while the P switch is still on, against the
* forward charge of the same window.
let gplow  = v(xdut.gp) lt (0.5 * v(vst))
let ifwd   = ip * (ip gt 0)
let irev   = -ip * (ip lt 0) * gplow
meas tran qfwd integ ifwd from=$&tstart to=$&tstop
meas tran qrev integ irev from=$&tstart to=$&tstop
let qrev_pct = 100 * qrev / qfwd

print pce_pct pce_src_pct qrev_pct vst_v settle_mv turnons_p turnons_n iq_ua ton_ns toff_ns vth_mv irev_ua
.endc

.end

* logic_bench   rr_ctrl in Icarus inside the macro's Verilog-A model
*=============================================================================
* logic_bench.sp   co-simulated sequence test of the macro's logic
*=============================================================================
* rtl/logic_bench.tcl fills in $ROOT and writes rr_model.spice beside the
* deck, with d_cosim pointed at the image it has just compiled.

.param vpk     = 2.0
.param freq    = 100k
.param period  = {1 / freq}
.param tpd     = 100u
.param tburst  = 12u
.param twake   = {tpd + 80u + 0.125 * period}
.param tpulse  = 270u
.param tpd2    = 360u
.param tcut    = 380u
.param tpor    = 620u
.param tporlen = 5u
.param tstop   = 700u
.csparam tpd     = {tpd}
.csparam twake   = {twake}
.csparam tpulse  = {tpulse}
.csparam tpd2    = {tpd2}
.csparam tcut    = {tcut}
.csparam tpor    = {tpor}
.csparam tporlen = {tporlen}
.csparam tstop   = {tstop}

.include $ROOT/model/params_tt.spice
.include rr_model.spice

*--- floating source, 200 ohm ------------------------------------------------------
* The emf is cut at tcut, a zero crossing, and ramps back in over 5 us once
* lost has passed half way, that is 5 us after the POR has fallen.
bs     srca  srcb  v = {vpk} * sin(6.283185307 * {freq} * time) * ((time < {tcut}) + (time >= {tcut}) * min(1, max(0, 2 * v(lost) - 1)))
rsa    srca  inp   100
rsb    srcb  inn   100
rref   srcb  0     1g

*--- macro, storage and load ---------------------------------------------------------
xdut   inp inn vst 0 vout en pg rdy  rr_model_top
cst    vst   0     10n  ic=0
rload  vout  0     20k

*--- input lost until POR -------------------------------------------------------------
* lost starts charging when the POR falls after the cut and then keeps on
* charging to 1 V, so the input returns once and stays.
blost  0     lost  i = (v(lost) < 1 && (v(lost) > 0.01 || (time > {tcut} && v(xdut.por_n) < 0.5))) ? 100n : 0
clost  lost  0     1p
rlost  lost  0     1t

*--- en: open-drain MCU driver and pin load -------------------------------------------
* sleep high asks for power-down. The MCU drops its request when it restarts
* with the input.
vsleep sleep 0     pwl(0 0  {tpd} 0  {tpd + 20n} 1  {twake} 1  {twake + 20n} 0
+                          {tpulse} 0  {tpulse + 20n} 1  {tpulse + 1u} 1  {tpulse + 1u + 20n} 0
+                          {tpd2} 0  {tpd2 + 20n} 1)
bdrive drive 0     v = v(sleep) * (v(lost) < 0.5)
sen    en    0     drive 0  opendrain
cen    en    0     1p

*--- MCU burst before sleep ---------------------------------------------------------
* 4 kohm on vout for tburst takes storage near its power-down level, which the
* 20 kohm alone reaches only after some 200 us.
vburst burst 0     pwl(0 0  {tpd} 0  {tpd + 20n} 1  {tpd + tburst} 1  {tpd + tburst + 20n} 0)
sburst vout  bl    burst 0  loadswitch
rburst bl    0     4k

*--- storage pulled below the POR while active -------------------------------------
vpull  pull  0     pwl(0 0  {tpor} 0  {tpor + 20n} 1  {tpor + tporlen} 1  {tpor + tporlen + 20n} 0)
spull  vst   0     pull  0  pulldown

*--- bench switches ------------------------------------------------------------
* The pull-down holds storage near 0.2 V against the 200 ohm source.
.model opendrain  sw vt=0.5 vh=0.1 ron=1k roff=1t
.model loadswitch sw vt=0.5 vh=0.1 ron=1  roff=1t
.model pulldown   sw vt=0.5 vh=0.1 ron=20 roff=1t

* Steps of up to 5 ns delay the logic's response to its inputs by up to
* 4.5 ns more than 0.5 ns steps do, well inside the 10 ns windows below.
* When ngspice repeats a step, Icarus is left up to 1.5 ns ahead and
* d_cosim reports a time reversal. The order of events is not affected.
.tran 10n {tstop} 0 5n uic

.control
pre_osdi $ROOT/build/model/rr_model.osdi

save v(vst) v(en) v(pg) v(rdy) v(lost) v(xdut.por_n) v(xdut.clk) v(xdut.ok)
+    v(xdut.run) v(xdut.mon) v(xdut.act)
run

* Every check prints 1 for a miss. Each measure is first preset to a value
* that misses, because a failed meas leaves the vector as it was.
let failures = 0

*--- input restored -----------------------------------------------------------------
let t_restore = -1
meas tran t_restore when v(lost)=0.5 rise=1
let t_porf_loss = -1
meas tran t_porf_loss when v(xdut.por_n)=0.5 fall=1 from=$&tcut
let t_released = tpor + tporlen

*--- en low: act and rdy cleared, mon not before rdy, pg held --------------------------
* The kit's functional models give the two delay cells no delay, so mon
* falls in the same time step as rdy and only its order can be checked.
* The last power-down holds pg only until the POR clears it.
let t_pulse_end = tpulse + 1u
compose stop_at  values $&tpd   $&tpulse      $&tpd2
compose hold_end values $&twake $&t_pulse_end $&t_porf_loss
compose release  values $&twake $&t_pulse_end $&t_restore
let index = 0
foreach phase pd pulse pd2
  let t_stop  = stop_at[index]
  let t_hold  = hold_end[index]
  let t_en    = release[index]
  let t_actf = -1
  let t_rdyf = -1
  let t_monf = -1
  let act_max = 9
  let pg_min  = -1
  meas tran t_actf when v(xdut.act)=0.9 fall=1 from=$&t_stop
  meas tran t_rdyf when v(rdy)=0.9 fall=1 from=$&t_stop
  meas tran t_monf when v(xdut.mon)=0.9 fall=1 from=$&t_stop
  let t_low = t_actf + 10n
  meas tran act_max max v(xdut.act) from=$&t_low to=$&t_en
  meas tran pg_min min v(pg) from=$&t_stop to=$&t_hold

  let miss = (t_actf lt 0) or (t_actf - t_stop gt 100n)
  echo "check {$phase}_act_cleared = $&miss"
  let failures = failures + miss
  let miss = (t_rdyf lt 0) or (t_rdyf lt t_actf) or (t_rdyf - t_actf gt 10n)
  echo "check {$phase}_rdy_cleared = $&miss"
  let failures = failures + miss
  let miss = (t_monf lt 0) or (t_rdyf lt 0) or (t_monf - t_rdyf lt -10p) or (t_monf - t_rdyf gt 20n)
  echo "check {$phase}_mon_not_before_rdy = $&miss"
  let failures = failures + miss
  let miss = (t_actf lt 0) or (act_max gt 0.9)
  echo "check {$phase}_act_low = $&miss"
  let failures = failures + miss
  let miss = (t_hold lt 0) or (pg_min lt 1.7)
  echo "check {$phase}_pg_held = $&miss"
  let failures = failures + miss
  let index = index + 1
end

*--- POR: pg, run and act cleared until the restart -----------------------------------
compose por_from  values $&tcut      $&tpor
compose por_until values $&t_restore $&t_released
let index = 0
foreach phase loss por
  let t_from  = por_from[index]
  let t_until = por_until[index]
  let t_porf = -1
  let pg_after  = 9
  let run_after = 9
  let act_after = 9
  let pg_max    = 9
  meas tran t_porf when v(xdut.por_n)=0.5 fall=1 from=$&t_from
  let t_after = t_porf + 20n
  meas tran pg_after  find v(pg) at=$&t_after
  meas tran run_after find v(xdut.run) at=$&t_after
  meas tran act_after find v(xdut.act) at=$&t_after
  meas tran pg_max max v(pg) from=$&t_after to=$&t_until

  let miss = (t_porf lt 0) or (t_porf gt t_until)
  echo "check {$phase}_por_fell = $&miss"
  let failures = failures + miss
  let miss = (t_porf lt 0) or (pg_after gt 0.1) or (pg_max gt 0.9)
  echo "check {$phase}_pg_cleared = $&miss"
  let failures = failures + miss
  let miss = (t_porf lt 0) or (run_after gt 0.1) or (act_after gt 0.1)
  echo "check {$phase}_run_cleared = $&miss"
  let failures = failures + miss
  let index = index + 1
end

*--- start: run after POR, ok after run, act at ok, rdy at the 4th clk edge -----------
* Each start must complete before the next stimulus, and rdy must stay set
* until then.
compose start_at values 1e-8       $&twake  $&t_pulse_end $&t_restore $&t_released
compose deadline values $&tpd      $&tpulse $&tpd2        $&tpor      $&tstop
let index = 0
foreach phase cold wake pulse loss por
  let t_start = start_at[index]
  let t_limit = deadline[index]
  let t_run  = -1
  let t_mon  = -1
  let t_ok   = -1
  let t_act  = -1
  let t_clk4 = -1
  let t_rdy  = -1
  let por_at_run = -1
  let pg_top  = 9
  let pg_base = -1
  let pg_rdy  = -1
  let rdy_min = -1
  meas tran t_run when v(xdut.run)=0.9 rise=1 from=$&t_start
  meas tran t_mon when v(xdut.mon)=0.9 rise=1 from=$&t_start
  meas tran t_ok  when v(xdut.ok)=0.5  rise=1 from=$&t_start
  meas tran t_act when v(xdut.act)=0.9 rise=1 from=$&t_start
  meas tran t_clk4 when v(xdut.clk)=0.5 rise=4 from=$&t_act
  meas tran t_rdy when v(rdy)=0.9 rise=1 from=$&t_act
  meas tran por_at_run find v(xdut.por_n) at=$&t_run
  * The rdy pin is gated by pg, so pg may rise a gate delay before it: pg must
  * hold until the fourth edge, which sets the counter's ready.
  meas tran pg_top  max v(pg) from=$&t_start to=$&t_clk4
  meas tran pg_base min v(pg) from=$&t_start to=$&t_clk4
  let t_settled = t_rdy + 10n
  meas tran pg_rdy find v(pg) at=$&t_settled
  meas tran rdy_min min v(rdy) from=$&t_settled to=$&t_limit

  let miss = (t_run lt 0) or (por_at_run lt 0.5)
  echo "check {$phase}_run_after_por = $&miss"
  let failures = failures + miss
  let miss = (t_run lt 0) or (t_mon lt 0) or (abs(t_mon - t_run) gt 10n)
  echo "check {$phase}_mon_with_run = $&miss"
  let failures = failures + miss
  let miss = (t_run lt 0) or (t_ok lt t_run)
  echo "check {$phase}_ok_after_run = $&miss"
  let failures = failures + miss
  let miss = (t_ok lt 0) or (t_act lt t_ok) or (t_act - t_ok gt 10n)
  echo "check {$phase}_act_at_ok = $&miss"
  let failures = failures + miss
  let miss = (t_clk4 lt 0) or (t_rdy lt t_clk4) or (t_rdy - t_clk4 gt 10n)
  echo "check {$phase}_rdy_at_clk4 = $&miss"
  let failures = failures + miss
  let miss = (t_rdy lt 0) or (pg_top - pg_base gt 0.9)
  echo "check {$phase}_pg_until_rdy = $&miss"
  let failures = failures + miss
  let miss = (t_rdy lt 0) or (t_rdy gt t_limit) or (pg_rdy lt 1.7)
  echo "check {$phase}_pg_at_rdy = $&miss"
  let failures = failures + miss
  let miss = (t_rdy lt 0) or (rdy_min lt 1.7)
  echo "check {$phase}_rdy_held = $&miss"
  let failures = failures + miss
  let index = index + 1
end

*--- no output left unknown -------------------------------------------------------
* X reaches the model as a flat 0.9 V. A clean edge can have a sample at
* 0.9 V too, so only flat samples count. The first 10 ns are left out,
* while the kit latch's reset passes its unit delay.
let unknown = 0 * time
foreach node xdut.run xdut.mon xdut.act pg rdy
  let level   = v($node)
  let unknown = unknown + (abs(level - 0.9) lt 1m) * (abs(deriv(level)) lt 1e6)
end
let t_unknown = -1
meas tran t_unknown integ unknown from=10n to=$&tstop
let miss = (t_unknown lt 0) or (t_unknown gt 0.5n)
echo "check no_unknown = $&miss"
let failures = failures + miss

echo "failures = $&failures"
.endc

.end

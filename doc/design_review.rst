================================
rattle-rect design review record
================================

1  Scope
========

The plan was reviewed before design work by reviewers who had only the specification and the
plan, and again after the changes of section 3. Each finding below gives its failing case, its
severity, the fix or the reason for none, and the bench figure or recorded run that covers it.
Figures named here are printed by the benches of the sign-off configuration; their values are
in the datasheet's results table, with the run that made them.

2  Findings on the first plan
=============================

The first review's findings and their fixes are listed below.

=====  ================================================  ========  ================================================  ==========================================
Id     Failing case                                      Severity  Fix                                               Covered by
=====  ================================================  ========  ================================================  ==========================================
O1     Comparator threshold of either sign re-fires the  serious   Threshold below zero at every corner and sample,  ``loop``: ``turnons_per_cycle`` (row
       active diode (3 turn-ons a cycle at +4 mV,                  about -(3 sigma + 3 mV)                           diode_loop, 4 samples), ``vth_mv``,
       ff_hot, 1.9 V peak)                                                                                           ``ton_ns``, ``toff_ns``
O2     Storage ripple (2% peak to peak) fills the wake   serious   Wake row compares the period mean at 60 us with   ``wake``: ``vact_v``, ``vwake_v``,
       window                                                      the settled active mean                           ``err_pct``
O3     Turn-off in 40 ns is out of reach at 1.5 uA       minor     Turn-off budget 150 ns; reverse current absorbed  ``loop``: ``toff_ns``
                                                                   by the negative threshold
O4     Storage time constant is 9.5 us, not 7 us         minor     Wake budget uses 9.5 us                           ``wake``: ``err_pct``
M1     ``pg`` drops at every wake-up (storage sags       serious   ``pg`` follows the monitor from the fourth        ``wake``: ``pg_min_v`` (row pg_hold);
       below the monitor's threshold in power-down)                ``clk`` edge after ``act`` (``rdy``)              logic bench sequence
M2     Enable from an MCU on the switched rail never     serious   Internal pull-up, open-drain MCU driver           ``make powerloss`` (input removed in
       starts after a POR reset in power-down                                                                        power-down until POR, then restored)
M3     Latch captures ``pgr`` low on entering            serious   ``mon`` outlasts ``rdy`` through two kit delay    ``wake``: ``pg_min_v``; logic bench
       power-down                                                  cells; the bias follows ``mon`` too (S4)
M4     Bias start by ``run`` at steady storage never     minor     ``bias_start`` row runs ``run`` 20 us after the   ``biasstart``: ``t_start_us``
       benched                                                     ramp
B1     Settled power-down storage below POR falling      serious   POR falling at most 0.85 V; power-down storage    ``wake``: ``vpd_v`` (row pd_storage,
       loses ``pg``                                                held to at least 1.0 V                            at least 1.0 V); ``por``: ``vfall_v``
B2     Passive charge to POR slower than budgeted        minor     Budget 60 us                                      ``coldstart``: ``t_por_us``
B4     Bias start-up budget equal to its limit           minor     Budget 5 us                                       ``biasstart``: ``t_start_us``
B5     pfet_01v8 at L = 0.15 um leaks 2.8 uA at ff_hot   minor     Bridge and load-switch PMOS at L = 0.18 um        ``ipd`` at ff_hot (stretch row)
B7     Longest run over its cap, CI total unproven       minor     Wake bench starts near the active value           CI wall time, reported with each landing
=====  ================================================  ========  ================================================  ==========================================

3  Cases from a second reading of the plan
==========================================

A second reading of the plan found the cases below. Each changed the plan as its fix says.

=====  ================================================  ========  ================================================  ==========================================
Id     Failing case                                      Severity  Fix                                               Covered by
=====  ================================================  ========  ================================================  ==========================================
S1     A 20 nA pull-up needs 25 us to lift 1 pF to       serious   Enable input block ``rr_enin``: pull-up about     ``wake``: ``t_ens_us``, ``err_pct`` with
       0.5 V, and storage climbing after ``act`` can               100 nA from an always-on reference, Schmitt       1 pF and 10 nA on ``en``; ``enin``:
       overtake a half-supply threshold                            input; pin load stated (1 pF, 10 nA)              ``ipu_na``, ``t_release_us``
S2     Cold start forward-biases the bridge PMOS wells,  serious   Bodies stay at storage; every whole-top bench     ``coldstart`` and ``wake`` with the PNPs
       and the models leave out the substrate PNP                  carries the kit's vertical PNP, four units a      (``t_pg_us``, ``vpd_v``)
                                                                   side, from the drain to the substrate
S3     Every row can pass with a POR that never resets   serious   POR bench with fast and slow ramps and mismatch;  ``por``: ``por_leak``, ``vrise_v``,
                                                                   ``pg_early`` and ``act_early`` in cold start      ``vfall_v``; ``coldstart``: ``pg_early``,
                                                                                                                     ``act_early``, ``vpor_v``
S4     The monitor's bias stops with ``run``, so         serious   ``rr_bias`` is switched by ``mon``                ``wake``: ``pg_min_v``
       ``pgr`` can fall before the latch closes
=====  ================================================  ========  ================================================  ==========================================

4  Findings on the changed plan
===============================

The changes of section 3 were reviewed by a reviewer who had only the specification and the
changed plan, with short kit runs of single devices, a passive bridge and the kit's latches.

=====  ================================================  ========  ================================================  ==========================================
Id     Failing case                                      Severity  Fix                                               Covered by
=====  ================================================  ========  ================================================  ==========================================
R1     No always-on source for the pull-up: a grounded-  serious   Pull-up mirrored from an always-on nA reference   ``enin``: ``ipu_na`` at ss_cold 1.05 V
       gate PMOS gives 4.3 nA at ss_cold 1.0 V and 519             with a wide PMOS diode; always-on total about     and ff_hot; ``ipd``: ``ipd_na``
       nA at tt; a resistor gives 235 nA at tt                     240 nA
R2     An unpowered MCU's pad diode to its own rail      serious   The datasheet requires a fail-safe open-drain     Datasheet pin table; not simulated
       clamps ``en`` at 0.34 to 0.58 V, below the                  pad on ``en`` (no junction to the MCU's rail)
       Schmitt's threshold, so cold start stalls
R3     The wake budget leaves out the 10 nA leak and     minor     Release budgeted at 15 us (58 us in all)          ``wake``: ``t_ens_us`` at ss_cold;
       the Schmitt's real threshold (14.4 us at                                                                      ``enin``: ``t_release_us``
       ss_cold, 1.05 V)
R4     A plain MOS threshold cannot hold 0.95 to 1.10 V  serious   POR held to what the system needs: rising 0.85    ``por``: rows por_rise and por_fall,
       rising and 0.70 to 0.85 V falling over corners              to 1.20 V, falling 0.60 to 0.85 V, every corner,  4 samples; ``wake``: ``vpd_v``
       (0.85 to 1.16 V and 0.64 to 0.875 V)                        4 samples; power-down storage at least 1.0 V
R5     A never-resetting POR is caught only if the       minor     ``por_leak`` (POR output over storage while       ``por``: ``por_leak``; ``coldstart``:
       latch happens to power up high; an unreset                  storage rises through 0.5 to 0.9 V) at most 0.1;  ``act_early``, ``vpor_v`` (row por_cold)
       ``act`` is flagged by nothing                               ``act_early`` held to 0; ``vpor_v`` held to the
                                                                   POR window
R6     The pin table still gives the old pull-up         minor     Datasheet pin table gives the ``rr_enin``         Datasheet
                                                                   figures
R7     The wake bench is near the 5-minute cap (about    minor     CPU time of each whole-top bench is recorded      CI wall time; datasheet run table
       9 s a cycle, 28 to 38 cycles)
=====  ================================================  ========  ================================================  ==========================================

The reviewer found sound: storage climbing after ``act`` cannot overtake ``en``; the power-down
sum fits at tt once the reference is budgeted; the wake charge term of 29 us; the sequences of
``run``, ``act``, ``rdy``, the latch and ``mon`` with the bias on ``mon``; bodies at storage,
whose PNPs add at most 3.4 us to the passive charge and leave power-down storage unchanged; and
the CI total of about 19 minutes on 8 cores.

5  Finding of the wake bench
============================

The wake bench showed one more fault of the plan. The change was reviewed by a reviewer who had
only the specification and the changed plan.

=====  ================================================  ========  ================================================  ==========================================
Id     Failing case                                      Severity  Fix                                               Covered by
=====  ================================================  ========  ================================================  ==========================================
W1     Wake-up at tt, 1.9 V peak: the first ``clk``      serious   ``act`` is set at the second ``clk`` edge after   ``wake``: ``pg_min_v`` 1.18 V against
       edge came 1.2 us after ``ok``, comparator N                 ``ok``; wake-up and cold start take one source    ``vpd_v`` 1.21 V (was 1.05 V); logic
       still reported on with ``inn`` at 0 V, and MP2              cycle more                                        bench sequence; ``wake`` ``err_pct``
       and MN2 shorted storage for 0.6 us (1.19 to                                                                   at most 1.2%
       1.06 V)
=====  ================================================  ========  ================================================  ==========================================

The reviewer of that change found the faults below. The fail-safe comparator of section 7
closed V1, V2 and V4; their status is in section 8.

=====  ================================================  ========  ================================================  ==========================================
Id     Failing case                                      Severity  Suggested fix                                     Covered by
=====  ================================================  ========  ================================================  ==========================================
V1     Worked through at ss_cold and 1.9 V peak, ``en``  serious   Tie the comparator's output node to its off       Not yet: ``wake`` at one release phase
       released at the worst source phase, the extra               state in power-down, so a slow sink fails safe,   reads 1.17% at ss_cold, 1.9 V; a sweep
       cycle leaves the period mean at 60 us about 4%              and return ``act`` to the first edge              of the release phase is not run
       short (8 + 5 + 20 + 29 = 62 us)
V2     One cycle of wait is not shown to cover the       medium    A settling budget and row at ss_cold from 1.0 V   Not yet
       comparators' settling at ss_cold from 1.0 V                 storage, or the fail-safe tie of V1
       storage (5 to 9.6 us of slewing alone)
V3     ``ok`` at 56% of final current, not 70%           low       Raise ``ok``'s threshold or restate the figure    Restated: the detector trips at 56%, ``ok``
                                                                                                                     follows after the MIM delay; ``biasstart``:
                                                                                                                     rows bias_ok_mm, bias_ok_low
V4     A ``clk`` rise when ``rr_clkin`` powers up can    low       Hold ``ok_seen`` clear for one ``clk`` low phase  Not yet: no bench pulses ``en`` briefly
       set ``ok_seen``, so ``act`` can follow 7.5 us               after ``run`` rises
       after ``run`` at another phase than ``inp``
       rising
=====  ================================================  ========  ================================================  ==========================================

The reviewer found sound: cold start at 125 us by the budget, power-down and POR sequences with
``ok_seen``, the counter and the reset.

6  Review of the first whole circuit
====================================

The first whole circuit on the schematic (three corners) was read again: its netlists, decks,
sign-off run and four release phases of the wake-up at ss_cold and 1.9 V peak. A reviewer with
only the specification and the revised plan then worked the cases below. Each changed the plan.

=====  ================================================  ========  ================================================  ==========================================
Id     Failing case                                      Severity  Fix                                               Covered by
=====  ================================================  ========  ================================================  ==========================================
L1     ``wake`` at ss_cold, 1.9 V peak: storage still    serious   Release from storage that drifts at most 2 mV a   ``wake``: ``vpd_drift_mv`` (row
       falls 19 mV a source period at the release, so              period. A last 4 kohm burst of the MCU before     pd_drift); ``vpd_v`` (row pd_storage)
       the power-down is not settled                               sleep takes storage to its power-down level, so
                                                                   80 us of power-down settle it
L2     ``loop``, tt, 2.0 V peak: reverse current peaks   medium    Reverse charge at most 25% of the forward charge  ``loop``: ``qrev_pct`` (row rev_charge,
       at 0.9 mA for 380 ns, about 25% of the forward              at every corner, printed                          4 samples); ``core``: ``qrev_pct``
       charge                                                                                                        (row core_qrev)
L3     ``enin`` and ``clkin`` ran only in ``make         medium    Own rows at the sign-off corners, and the POR     ``enin``: rows enin_pullup, enin_fall;
       crossings``, and the POR reference's start-up               reference's start-up with fast and slow ramps     ``clkin``: rows clk_rises, clk_falls;
       had no row                                                                                                    ``por``: row por_ref_start
X1     Serial wake-up at ss_cold from 1.0 V: ``en``      serious   Comparators held off until ``act``, ``act``       Recorded sweep of 8 release phases at
       13 us, ``ok`` 26.6 us, ``act`` at the next                  following a delayed ``ok`` with no ``clk`` wait,  three corners (``make wakesweep``);
       edge, 30 us of charge ends past 60 us                       bias start-up at power-down storage shortened     ``wake`` at the worst phase
X2     A worst phase found at one corner misses          serious   Sawtooth removed (X1); the phases swept at all    ``make wakesweep``; ``wake``
       another's by 3 us or more                                   three corners
X3     Source lost while active: ``act`` stays set       serious   ``act`` cleared when the bias is no longer ok;    ``dropout`` at three corners: rows
       below the blocks' 1.0 V floor, and a comparator             recovery on the source's return                   dropout_crowbar, dropout_pg
       left on shorts storage when the source returns
X4     A model of switches alone stays at the active     serious   The model has ``en``, ``run``, ``act``, ``pg``    ``model``: rows model_pce, model_wake_vst,
       level in power-down and sags at 1 kHz                       and the logic in Icarus, MOS diodes while         model_wake_vpd; ``make records``
                                                                   ``act`` is low, the ``ok`` lag, hysteretic        (``doc/runs/model_freq.txt``, which
                                                                   thresholds and the load switch                    shows ``pg`` dropping at 1 and 3 kHz)
X5     Reverse charge above 25% at the slowest           medium    Bounded as L2                                     As L2
       turn-off (475 ns at 1.9 V peak)
=====  ================================================  ========  ================================================  ==========================================

7  Findings on the fail-safe comparator and ``act`` change
==========================================================

Before the change was built, a reviewer with only the specification and the changed plan ran 28
short kit simulations of the bridge, both comparators and the bias, with ``act`` built from kit
MOS gates. The changed plan had the comparator's output tied to ground from ``run``, a series
switch in the input branch, an input-low clamp, and ``act = run & ok``.

=====  ================================================  ========  ================================================  ==========================================
Id     Failing case                                      Severity  Fix                                               Covered by
=====  ================================================  ========  ================================================  ==========================================
C1     ``run`` at the source peak, 1.9 V: ``out`` is     serious   ``out`` held low from ``run`` until ``act`` (NOR  ``wake``: ``crowbar_ma`` (row
       charged through the MOS-diode phase with no                 of ``runb`` and ``act`` in ``rr_cmp``); ``ok``    wake_crowbar); ``enpulse``:
       sink current, and ``act`` at ``ok`` turns the               delayed in ``rr_bias`` by a copy of the bias      ``crowbar_ma``; ``make wakesweep``
       switch on with its side low: 1.5 to 2.4 mA of               current charging a MIM capacitor, so that
       crowbar, storage 1.13 to 0.95 V                             ``act`` comes once the mirrors have settled
C2     The input-low clamp at L = 4 um conducts 43 to    medium    Clamp dropped                                     ``core``: turn-on and turn-off delays
       197 pA at ss_cold and acts only below 0.1 V
C3     The series PMOS with its gate at storage          minor     Series switch dropped; ``out`` stays tied to      ``wake``: ``vpd_v``
       conducts in the MOS-diode phase (1.6 to 18 uA                storage while ``run`` is low
       from ``in`` to ground)
C4     ``ok`` falls only at 0.69 to 0.86 V on a slow     medium    ``dropout`` at all three corners                  ``dropout``: rows dropout_crowbar,
       decay, below the 1.0 V floor                                                                                  dropout_pg
C5     A wider start-up injector starts the bias more    minor     Shorter injector instead                          ``biasstart`` at 1.0 V storage (make
       slowly (7.6 to 10.8 us at ss_cold, 1.0 V)                                                                     crossings); ``wake``
C6     ``dropout`` through 2 uA of quiescent runs 1.6    medium    50 kohm bench load on storage during the dropout  ``dropout`` CPU time in the landing
       to 2.8 ms of simulated time                                                                                   record
=====  ================================================  ========  ================================================  ==========================================

The reviewer found sound: the clamp's crossover current, the delays with settled bias (turn-on
at most 54 ns), the extra capacitance, the threshold's shift while the mirrors settle (later,
never earlier), the counter ignoring ``clk`` edges before ``ok``, a POR while active, and a
wake-up chain of 35 to 46 us at ss_cold and 1.9 V peak.

8  Review of the drawn core and the plan beyond the specification
=================================================================

The landing with the drawn core, the model, the logic's flow and the datasheet was read again:
a clean-clone CI run, the netlists, benches, records, layout plot and datasheet. One reading
audited the benches and documents for rows that could pass on a broken circuit, one read the
design as at a design review, and a reviewer with only the specification and the revised plan
worked the next steps through a behavioural model of the bridge. R10, R12, R14 and R16 concern
the comparator whose threshold switches with its state, which is the next step; they are listed
here and covered there.

=====  ================================================  ========  ================================================  ==========================================
Id     Failing case                                      Severity  Fix                                               Covered by
=====  ================================================  ========  ================================================  ==========================================
R1     ``diode_loop`` counted turn-ons over the whole    serious   Turn-ons counted in every source cycle, each      ``loop``: six ``turnons_per_cycle``
       window: 1, 1, 2, 0, 1, 1 in six cycles read 1               cycle's count printed on both sides               values a side (row diode_loop); test
                                                                                                                     loop-per-cycle in
                                                                                                                     ``tests/measure.test``
R2     ``iq_active`` passed with a dead macro (a bias    serious   The benches print the state over their window     ``iq``: rows iq_act_held, iq_ok_held;
       that never starts leaves about 142 nA)                                                                        ``ipd``: rows ipd_run_low,
                                                                                                                     ipd_run_low_fast; tests iq-dead and
                                                                                                                     ipd-run
R3     The dropout rows passed if the source was never   serious   The storage reached is printed against the        ``dropout``: row dropout_reach; test
       stopped                                                     level asked                                       dropout-never
R4     Recovery shown only from 0.9 V, with ``act`` set  serious   Storage drained by a switched bench sink and      ``dropout``: rows dropout_act,
       below the blocks' 1.0 V floor                               restored 30 mV above the POR's falling            dropout_pg, dropout_storage,
                                                                   threshold at the corner (a replica of rr_por in   dropout_crowbar; ``make dropoutsweep``
                                                                   the bench gives it); 0.95 and 0.85 V in a         (``doc/runs/dropout_sweep.txt``)
                                                                   recorded sweep
R5     ``rdy`` powered an unpowered MCU through its      serious   The ``rdy`` pin is ``rdy & pg``; the benches'     ``dropout``: row dropout_dead_rail;
       input clamp in a dropout                                    MCU inputs have a clamp junction to ``vout``      Icarus sequence (``rdy falls with pg``)
R6     Bias start-up had no mismatch row                 medium    Own rows over 8 samples from 0.9 V and 1.14 V     ``biasstart``: rows bias_start_mm,
                                                                   storage with ``run`` stepped                      bias_ib_mm, bias_ok_mm
R7     The pull-up window had no mismatch run            medium    8 samples on the pull-up and on the POR's         ``enin``: row enin_pullup_mm;
                                                                   reference                                         ``por``: row por_ref
R8     The wake sweep and the whole-macro crossings      medium    Both rerun on the current tree, every measure     ``make wakesweep``
       predated blocks of the wake-up path                         preset in each phase                              (``doc/runs/wake_sweep.txt``); ``make
                                                                                                                     crossings-macro``
R9     Storage passes 1.95 V at light load               minor     Storage's maximum printed at 200 kohm             ``make lightload``
                                                                                                                     (``doc/runs/light_load.txt``)
R10    The substrate PNP under the bridge PMOS has no    medium    Rings around the bridge halves                    Next step: core layout
       collector
R11    The model's fixed parameters were described as    minor     Each fixed parameter named in the datasheet with  Datasheet, section 11
       measured                                                    its reason
R12    A raised turn-off threshold opens the switch      critical  On-state threshold only after ``in - vst`` has    Next step: ``loop``
       right after it turns on                                     risen above it
R13    A floor on ``act`` has no window                  serious   No floor; comparators fail-safe with ``act`` set  ``dropout``: rows dropout_act,
                                                                   down to the POR's falling threshold               dropout_crowbar
R14    The lag's worth of threshold exceeds the peak of  serious   On-state threshold about +3 mV                    Next step: ``loop``, ``core``
       ``in - vst``
R15    The CI budget could not close with the new        medium    A CPU table per bench; sweeps as recorded make    ``doc/runs/ci_cpu.txt``
       measures                                                    targets; the POR bench's step coarsened
R16    At 10 kHz, 10 nF cannot hold storage near         medium    10 kHz runs use 100 nF                            Next step: ``loop`` at 10 kHz
       active
=====  ================================================  ========  ================================================  ==========================================

9  Status of the serious findings
=================================

The figures below are from the sign-off run of a clean clone of commit 5f2800c (``.ci/run``),
with the drawn core, bias and monitor extracted in every whole-macro bench, unless a recorded
run is named.

=====  =========================================================================================
Id     Shown by
=====  =========================================================================================
O1     ``loop``: one turn-on in every one of six cycles on each side in all 36 runs (3 corners,
       3 amplitudes, 4 samples)
O2     ``wake``: error of the period mean 0.04 to 0.25% over the corners and amplitudes
M1     ``wake``: ``pg_min_v`` at least 1.127 V (ss_cold, 1.9 V) across power-down and wake-up
M2     ``make powerloss`` (``doc/runs/powerloss_tt.txt``, tt, drawn blocks extracted): input
       removed in power-down, the POR fell at 0.777 V and ``pg`` was lost; ``pg`` came back
       51 us after the input returned
M3     ``wake``: ``pg_min_v`` as M1; ``enpulse``: ``pg_min_v`` at least 1.535 V through 1 us
       and 5 us enable pulses
B1     ``wake``: ``vpd_v`` at least 1.139 V against POR falling of 0.69 to 0.84 V
B2     ``coldstart``: ``pg`` at 71.3 us at worst (ss_cold, 1.9 V)
S3     ``coldstart``: ``pg_early`` 0, ``act_early`` 0 (overlap 0 ns); ``por``: ``por_leak`` at
       most 0.042
W1     ``wake``, ``enpulse``, ``dropout``: ``crowbar_ma`` 0 at every point
V1     Closed: the worst of eight release phases at each corner (``make wakesweep``,
       ``doc/runs/wake_sweep.txt``) reads at most 0.25%, and CI's ``wake`` runs that phase
       (0.625 of a period)
V2     Closed: the comparators report off until ``act``, ``ok`` follows a copy of the bias
       charging a MIM capacitor, and no crowbar current appears at any of the 24 release
       phases of ``make wakesweep``
V4     Closed: ``act`` no longer counts ``clk`` edges; the counter is cleared until ``act``, so a
       power-up edge of ``rr_clkin`` is not counted (Icarus bench)
L1     ``wake``: ``vpd_drift_mv`` at most 0.92 mV a period (row pd_drift)
X1     ``wake`` at the worst of the recorded release phases, at every corner and amplitude:
       error at most 0.25%
X3     ``dropout`` at three corners, restored 30 mV above the POR's fall: ``pg`` and ``act``
       back, storage within 0.02%, no crowbar; ``make dropoutsweep`` adds 0.95 and 0.85 V
R1     ``loop``: 432 per-cycle counts of 1; test loop-per-cycle reads 1, 1, 2, 0, 1, 1
R2     ``iq`` and ``ipd``: ``act_held``, ``ok_held`` and ``run_low`` 1; test iq-dead reads 0
R3     ``dropout``: storage reached within 0.06 mV of the level asked; test dropout-never
R4     ``dropout``: rows dropout_act, dropout_pg, dropout_storage, dropout_crowbar met at every
       corner; ``make dropoutsweep`` met them at every level
R5     ``dropout``: ``vout`` at most 31 mV while ``pg`` is low, against 0.1 V; test dropout-short
       reads 0.3 V on the rail as 0.3
R6     ``biasstart``: start 0.81 to 4.68 us from 0.9 and 1.14 V over 8 samples a corner, after
       the start-up was mended (``doc/failures.rst``)
R7     ``enin``: pull-up 67 to 184 nA over 8 samples a corner, after the POR reference was
       mended in a third attempt (``doc/failures.rst``)
L2     ``loop`` and ``core``: reverse charge 18.5 to 31.1% against the 25% budget after three
       attempts (X5 too); on the pending list
=====  =========================================================================================

Still open: the unpowered pad clamp of M2, which no bench models, and the reverse charge of L2.
They are listed in the pending list.

10  Later findings
==================

The findings below came from later readings of the logic and the documents.

=====  ================================================  ========  ================================================  ==========================================
Id     Failing case                                      Severity  Fix                                               Covered by
=====  ================================================  ========  ================================================  ==========================================
F1     A reset held from time zero left the RTL's        minor     Counter and ``ready`` in kit flip-flops with a    ``logic``: Icarus power-on case (row
       ``mon``, ``pg`` and ``rdy`` unknown                         level reset                                       logic_reset)
F2     Four datasheet statements held under fewer        minor     Power-good minimum withdrawn; ``en`` threshold,   Datasheet sections 5, 7 and 12;
       conditions than they claimed                                ``clk`` edge and cold-start storage restated      README results
                                                                   with their conditions
=====  ================================================  ========  ================================================  ==========================================

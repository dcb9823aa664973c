=======================================================
rattle-rect: active full-wave rectifier for SKY130
=======================================================

1  Description
==============

rattle-rect is a hard macro for a SKY130 energy-harvesting microcontroller. It rectifies a
floating 100 kHz source into an off-chip storage capacitor, starts itself from empty storage,
and connects the MCU's rail through a PMOS load switch once power-good is asserted. An enable
input puts it into a power-down state in which power-good and the switch hold their state, and
a wake-up returns it to active rectification in a defined sequence.

The bridge has a cross-coupled NMOS lower half and two PMOS active diodes. Each active diode is
driven by a continuous-time common-gate comparator whose input branch is fed from the source
terminal that it watches, not from storage (section 9). While its side of the bridge is low, the
comparator's input branch is off and draws nothing; only its reference branch draws from
storage. With the comparators off, in cold start and in power-down, each
PMOS gate is tied to storage, and the upper half is two MOS diodes with no path from storage back
into a source at rest.

Features:

- PCE of 93% or more at every corner on the extracted blocks, quiescent current included
- Cold start from empty storage to power-good within 300 us
- Active quiescent current of about 1.9 uA and power-down current of about 160 nA at 1.8 V
- Power-good monitor with a MOS threshold that tracks process, 0.95 to 1.65 V rising, with
  80 to 250 mV of hysteresis
- Power-down through a fail-safe enable input, with power-good and the load switch held
- Wake-up to within 2% of the active storage level within 60 us
- Core (bridge and comparators), bias and power-good monitor drawn in Magic from the kit's
  device generators, 19346 um2 in all
- Verilog-A model for OpenVAF, with its parameters taken from the block benches of the corner
  that it runs at, within 1.1 points of the transistors' PCE at tt
- Recovery from a source lost while active, down to just above the POR's falling threshold

2  Block diagram
================

The macro contains the drawn core, the always-on POR and enable input, the bias, monitor and
clock input that run with the logic's ``mon`` and ``run``, the control logic in kit cells, and
the load switch.

::

              +---------------- rr_core (drawn) -----------------+
 inp ---+-----| rr_bridge  MN1 MN2 cross-coupled nfet_01v8_lvt   |----+---- vst (storage)
 inn ---+-----|            MP1 MP2 pfet_01v8 active diodes       |    |
        |     | rr_cmp x2  common-gate comparators, gate drive   |    |   rr_lsw ---- vout
        |     +--------------------------------------------------+    |     ^ pg
        |            ^ ibp ibn       ^ run act                        |     |
        +-- rr_clkin -- clk ------> rr_ctrl (kit cells) -- pg rdy ----+-----+
                                     ^ por_n  ^ ens  ^ ok  ^ pgr
            rr_por (always on) ------+        |      |     |
            rr_enin (always on) <-- en -------+      |     |
            rr_bias (on with mon) -- ibm ------------+-- rr_pgmon (on with mon)

3  Pins
=======

The macro ``rr_top`` has the pins below. Every signal pin is in the storage domain.

========  =========  ==========================================================================
Pin       Direction  Function
========  =========  ==========================================================================
inp, inn  input      Source terminals. The source floats and is connected through 200 ohm.
vst       supply     Storage capacitor and supply of every block.
gnd       supply     Ground and substrate.
vout      output     MCU rail behind the PMOS load switch.
en        input      Enable, pulled up from storage with a Schmitt input. Low is power-down.
pg        output     Power-good. It is frozen from power-down until a wake-up completes.
rdy       output     The wake-up has completed, ``pg`` follows the monitor and is high.
========  =========  ==========================================================================

4  Operating conditions
=======================

The macro is specified under the conditions below. The rows that it still misses there are
listed in section 13.

=================================  ======================  =====================================
Parameter                          Range                   Note
=================================  ======================  =====================================
Source amplitude                   1.9 to 2.1 V peak       Differential, floating, through 200 ohm
Source frequency                   100 kHz                 Transistor runs at 100 kHz only (section 7)
Storage capacitor                  10 nF
Storage voltage                    1.6 to 1.95 V           In operation
Temperature                        0 to 70 C
Load on vout                       20 kohm                 Behind the load switch
Load on en                         1 pF, 10 nA             Fail-safe open-drain driver
Load on pg, rdy                    1 pF each               MCU inputs on vout
=================================  ======================  =====================================

5  Electrical characteristics
=============================

The figures below are from the clean-clone CI run of commit cc7cb03 (``.ci/run``, that is
``signoff run`` on ``signoff/rattle.toml``, ``rr_core.toml``, ``rr_bias.toml`` and
``rr_pgmon.toml``). Every whole-macro bench, and the pgth and biasstart block benches, run the
netlists extracted from the drawn core, bias and monitor (capacitance only). The POR, enable
input, clock input and load switch are schematics with estimated wire loads, and the logic is
kit cells with their extracted capacitance. The three corners are tt (1.8 V, 27 C), ss_cold
(ss, 1.6 V, 0 C, slow passives) and ff_hot (ff, 1.95 V, 70 C, fast passives). Min and max are
over the corners and the conditions named; typical is tt at 2.0 V peak where the source bears
on the figure. Unless noted, the source is 1.9 to 2.1 V peak at 100 kHz through 200 ohm, with
10 nF of storage and 20 kohm on ``vout``. "Extracted" names the drawn blocks that the bench
ran.

======================================  ==============================  ======  ======  ======  ====  ==================================
Parameter                               Conditions                      Min     Typ     Max     Unit  Source
======================================  ==============================  ======  ======  ======  ====  ==================================
PCE                                     quiescent included              93.2    94.3    94.3    %     extracted blocks, pce
Power-good from empty storage           ``en`` to its pull-up                   61.3    71.3    us    extracted blocks, coldstart
Storage error 60 us after ``en`` rises  settled power-down, release     0.04    0.07    0.25    %     extracted blocks, wake
                                        phase 0.625 of a period
Active quiescent current                1.8 V, no input, no load                1.88            uA    extracted blocks, iq
Power-down current                      1.8 V, input at rest, no load           156             nA    extracted blocks, ipd
Power-down current, ff_hot              same                                    282             nA    extracted blocks, ipd
Power-good rising threshold             16 mismatch samples a corner    1.167   1.313   1.463   V     extracted bias and monitor, pgth
Power-good hysteresis                   same                            146     167     184     mV    extracted bias and monitor, pgth
POR rising threshold                    4 samples, 2.5 us and 1 ms      0.974   1.046   1.168   V     schematic, por
                                        ramps
POR falling threshold                   same                            0.686   0.795   0.839   V     schematic, por
POR reference current                   8 samples, 2.5 us ramp          14.5            39.8    nA    schematic, por
Storage at POR release, cold start                                      0.989   1.064   1.101   V     extracted blocks, coldstart
Settled power-down storage              20 kohm load                    1.14    1.28    1.45    V     extracted blocks, wake
``en`` pull-up current                  ``en`` held low                 85.2    112.5   152.1   nA    schematic, enin
``en`` pull-up current                  8 mismatch samples a corner     67.0            184.4   nA    schematic, enin
``en`` pull-up start                    8 samples, 2 us storage ramp    4.7             13.5    us    schematic, enin
``en`` falling threshold                ``en`` pulled low by the        0.264   0.274   0.275   V     schematic, enin
                                        driver, read as ``ens`` falls
``en`` release to ``ens``               1 pF and 10 nA on the pin       4.98    7.52    10.9    us    extracted blocks, wake
Bias start after ``run``                1 us and 100 us storage ramps   0               1.36    us    extracted bias, biasstart
Bias start after ``run``                0.9 and 1.14 V storage, 8       0.81            4.68    us    extracted bias, biasstart
                                        samples
Bias current after ``run``              same                            46.1            113.8   nA    extracted bias, biasstart
Bias to ``ok``                          1.14 V storage, 8 samples       2.11            7.19    us    extracted bias, biasstart
Bias to ``ok``                          0.9 V storage, 8 samples        3.33            13.5    us    extracted bias, biasstart
Comparator turn-on                      after forward current starts    48.6    51.0    54.4    ns    extracted core, core
Comparator turn-off                     after the current reverses      428     464     496     ns    extracted core, core
Reverse charge against forward charge   4 mismatch samples              18.7            31.1    %     extracted blocks, loop
Dropout, storage at the restore         30 mV above the POR's fall      0.722   0.780   0.801   V     extracted blocks, dropout
Dropout, ``vout`` while ``pg`` is low   MCU inputs clamped to ``vout``  28              31      mV    extracted blocks, dropout
Load-switch on-resistance               storage at the corner's supply  26.3    30.2    39.2    ohm   schematic, lsw
``clk`` edge, 20 to 80%                 three flip-flops, no wire load  65      65      82      ps    schematic, clkin
======================================  ==============================  ======  ======  ======  ====  ==================================

Power-good follows the fourth ``clk`` rising edge after ``act``, so the time moves in steps of
one source period. The whole-macro benches run at ngspice's default charge tolerance
(``chgtol``), so a kit flip-flop in them can change state with no ``clk`` edge. In the run
above, the coldstart run at ff_hot and 1.9 V peak set ``ready`` at the second ``clk`` edge after
``act`` (power-good at 31.2 us), because ``count_1`` changed state at a falling edge. The same
deck with ``chgtol=1e-16`` sets it at the fourth edge, at 51.2 us. A slowly falling ``en`` trips
higher, at the input's static threshold of 0.36 V (ff_hot) to 0.46 V (ss_cold). The reverse
charge misses the 25% that the design's budget allows (section 13); PCE holds at 93% or more
with it. The typical pg thresholds and ``en`` figures are the model bench's tt values from the
same run (nominal device, no mismatch). After a dropout the source returned at every corner with
no crowbar current, ``act`` and ``pg`` back and storage within 0.02% of its level before the
drop.

6  Control sequence
===================

The logic ``rr_ctrl`` sequences the blocks from five inputs (``por_n``, ``en`` through its
Schmitt input, ``clk`` from the source, the bias's ``ok`` and the monitor's ``pgr``). Its states
are given below.

===========  ================================================================================
Signal       Behaviour
===========  ================================================================================
run          ``en`` and ``por_n``. Turns on the comparators' bias path and the clock input.
act          ``run`` and ``ok``. Releases the comparators; cleared at once by ``run`` or ``ok``
             falling, which returns both PMOS gates to storage.
ready        Set at the fourth ``clk`` rising edge after ``act``; clear while ``act`` is low.
pg           Kit latch: reset by ``por_n`` low, transparent while ``ready`` is high, held
             otherwise.
rdy          ``ready`` and ``pg``, so that the pin falls with ``pg`` and never drives an MCU
             input while the MCU's rail is off.
mon          ``run`` or ``ready`` through two kit delay cells. Turns on the bias and the monitor
             and outlasts ``ready``, so that the latch closes before ``pgr`` can fall.
===========  ================================================================================

In a cold start storage first charges through the MOS diodes of the upper half. The POR
releases ``por_n``, the enable input releases ``ens`` once its pull-up has charged the pin,
the bias raises ``ok``, and ``act`` follows. The comparators then run the active diodes, and
four source cycles later ``ready`` opens the power-good latch, which closes the load switch when
storage is above the monitor's rising threshold. Power-down (``en`` low) clears ``run`` and
``act`` at once; ``ready`` falls, the latch holds ``pg`` and the switch, and ``mon`` then turns the
bias and monitor off. Storage settles at the level that the MOS diodes keep against the load. A
wake-up repeats the start from ``en``'s release.

The timing diagram below is a record of the Verilog-A model at its tt parameters (``make
records``, ``model/model_sequence.sp``): cold start from empty storage, power-down at 200 us and
wake-up at 300 us, at 2.0 V peak and 100 kHz with the 20 kohm load.

.. image:: plots/sequence.png

7  Integration rules
====================

- ``en`` must be driven by a fail-safe open-drain pad that has no junction to the MCU's own
  rail, so that an unpowered MCU leaves ``en`` to the pull-up. Its net may load the pin with at
  most 1 pF and 10 nA of leakage. A pad with a clamp to an unpowered rail holds ``en`` below
  the Schmitt threshold, and the macro then never leaves power-down (not modelled in any
  bench).
- ``pg`` and ``rdy`` may each drive 1 pF, an MCU input on ``vout`` with a clamp to that rail.
  Both are low whenever the switch is open, so neither feeds the rail through the clamp.
- With no input, a wake-up does not complete. ``rdy`` stays low and ``pg`` stays frozen until
  the input returns or storage falls below the POR's falling threshold, which clears ``pg``.
- A source that stops while the macro is active lets storage fall through the load. The
  monitor opens the switch near 1.15 V, and ``pg`` and ``rdy`` fall together. A source that
  returns at any storage above the POR's falling threshold finds the comparators fail-safe:
  ``make dropoutsweep`` (``doc/runs/dropout_sweep.txt``, drawn blocks extracted, 1.9 V peak)
  restored it at 0.95 V, 0.85 V and 30 mV above the POR's fall (0.72 V at ff_hot, 0.78 V at
  tt, 0.80 V at ss_cold) with no crowbar current, ``act`` and ``pg`` back and storage within
  0.02% of its earlier level, and ``vout`` at most 31 mV while ``pg`` was low. ``ok`` never
  fell before those levels, so ``act`` stayed set through every dropout.
- At light load storage rises above the specification's 1.95 V. At ff_hot and 2.1 V peak its
  peak passes 1.95 V for loads above about 33 kohm and its mean for loads above about 70 kohm
  (``make lightload``, ``doc/runs/light_load.txt``: peak 1.934, 1.973, 1.987 and 1.995 V at 20,
  50, 100 and 200 kohm). Storage also passes 1.95 V in a cold start at the top of the source
  range, while the switch is open, and the switch closes onto it.
- Storage outside 1.6 to 1.95 V and loads other than 20 kohm are not covered by the
  specification's rows. With storage at 1.0 V the load switch measures 105 ohm (ff_hot) and
  498 ohm (ss_cold) on the schematic (``make crossings``, ``doc/runs/crossings.txt``).
- Transistor runs cover 100 kHz only. Below about 10 kHz with 10 nF the model's record shows
  the comparators keeping their switches closed against reverse current, storage following
  the source down each half-cycle and power-good dropping every cycle (section 8). No
  transistor run at those frequencies is kept.

8  Typical curves
=================

The transistor curves below were written by ``make plots`` from the figures of the clean-clone
CI run of commit 5f2800c and from bench runs at tt and 2.0 V peak with the drawn blocks
extracted, on that tree. The logic was recoded after it, with the same cells and function. The model's curves were written by ``make records`` at the model's tt parameters of an
earlier tree, before this release's changes to the bias and the POR, and were not rerun. Each
plot's title says which.

PCE against source amplitude at every corner (transistors, extracted blocks, pce rows of the CI
run):

.. image:: plots/pce.png

PCE and mean storage against source frequency (Verilog-A model, ``doc/runs/model_freq.txt``).
At 1 and 3 kHz the switches stay closed against reverse current, storage follows the source
down each half-cycle and power-good drops every cycle (section 7); from 10 kHz power-good holds:

.. image:: plots/model_freq.png

Cold start from empty storage, on to the load switch closing and the rail settling
(transistors, extracted blocks, coldstart bench at tt):

.. image:: plots/coldstart.png

Wake-up from settled power-down (transistors, extracted blocks, wake bench at tt):

.. image:: plots/wake.png

Power-good thresholds of every mismatch sample at the three corners (extracted bias and
monitor, pgth rows of the CI run):

.. image:: plots/pgth.png

An MCU waking every 2 ms for a 10 us burst of 4 kohm, asleep on 200 kohm with the macro in
power-down between bursts (Verilog-A model, ``doc/runs/model_mcu.txt``). Over 20 bursts the
source delivered 734 nJ and the load took 583 nJ (79%), storage stayed between 1.38 and 1.91 V,
and ``pg`` stayed high:

.. image:: plots/model_mcu.png

9  The active-diode comparator
==============================

Each PMOS switch is driven by a common-gate comparator that compares its source terminal
(``in``, that is ``inp`` or ``inn``) with storage. Four reference units carry the bias from
storage and set the gate of ten input units, whose sources sit on ``in`` itself. Their current
is drawn from the source terminal, not from storage, and flows only while ``in`` is within a
threshold of storage. While that side of the bridge is low the input branch is off and draws
nothing at all, so the comparator of the idle side costs only its reference branch. Ten input
units against eight sink units put the static threshold about 13 mV below zero (tt), so that
the switch opens only on reversed current over mismatch.

::

                vst                        in (inp or inn)
                 |                          |
          +------+------+            +------+------+
          | 4 reference |            | 10 input    |   pfet_01v8 4.5/0.25, sources on in
          | units, diode|---- ref ---| units       |   (current from the source terminal)
          +------+------+            +------+------+
                 | ref                      | out
          +------+------+            +------+------+        +------------+     +-------+
          | 4 sinks     |            | 8 sinks     |--out-->| 2 inverters|---->| NAND  |--> g
          | nfet 1.06/8 |            | nfet 1.06/8 |        +------------+     | act   |    (PMOS gate)
          +------+------+            +------+------+                           +-------+
                 |                          |
                gnd                        gnd

Until ``act`` rises, the NAND holds ``g`` at storage (the switch is a MOS diode), ``ref`` is tied
to storage and ``out`` is held low, so that no switch can turn on against the lower half while
the mirrors settle.

10  Layout
==========

Three blocks are drawn in Magic from the kit's device generators, each by its own script, and
written into ``build/layout`` by ``make``. Each passes the kit's KLayout DRC deck and Magic's
full rules with no error and matches its schematic in netgen, in its own sign-off configuration
of the CI run of section 5. Their figures are given below.

==========  ===================  ============  ========  ========  =======================
Block       Script               Size (um)     Area      Wiring    LVS devices
==========  ===================  ============  ========  ========  =======================
rr_core     layout/rr_core.tcl   82.3 x 76.7   6317 um2  709 fF    58, after merging
rr_bias     layout/rr_bias.tcl   82.7 x 43.9   3632 um2  362 fF    41, after merging
rr_pgmon    layout/rr_pgmon.tcl  69.2 x 135.8  9397 um2  245 fF    25, after merging
==========  ===================  ============  ========  ========  =======================

The core's comparator is drawn once (``layout/cmp.tcl``) and placed twice, mirrored, at the top
left and right; within it the reference and input units share one common centroid with dummies
at its ends, and so do the NMOS sinks. The bridge (``layout/bridge.tcl``) lies below, with
multi-finger devices, metal3 straps for the 10.5 mA peak current and guard rings between it and
the comparators.

The bias interdigitates the beta multiplier's PMOS units in one row with dummies at its ends:
MP1 sits between the two detector copies at the centre of the eight MP2 units, which have two
wells of their own at ``vr``, and the output and ``ok`` copies stand at the ends. The NMOS units
share a row on ``vgn``. The 1.05 Mohm resistor is 28 identical res_high_po units with a dummy
at each end, under the 0.88 pF MIM capacitor of ``ok``'s delay. A p+ ring at ``gnd`` surrounds
the block, and the ``vst`` tap bar of the PMOS row is the n-well ring along its top edge.

The monitor's divider is 78 identical 100 um res_high_po units in one serpentine with a shorted
dummy at each end, tapped at the schematic's fractions (34 and 69 units from ``gnd``). The
threshold device and its reference share one common-centroid row with the bias devices (D B T
H R H T B D), and the PMOS mirror pair is drawn A B B A between dummies. A p+ ring at ``gnd``
surrounds it. The plots below are written by ``make plots`` (``doc/plots/layout.py``) from the
built GDS.

.. image:: plots/rr_core_layout.png

.. image:: plots/rr_bias_layout.png

.. image:: plots/rr_pgmon_layout.png

11  Verilog-A model
===================

``model/rr_model.va`` describes the analog blocks for OpenVAF as continuous-time equations, and
``model/rr_model.spice`` joins it to the logic, which runs in Icarus through ngspice's
``d_cosim`` with one input and one output vector. ``make`` compiles both into ``build/model``.

Each PMOS active diode is a conductance that follows a ``tanh`` of its comparator's input,
lagged by a first-order ``ddt`` lag (faster when the input rises, so that a step crosses the
threshold ``td_on`` or ``td_off`` after the input does) and shifted by the measured threshold.
Switch conductance and threshold follow storage along a line through their values at the
benches' storage and at 1.4 V. While ``act`` is low the PMOS is a MOS diode, ``k_d (v -
vt_d)^2``. The lower half is two gate-driven conductances, each gated by the other input. The
model also has the quiescent currents of the active and power-down states, ``ok`` rising
``t_ok`` after ``mon`` and falling at once, hysteretic POR, monitor, enable and clock
thresholds (each a bistable ``ddt`` state), the enable pull-up and the load switch.

The ``model`` bench (``model/model_bench.tcl``) takes every parameter at its corner from block
benches run through the corner's models and netlists (``model/decks.tcl``, tested in
``tests/model.test``), then runs the model and the transistors with the extracted core on the
same PCE and wake-up stimuli. The parameters below are from the model bench of the same CI run, at tt.

===========================  ============  ======================================================
Parameter                    tt            Block bench
===========================  ============  ======================================================
ron_p, ron_p_low             21.3, 31.3    switch: P switch at 2 mA, storage 1.8 and 1.4 V (ohm)
ron_n                        11.9          switch: lower NMOS at 2 mA, gate at 1.84 V (ohm)
vos_on, vos_off              -13.3         cmp: thresholds of ``in - vst``, 0.5 mV/us sweep (mV)
vos_on_low, vos_off_low      -9.7, -9.9    cmp at 1.4 V storage (mV)
td_on, td_off                43.6, 145     cmp: delays after a 50 mV step (ns)
vt_d, k_d                    0.537, 40.6   diode: MOS-diode fit at 0.6 and 0.8 V (V, mA/V2)
iq_act, iq_pd                1.88, 0.156   iq and ipd (uA)
ron_lsw                      30.2          lsw (ohm)
pg_rise, pg_fall             1.31, 1.15    pgth (V)
por_rise, por_fall           1.05, 0.80    por, 1 ms ramp (V)
en_rise, en_fall             0.55, 0.27    enin (V)
ipu                          112           enin (nA)
t_ok                         3.42          biasstart, 1 us ramp, ``run`` 20 us later (us)
===========================  ============  ======================================================

The parameters below are fixed in the model and taken from no bench. Each is named with the
reason it may stay fixed.

===========================  ============  ======================================================
Parameter                    Value         Reason
===========================  ============  ======================================================
v_ok                         0.75 V        Storage below which ``ok`` falls. The bias's ``ok``
                                           falls at 0.69 to 0.86 V, below the 1.0 V floor of every
                                           record but the power-loss one, where the POR clears the
                                           logic at about the same level.
clk_rise, clk_fall           0.58, 0.42    ``rr_clkin``'s thresholds as fractions of storage. The
                                           model only counts ``clk`` edges, one each way a cycle
                                           (rows clk_rises, clk_falls), and a threshold moves an
                                           edge by less than 1% of a period.
vt_n                         0.35 V        Threshold of the lower half's lvt NMOS. ``ron_n`` is
                                           measured at the gate voltage ``vg_ref``; ``vt_n`` only
                                           shapes the conductance while the gate passes through
                                           the source's zero crossing.
vw                           3 mV          Width of the comparator's ``tanh`` step, below the
                                           measured thresholds' magnitude, so that a switch is
                                           either on or off at every crossing.
c_in, c_en, is_j, t_state    2 pF, 0.2 pF, Node capacitances, the bridge's junction diodes and the
                             1 fA, 20 ns   settling of the hysteretic states: numerical aids of
                                           the ``ddt`` lags that no row is sensitive to.
===========================  ============  ======================================================

The comparator's threshold follows storage along a line through its values at the benches'
storage and at 1.4 V, and is clamped to 50 mV either side of zero, about four times the
measured thresholds, because that line is extrapolated down to 0.7 V in a power loss.

The model's agreement with the transistors is given below, from the same run.

======================================  ===========  ===========  ===========  ==========
Figure                                  Transistors  Model        Difference   Limit
======================================  ===========  ===========  ===========  ==========
PCE, 100 kHz, 2.0 V peak                94.30%       95.39%       1.09 points  3 points
Storage 60 us after ``en`` rises        1.8044 V     1.8089 V     4.5 mV       18 mV
Settled power-down storage              1.2809 V     1.2864 V     5.5 mV       30 mV
======================================  ===========  ===========  ===========  ==========


Records too long for CI run the model at its tt parameters (``make records``, kept in
``doc/runs``). Their plots are in section 8.

12  Control logic
=================

``rtl/rr_ctrl.sv`` is synthesised to kit cells by ``rtl/synth.tcl`` for the transistor benches
(``rtl/ctrl_spice.tcl`` writes its SPICE netlist). Its self-checking bench
(``rtl/logic_bench.tcl``) runs the RTL and the gate netlist through a sequence and reset test in
Icarus, and through a power-on test in which ``por_n`` and ``en`` are low from before time zero
and every output is sampled for unknowns every 100 ns, then runs the RTL inside the Verilog-A
model (``rtl/logic_bench.sp``) through cold start, power-down with ``pg`` held, wake-up, a 1 us
``en`` pulse, loss of the input in power-down until the POR falls, and a POR while active, with
62 timed checks of the events of section 6. The kit's functional models give the two delay cells
no delay, so this bench can check only that ``mon`` never falls before ``ready``; the transistor
benches (wake, enpulse) carry the cells' real delay.

The stock OpenROAD flow (``flow/run.tcl``, ``flow/config.mk``, ``flow/rr_ctrl.sdc``) places and
routes ``rr_ctrl`` on sky130hd in a 50 x 50 um die, repairing at the slow
(``ss_n40C_1v60``) and fast (``ff_100C_1v95``) Liberty corners, the kit's nearest to the
specification's 0 and 70 C, with a 5% derate. The clock is constrained at a 5 us period, twice
the 100 kHz source, which covers a source above its range and a ``clk`` phase shortened by the
clock input's hysteresis. Its 0.1 ns input transition is faster than ``rr_clkin``'s edge in the
macro, where ``clk`` also carries 10 fF of wire, so the slack figures assume a sharper clock
than the macro's. With storage at 1.0 V, below the slow Liberty's 1.60 V, that edge is 0.94 ns
at ss_cold (no wire load) in ``make crossings``, on the schematic. No Liberty of the kit
reaches that supply, so the flow does not judge it. The
inputs from the analog blocks are asynchronous to ``clk`` and are bounded to 10 ns instead.
The routed result has no routing, antenna, slew, capacitance or fanout violation, a worst
setup slack of 5.998 ns and a worst hold slack of 0.190 ns over both corners (flow bench of
the CI run). The flow adds output buffers for the 1 pF loads, so its netlist differs from the
one that the transistor benches simulate.

13  Verification status
=======================

The specification's rows and the project's own rows are judged by ``signoff run`` in CI. In the
run of section 5 every row was met except the two below, which stand in ``signoff/pending``
after three recorded attempts (``doc/failures.rst``). The runs of ``rattle.toml`` and
``rr_core.toml`` end in SIGNOFF OPEN, which means that everything that failed is on the pending
list and is not a sign-off; ``rr_bias.toml`` and ``rr_pgmon.toml`` end in SIGNOFF PASS.

==========================  ==========  ============================  ===========================
Row                         Limit       Measured                      Status
==========================  ==========  ============================  ===========================
rev_charge (loop)           25%         18.7 to 31.1%                 missed, three attempts
core_qrev (core alone)      25%         23.7 to 28.1%                 missed, three attempts
==========================  ==========  ============================  ===========================

The five planted faults were caught in the same run: the load switch's gate taken from ``pg``
(row lsw_ron), the comparator N placed without its mirror (LVS of the core), the bias's ``ok``
timing copy sized at a tenth of its width in the schematic and the layout script (row
model_t_ok, a figure of the model), a free-running wake-up counter in ``rtl/rr_ctrl.sv`` (row
logic_bench) and the monitor's divider tap taken one unit off (LVS of the monitor). The other
open items of ``signoff/pending`` are the behaviour below 10 kHz (section 7), the ``en`` pad
clamp that no bench models, the load switch's resistance at 1.0 V storage, the clearing of
``act`` by ``ok`` in a dropout, which no transistor run reaches before the POR's falling
threshold, and the whole-macro benches' default charge tolerance, at which a flip-flop of the
logic can change state with no ``clk`` edge (section 5).

The CI run took 44 min 38 s on 8 cores and 312 CPU minutes, against 196 CPU minutes for the
run of commit 5f2800c. The core bench, which simulates no logic, took 1.5 times as long as in
that run, and the pce bench at tt took the same CPU time on both trees run side by side, so
the change did not raise the cost. It is over the 200-minute budget of a
2-core machine. ``doc/runs/ci_cpu.txt`` gives the CPU minutes of each bench, from the run
folders of that run.

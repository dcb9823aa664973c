===========================
rattle-rect design failures
===========================

1  Blocks
=========

Each failure below was met while the first cut of a block was designed. Its cause and fix are
given, or the reason it is still open.

=================  ======================================  ======================================  ======================================
Block              Symptom                                 Cause                                   Fix
=================  ======================================  ======================================  ======================================
rr_cmp             Turn-off 345 to 425 ns against a        ``in - vst`` ramps at about 40 mV/us,   Open. The reverse charge is about 20%
                   150 ns budget                           so a threshold of -(3 sigma + 3 mV)     of the forward charge and costs about
                                                           needs about 240 ns on its own           1.3 points of PCE at the pins
rr_cmp             Pair sigma 5.4 mV, threshold -4.5 mV    Too little gate area in the input pair  4 + 10 units of 4.5 um, sigma 2.2 mV,
                   at tt and 0 mV at ss_cold               (pfet Avt about 6.5 mV um)              threshold -10 to -20 mV
rr_cmp             2.7 uA from ``in`` to ground with       ``out`` tied to ground, so the input    ``out`` tied to storage, where that
                   ``run`` low and the source running      units conducted whenever ``in`` rose    current charges storage
rr_bias            Core current 181 nA, not 100 nA         Resistor from the weak-inversion        Resistor set from simulation,
                                                           formula, device in moderate inversion   1.05 Mohm
rr_bias            Current detector never fired            It compared two degenerated copies,     Copies of MP1 against 0.7 times
                                                           which always lose to the core           copies of MN2
rr_bias            Start-up 9.8 us                         The kick on the PMOS gate pulled the    Injector feeds the NMOS gate
                                                           NMOS gate negative and released early
rr_bias            Lock-up at 1.0 V, ss_cold, 2.6 uA       Strong injector drove MN1 into triode   Injector at L 2 um, about 50 nA
rr_bias            2 of 16 samples stuck at 2.6 to 3.6 uA  PMOS copies mismatched 8 to 10%         gm/ID 18 PMOS, L 8 um NMOS, two
                                                                                                   detector copies at 0.7
rr_bias            ``ok`` at 56% of final current, not     A 0.8 ratio left too little margin      Open. ``ok`` is held at 56%
                   70%                                     for mismatch
rr_pgmon           ``pgr`` rose at 0.91 V in 5 of 16       Threshold node floated while the bias   Bias outputs off until ``ok``, 25 fF
                   samples                                 was near zero                           MIM and a leaker on the node
rr_por             Start-up lock at ss_cold, 5 uA          Start-up check device took the          Check device moved onto the reference
                                                           injected current                        resistor
rr_por             ``por_n`` half high at 0.5 to 0.6 V,    Every PMOS off there                    Low-threshold NMOS pull-down on
                   ss_cold                                                                         ``por_n``
rr_por             Falling threshold 0.548 V at ff_hot     Hysteresis PMOS too strong              Weaker hysteresis PMOS (0.647 V)
rr_por             ``por_n`` followed storage to half of   Nothing drives ``por_n`` below about    100 fF MIM from ``por_n`` to ground and
                   its level on 1 to 10 us ramps           0.4 V, and the load's gates couple it   a wider lvt pull-down (leak 0.02)
rr_por             Rising threshold 1.55 to 1.81 V on      The reference cannot run below about    Third attempt: during reset a pull-down
                   2.5 and 10 us ramps, and a wrong        0.9 V, then the start-up injector       from storage alone sets the rising
                   falling threshold after them            overshoots for microseconds while its   threshold, released by por_n; start-up
                                                           release capacitor charges; below 0.7 V  released on core current; skewed first
                                                           the detector output floats and falling  inverter. Earlier attempts (smaller
                                                           storage couples it below ground         core, start-up capacitor, more detector
                                                                                                   copies, bounded pull-downs) failed
rr_enin            Pull-up 51 nA at ss_cold, 1.0 V after   The new rr_por feeds 6 nA at ss_cold    18 mirror units instead of 14 (65 nA)
                   the POR's third attempt                 instead of 8 nA
rr_enin            Falling threshold 0.10 V at ss_cold     Both Schmitt stacks are subthreshold    Open; lvt input pair brought the rising
                   with storage at 1.0 V                   there and the feedback PMOS sees full   threshold to 0.53 V
                                                           storage on its gate
rr_enin            Pull-up reference settled in over       Mirror gate about 1 pF                  Shorter devices
                   40 us at ss_cold, 1.05 V
rr_ctrl            At a wake-up (tt, 1.9 V peak) both      act rose 1.2 us after ok, before the    act is set at the second clk edge after
                   switches turned on, and storage fell    comparator's sinks (about 0.9 pF of     ok (ok_seen flip-flop), a whole source
                   from 1.19 V to 1.06 V in 0.6 us         mirror gate) had pulled its output      cycle later
                   through MP2 and MN2                     node low after run rose
rr_ctrl            Yosys turned the reset latch into a     ``always_latch`` with a reset reads as  Kit latch with reset (dlrtp_1)
                   plain latch whose gate and data carry   a plain latch with logic around it      placed in the RTL
                   the reset, so POR release races the
                   gate closing
=================  ======================================  ======================================  ======================================

2  Simulation
=============

The failure below was in the simulation of the whole macro, not in a block.

=================  ======================================  ======================================  ======================================
Where              Symptom                                 Cause                                   Fix
=================  ======================================  ======================================  ======================================
rr_ctrl in the     ``act``, ``rdy`` and ``pg`` flipped at  ngspice at its default tolerances took  ``reltol=1e-4 trtol=1`` for every run,
whole macro        random clock and comparator edges       2 to 50 ns steps across sub-ns edges,   5 ns step cap in the whole-macro
                   (one PCE run read 105%)                 and the kit cells' plain netlists have  benches, kit cells with their extracted
                                                           no junction capacitance, so a latch     capacitance; ``act_drops`` is printed
                                                           could settle in its other state         and held to 0
=================  ======================================  ======================================  ======================================

3  Benches
==========

The failures below were in benches, not in the circuit.

=================  ======================================  ======================================  ======================================
Bench              Symptom                                 Cause                                   Fix
=================  ======================================  ======================================  ======================================
core, loop         One sample gave a 1285 ns turn-off      ``in - vst`` dips below zero just       Reversal searched for from 500 ns
                                                           after turn-on                           after turn-on
biasstart          Start-up read 30 us at ss_cold          Trapezoidal ringing on the ammeters     Gear integration in the bench
pgth               Hysteresis read 25 mV high              Comparator lag at 2 mV/us               25 fF node, 1 mV/us sweep
lsw                Leakage read 21 nA                      Current step stayed on after the        Step ends first
                                                           switch opened
=================  ======================================  ======================================  ======================================

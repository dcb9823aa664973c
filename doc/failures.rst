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
rr_cmp             Turn-off 345 to 425 ns against a        ``in - vst`` ramps at about 40 mV/us,   The budget is now the reverse charge,
                   150 ns budget                           so a threshold of -(3 sigma + 3 mV)     at most 25% of the forward charge
                                                           needs about 240 ns on its own           (rows rev_charge and core_qrev)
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
rr_bias            ``ok`` at 56% of final current, not     A 0.8 ratio left too little margin      The detector trips at 56% by design,
                   70%                                     for mismatch                            and ``ok`` follows only after the MIM
                                                                                                   delay (rows bias_ok_mm, bias_ok_low)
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
rr_enin            Falling threshold 0.10 V at ss_cold     Both Schmitt stacks are subthreshold    Thresholds set by an lvt NMOS against
                   with storage at 1.0 V                   there and the feedback PMOS sees full   two mirror units of the reference
                                                           storage on its gate, so the threshold   current, independent of storage:
                                                           follows current ratios and storage      0.35 V at ss_cold, 1.0 V
rr_enin            Falling threshold 0.195 V at tt in the  The detector node, fed by 7 nA, had to  Two load units and a current-limited
                   first cut of the new input              reach half of storage before a CMOS     output stage that switches near 0.3 to
                                                           inverter switched, so a falling edge    0.4 V; the lag is now 0.06 to 0.1 V
                                                           was read 0.2 V late
rr_enin            Pull-up reference settled in over       Mirror gate about 1 pF                  Shorter devices
                   40 us at ss_cold, 1.05 V
rr_ctrl            At a wake-up (tt, 1.9 V peak) both      act rose 1.2 us after ok, before the    act is set at the second clk edge after
                   switches turned on, and storage fell    comparator's sinks (about 0.9 pF of     ok (ok_seen flip-flop), a whole source
                   from 1.19 V to 1.06 V in 0.6 us         mirror gate) had pulled its output      cycle later
                   through MP2 and MN2                     node low after run rose
rr_cmp             The first plan of the fail-safe         ``out`` released at ``run`` charged     ``out`` held low from ``run`` until
                   comparator: 1.5 to 2.4 mA of crowbar    through the MOS-diode phase with no     ``act``, ``ref`` tied to storage until
                   at ``act`` in a kit run of the          sink current, and ``act`` followed      ``act``, and ``ok`` delayed (review C1)
                   bridge, comparators and bias            ``ok`` at once
rr_cmp             The hold device could not hold ``out``  With ``ref`` free, the settled mirror   ``ref`` tied to storage until ``act``
                   low: 2.55 V at ff_hot                   pulled it 0.4 to 0.8 V below storage,   (L 0.15 um), hold device W 4 um: ``out``
                                                           and the ten input units drew up to      at most 70 mV with ``in`` 0.7 V above
                                                           3.3 mA                                  storage
rr_cmp             Turn-off 522 ns and reverse charge      The output node ``out`` carries 41 fF   Three attempts at ff_hot, 2.1 V peak:
                   29.6% at ff_hot, 2.1 V peak, on the     extracted against about 10 fF in the    bias 1.3 times (27.5%); ``out`` moved
                   extracted core (423 ns, 23.4% on the    schematic; about 310 ns of the          beside its riser and between quiet
                   schematic)                              turn-off is the ramp of ``in - vst``    tracks, 30 fF (28.1%, kept); that with
                                                           to the static threshold, which the      bias 1.15 times (27.1%). Still above
                                                           mismatch margin fixes                   25%, so rows core_qrev and rev_charge
                                                                                                   stay pending
rr_bias            ``ok`` delay 1.3 us at ff_hot and       Delay inverter's threshold at 0.38 of   Inverter threshold near half of
                   5.1 us against 2.8 us of mirror         storage, and the start-up kick lifted   storage, capacitor 21 um square
                   settling at ss_cold, 1.0 V              the capacitor by 0.5 V                  (0.88 pF)
rr_bias            At L 0.5 um the injector locked the     The kick held ``vgn`` so high that the  Injector at L 1 um: start 5.0 us at
                   core at 4 uA from 0.9 V storage in one  detector never saw MP1 win, so the      1.0 V and ss_cold, no lock-up in 48
                   ff_hot mismatch sample, and ``pgr``     injector stayed on                      pgth and 192 biasstart mismatch runs
                   rose at 0.95 V (pg_hyst -80 mV)
rr_bias            Start-up 6.07 us after a 1 us ramp to   The detector's PMOS held ``okd`` at     Injector gated from a buffered
                   1.0 V at ss_cold                        0.29 V, which weakened the injector     ``okb``; start 2.99 us
rr_ctrl            Yosys turned the reset latch into a     ``always_latch`` with a reset reads as  Kit latch with reset (dlrtp_1)
                   plain latch whose gate and data carry   a plain latch with logic around it      placed in the RTL
                   the reset, so POR release races the
                   gate closing
rr_bias            Start 20 to 25 us from 0.9 V storage    MN1 slewed the 0.5 pF of vgp with the   A vgp pull-down on okn beside a second
                   at ss_cold, over 30 us on the           injector's 15 nA                        injector unit: 3.4 to 4.7 us over 8
                   extracted block                                                                 samples
rr_bias            A switch from vgp to vgn locked the     The two nodes met with okd low,         Dropped
                   core at every corner at 0.9 V           drawing 0.5 to 0.9 uA with no output
rr_bias            The pull-down paired with one on okd    The vgp limiter fell into triode as     Dropped
                   locked at 0.9 V (ss_cold, tt)           vgp neared ground, the okd one did not
rr_bias            With an injector at L 0.5 um, 2 of 8    That injector alone leaves okd at 0.38  Two units at L 1 um, which leave okd
                   ss_cold samples stuck with okd at 0.5   of storage                              at 0.66 of storage
                   V
rr_bias            Start 5.8 us after a 1 us ramp          A long pull-down gate put 55 fF on okn  Short switch on okn, limiter gated by
                                                                                                   run
rr_bias            Start 5.1 us after a ramp to 0.9 V at   The ramp coupled okd to a third of      okn's PMOS at W 1.5 um
                   ss_cold                                 storage and a minimum PMOS lifted okn
                                                           slowly
rr_bias            Block current 0.83 uA at ff_hot, 1.95   Leakage of the wider PMOS at L 0.15 um  L 0.18 um: 0.77 uA
                   V
rr_ctrl            rdy stayed high after pg had opened     rdy was the wake-up counter's state     The rdy pin is ready and pg; row
                   the switch in a dropout, and fed the    alone                                   dropout_dead_rail
                   MCU's rail through its input clamp
rr_enin            Pull-up 63 to 279 nA over 8 samples a   The POR reference spreads about 30%     See the three rr_por attempts below
                   corner, 6 of 24 outside 60 to 200 nA    (sigma): its small output copies and
                                                           core units mismatch
rr_por             Attempt 1: output copied from the PMOS  The fold's diode node charged through   Dropped
                   side and folded through long NMOS;      three large gates with 5 nA
                   spread 20%, but en stayed near 0 V for
                   over 60 us in the whole macro at
                   ss_cold
rr_por             Attempt 2: every core unit 0.84 x 8     600 fF of gates on vgn against 74 nS,   Dropped
                   um, PMOS 19.5 x 1 um; window met,       and wide PMOS on vgp discharged by the
                   pull-up up in 15 to 41 us               core current alone
rr_por             Attempt 3, kept: attempt 2 at 2.5       MN1 and the PMOS pair set the spread,   Pull-up 67 to 184 nA over 24 samples,
                   times the core current, fewer units on  so they got the area                    up in 14 us at most (row enin_start)
                   vgn, enable mirror 4 to 18
rr_por             Falling threshold 0.857 V at ss_cold    Too strong a hysteresis pull-down       Two units: 0.839 V
                   with three falling-threshold units at
                   the higher current
rr_por             Power-good at 91 us from empty storage  The wider MPK lifted okd with storage   okd capacitor 4 x 4 um: 71 us
                   at ss_cold                              and weakened the injector
=================  ======================================  ======================================  ======================================

2  Layout
=========

The failures below were met while the core was drawn. Each was found by the kit's DRC decks or
by LVS, and fixed before the layout was used.

=================  ======================================  ======================================  ======================================
Cell               Symptom                                 Cause                                   Fix
=================  ======================================  ======================================  ======================================
rr_bridge          936 Magic errors, metal1 overlap of     0.26 um via1 strips over the            0.26 um metal1 painted under every via1
                   via1                                    generator's 0.23 um metal1              strip
rr_bridge          Contact and width errors at the guard   Contacts on all four sides of the       Contacts on the lower side only, where
                   ring's corners                          generator's ring                        the ties are
rr_cmp             LVS split ``ref`` (18 PMOS against 10)  The row centre fell between grid        Every via and wire centre snapped to
                                                           points, so some vias came out 0.255 um  the 5 nm grid
                                                           wide and were not cut
rr_cmp             Metal2 slot and via2 spacing at the     A paired via2 left a 15 nm gap, and     Riser run through both vias, pair at
                   ``g`` riser                             rounding set the pair 0.19 um apart     0.42 um
rr_core            Via2 spacing and metal3 area errors     Paired via2 on the gate drives 0.3 um   Pairs stacked along the track 0.5 um
                   at the channel and the supply stacks    apart, and 0.4 um metal3 pads under     apart, 0.5 um metal3 pads
                                                           via3
rr_bias            Devices with stubs 0.44 um apart        A test of 0.44 or more failed on        Threshold 0.42 um; via pads stay 0.14
                   rejected by the placement's clash       floating-point round-off                um apart
                   search
rr_bias            Magic LU.3, p-diffusion over 15 um      The vst wells had one tap bar, above    A tap bar in every vst well, 14.1 um
                   from an n-tap                           the vr wells                            at worst
rr_bias            capm.11 and capm.2b at okc's via3       The pad sat 0.6 um from the MIM's       Moved 1.6 um away
                                                           bottom plate
rr_bias            LVS left run, ibp, ibn, ibm and ok      Port tracks were laid from an unsorted  List sorted after the edge point is
                   open                                    list                                    added
rr_pgmon           capm.11 at the capacitor's top-plate    The via stack was 0.87 um from the      Stack moved 4.2 um from the centre
                   stack                                   plate
rr_pgmon           LU.2, n-diffusion over 15 um from a     The guard ring was the only p-tap       p+ tap bar at gnd under the NMOS
                   p-tap
rr_pgmon           Extracted hysteresis 6 mV wide          Tracks ordered by first use put d       Explicit track order, d and tap
                                                           beside dn, 12 fF                        between quiet nets
rr_pgmon           Rising threshold 37 mV higher at        The drawn units fall into other model   Accepted: 82 mV of margin at worst
                   ss_cold than the schematic              size bins
=================  ======================================  ======================================  ======================================

3  Simulation
==============

The failures below were in the simulation of the whole macro, not in a block.

=================  ======================================  ======================================  ======================================
Where              Symptom                                 Cause                                   Fix
=================  ======================================  ======================================  ======================================
rr_ctrl in the     ``act``, ``rdy`` and ``pg`` flipped at  ngspice at its default tolerances took  ``reltol=1e-4 trtol=1`` for every run,
whole macro        random clock and comparator edges       2 to 50 ns steps across sub-ns edges,   5 ns step cap in the whole-macro
                   (one PCE run read 105%)                 and the kit cells' plain netlists have  benches, kit cells with their extracted
                                                           no junction capacitance, so a latch     capacitance; ``act_drops`` is printed
                                                           could settle in its other state         and held to 0
rr_ctrl in the     coldstart at ff_hot, 1.9 V peak set     ngspice accepted the step at its        Open (pending flipflop-chgtol): the
whole macro        ``ready`` at the second ``clk`` edge    default ``chgtol``, and ``count_1``     same deck with ``chgtol=1e-16`` counts
                   after ``act`` (pg at 31.2 us); on the   changed state at a falling ``clk``      four edges (51.2 us)
                   earlier netlist order, tt at 2.1 V set  edge
                   it at the third edge (41.2 us)
=================  ======================================  ======================================  ======================================

4  Benches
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
harvest            Whole-macro transients stopped at 21    The kit's pd2nw diode model on the MCU  The clamp is the p+ to n-well junction
                   us and 41 us (tt) with a time step too  input clamps                            of a kit PMOS with all its terminals
                   small                                                                           on the pin
dropout            The POR replica had not fallen at 0.6   At 40 mV/us its nA reference could not  Replica ramp at 7 mV/us, the POR
                   V                                       follow the fall                         bench's fast ramp
dropout            pg was not high at a fixed drop time,   Cold start from near-active storage     The source stops 30 us after pg rises,
                   so the dropout opened nothing           took longer than planned                and not before the replica is done
dropout            A run whose storage never fell lost     A resume after the transient has ended  Every resume is skipped once the
                   every figure                            starts a new run                        transient has ended
por                54 s of CPU a run at the fast ramp      A 1.25 ns step over the whole 267 us    Steps of at least 10 ns: 7 s,
                                                           run                                     thresholds within 0.3 mV
=================  ======================================  ======================================  ======================================

5  Model, logic and flow
========================

The failures below were met while the Verilog-A model, the logic's co-simulation bench and the
logic's stock flow were built, or were found by them.

=================  ======================================  ======================================  ======================================
Where              Symptom                                 Cause                                   Fix
=================  ======================================  ======================================  ======================================
rr_clkin           Flow: one max-slew violation, clk       The Schmitt stage's long devices drive  Two minimum inverters ahead of the
                   fell in 1.82 ns (20 to 80%) at ss_cold  ``out`` slowly into the output stage    output stage, 82 ps at worst; row
                   against the kit's 1.5 ns                                                        clk_edge
Model wrapper      Co-simulation: ``rdy`` at the second    The ADC bridge read 0.45 to 0.55 V as   One threshold at 0.5 V for both levels
                   clk edge after ``act``, not the fourth  X, and Icarus counts 0 to X and X to 1
                                                           as two rising edges
Model extraction   MOS-diode current overstated 3 times    A square-law fit through 0.4 V, where   Fit through 0.6 and 0.8 V; the 0.4 V
                   at 0.6 V                                the PMOS is in weak inversion           current is printed for the record
Model extraction   Comparator thresholds split by 0.6 mV   The comparator's delay at a 2 mV/us     Sweep at 0.5 mV/us; the thresholds
                                                           sweep                                   agree within 0.01 mV
Model extraction   Planted slow ``ok``: switch bench gave  The switch and comparator benches took  ``act`` rises at a fixed 12 us after
                   no figure, model bench failed           ``act`` from ``ok``                     ``run`` in those two benches
Model record       1 and 3 kHz, 10 nF: storage follows     The comparators open only at -13 mV,    Open, listed in pending. No
                   the source down each half-cycle, and    0.6 mA of reverse current through the   transistor run at these frequencies is
                   ``pg`` drops every cycle                switch at 1.8 V, while 10 nF follows a  kept, so the model's record alone
                                                           1 kHz source's fall with 130 uA or      shows it
                                                           less
Model              At 3 kHz the model's storage fell to    Switch resistance and threshold were    Switch and comparator benches also run
                   0.8 V                                   taken at 1.8 V only; at 1.37 V the      at 1.4 V storage, and the model
                                                           transistors open at -9.4 mV, not -13    follows a line through both; now
                                                                                                   1.46 V
Logic bench        ``mon`` fell with ``rdy`` in every      The kit's functional models give the    The bench checks that ``mon`` never
                   logic simulation                        delay cells no delay                    falls before ``rdy``; the delay is
                                                                                                   seen only in the transistor benches
rr_ctrl RTL        With ``por_n`` and ``en`` low from      The counter's reset was coded on a      ``count`` and ``ready`` in kit
                   before time zero, ``mon``, ``pg``,      falling ``act``, which a reset held     ``dfrtp_1`` cells, whose reset is a
                   ``rdy`` and ``act`` stayed unknown      from time zero never gives. The kit     level; the power-on case stays in the
                   until the first power-down (Icarus:     flip-flop's reset is a level, so the    Icarus bench (row logic_reset)
                   16 failed checks, 4 unknown outputs)    gate netlist and silicon were correct
=================  ======================================  ======================================  ======================================


# rattle-rect

rattle-rect is an active full-wave rectifier hard macro on SKY130 for an energy-harvesting
microcontroller. A floating 100 kHz source drives it through 200 ohm. The macro charges an
off-chip 10 nF storage capacitor, starts itself from empty storage, and connects the MCU rail
through a PMOS load switch once power-good is asserted. An enable input puts it into a
power-down state in which power-good and the switch hold, and a wake-up returns it to active
rectification with a defined sequence. Every block runs from storage and is a SPICE subcircuit on
the kit's devices; the sequencing logic is SystemVerilog synthesised to kit cells. The core (bridge
and both comparators), the bias and the power-good monitor are drawn in Magic, and every
whole-macro bench runs their extracted netlists. A Verilog-A model with the logic in Icarus
covers records too long for the transistors. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## 1  Block diagram and pins

```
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
```

The macro `rr_top` has the pins below. Every signal pin is in the storage domain.

| pin | direction | function |
|---|---|---|
| `inp`, `inn` | input | source terminals; the source floats, 200 ohm in series |
| `vst` | supply | storage, 1.6 to 1.95 V in operation and supply of every block |
| `gnd` | supply | ground and substrate |
| `vout` | output | MCU rail behind the PMOS load switch |
| `en` | input | enable, pulled up by about 110 nA with a Schmitt input; low is power-down; fail-safe open-drain driver, at most 1 pF and 10 nA |
| `pg` | output | power-good, frozen from power-down until a wake-up completes; at most 1 pF |
| `rdy` | output | the wake-up has completed, `pg` follows the monitor and is high; at most 1 pF |

## 2  Block map

Every view of a block is found from the table below. Rows are those of `signoff/rattle.toml`
unless a block's own configuration is named.

| block | netlist | testbenches | layout | rows | plot |
|---|---|---|---|---|---|
| rr_bridge | `cells/rr_bridge.spice` | `benches/core.sp` | `layout/bridge.tcl` | in rr_core | in rr_core |
| rr_cmp | `cells/rr_cmp.spice` | `benches/core.sp`, `benches/loop.sp` | `layout/cmp.tcl` | diode_loop, rev_charge, act_hold_loop | in rr_core |
| rr_core | `cells/rr_core.spice` | `benches/core.sp` | `layout/rr_core.tcl` | core_pce, core_qrev (`signoff/rr_core.toml`) | `doc/plots/rr_core_layout.png` |
| rr_bias | `cells/rr_bias.spice` | `benches/bias.sp`, `benches/biasstart.sp` | `layout/rr_bias.tcl` | bias_ibp (`signoff/rr_bias.toml`); bias_start, bias_start_mm, bias_ib_mm, bias_ok_mm, bias_ok_low | `doc/plots/rr_bias_layout.png` |
| rr_pgmon | `cells/rr_pgmon.spice` | `benches/pgmon.sp`, `benches/pgth.sp` | `layout/rr_pgmon.tcl` | pgmon_rise (`signoff/rr_pgmon.toml`); pg_rise, pg_hyst | `doc/plots/rr_pgmon_layout.png`, `doc/plots/pgth.png` |
| rr_por | `cells/rr_por.spice` | `benches/por.sp` | schematic | por_rise, por_fall, por_leak, por_held, por_ref_start, por_ref | |
| rr_enin | `cells/rr_enin.spice` | `benches/enin.sp` | schematic | enin_pullup, enin_pullup_mm, enin_start, enin_fall | |
| rr_clkin | `cells/rr_clkin.spice` | `benches/clkin.sp` | schematic | clk_rises, clk_falls, clk_edge | |
| rr_lsw | `cells/rr_lsw.spice` | `benches/lsw.sp` | schematic | lsw_ron | |
| rr_ctrl | `rtl/rr_ctrl.sv` | `rtl/rr_ctrl_tb.sv`, `rtl/logic_bench.sp` | `flow/` (stock ORFS) | logic_bench, logic_reset, flow_violations, flow_setup, flow_hold | `doc/plots/sequence.png` |
| rr_top | `cells/rr_top.spice` | `benches/pce.sp`, `coldstart.sp`, `wake.sp`, `loop.sp`, `enpulse.sp`, `dropout.sp`, `iq.sp`, `ipd.sp` | blocks above | pce, pce_tt, pg_time, wake, iq_active, iq_pd, and the macro's own rows | `doc/plots/pce.png`, `coldstart.png`, `wake.png` |
| model | `model/rr_model.va` | `model/model_bench.tcl`, `model/model_*.sp` | | model_pce, model_wake_vst, model_wake_vpd, model_t_ok | `doc/plots/model_freq.png`, `model_mcu.png` |

## 3  Results

The figures below are from `.ci/run` on a clean clone of commit cc7cb03 (`signoff run` on
`signoff/rattle.toml`, `rr_core.toml`, `rr_bias.toml` and `rr_pgmon.toml`). In every
whole-macro bench, and in the pgth and biasstart block benches, the core, the bias and the
monitor are the netlists extracted by Magic from their drawn layouts (capacitance only). The
POR, enable input, clock input and load switch are schematics with estimated wire loads, and
the logic is kit cells with their extracted capacitance. The model rows compare the Verilog-A
model with the transistors at tt; the logic rows come from Icarus, the co-simulation with the
model, and the stock OpenROAD flow. "All points" means every corner (tt, ss_cold, ff_hot) and
every condition that the row names.

| row | limit | worst point | range over all points | status |
|---|---|---|---|---|
| pce, every corner, 1.9 to 2.1 V peak | at least 70% | 93.2% (ff_hot, 2.1 V) | 93.2 to 94.3% | met, extracted blocks |
| pce_tt | at least 70% | 94.2% (2.1 V) | 94.2 to 94.3% | met, extracted blocks |
| pg_time, power-good from empty storage | at most 300 us | 71.3 us (ss_cold, 1.9 V) | up to 71 us; power-good follows the fourth `clk` rising edge after `act`, so the time moves in steps of one source period | met, extracted blocks |
| wake, storage 60 us after enable, settled power-down, worst release phase | within 2% | 0.25% (ss_cold, 1.9 V) | 0.04 to 0.25% | met, extracted blocks |
| pg_rise, 16 samples | 0.95 to 1.65 V | 1.463 V (ss_cold) | 1.167 to 1.463 V | met, extracted bias and monitor |
| pg_hyst, 16 samples | 80 to 250 mV | 184 mV (ss_cold) | 146 to 184 mV | met, extracted bias and monitor |
| iq_active, tt, 1.8 V | at most 12 uA | 1.88 uA | | met, extracted blocks |
| iq_pd, tt, 1.8 V | at most 300 nA | 156 nA | | met, extracted blocks |
| iq_pd_fast, ff_hot, 1.8 V (stretch) | at most 1 uA | 282 nA | | met, printed only |
| diode_loop, turn-ons in every cycle, 4 samples | exactly 1 | 1 | 1 in all 432 cycle counts (36 runs, 6 cycles, 2 sides) | met, extracted blocks |
| bias_start | at most 10 us | 1.36 us (ss_cold, 1 us ramp) | 0 to 1.36 us | met, extracted bias |
| model_pce, model less transistors, tt, 100 kHz, 2.0 V | at most 3 points | 1.09 points | | met, model and extracted blocks |
| logic_bench, failed checks inside the model | 0 | 0 of 62 co-simulation checks and the Icarus sequences | | met |
| logic_reset, unknown outputs after reset, also with `por_n` and `en` low from before time zero | 0 | 0 | | met, Icarus, RTL and kit-cell netlist |
| flow_violations | 0 | 0 | | met, routed |
| flow_setup, slow and fast, 5% derate | at least 0 ns | 5.998 ns | | met, routed |
| flow_hold, same | at least 0 ns | 0.190 ns | | met, routed |

The three drawn blocks pass the kit's KLayout DRC deck and Magic's full rules with no error,
and netgen matches each to its schematic. Each has its own configuration with one row measured
on the block alone.

| block | size | area | extracted wiring | own row | limit | range | status |
|---|---|---|---|---|---|---|---|
| rr_core | 82.3 x 76.7 um | 6317 um2 | 709 fF | core_pce | at least 90% | 94.6 to 95.9% | met |
| | | | | core_qrev, reverse charge | at most 25% | 23.7 to 28.1% | missed, pending after three attempts |
| rr_bias | 82.7 x 43.9 um | 3632 um2 | 362 fF | bias_ibp, bias current | 60 to 150 nA | 81.7 to 120.8 nA | met |
| rr_pgmon | 69.2 x 135.8 um | 9397 um2 | 245 fF | pgmon_rise, 16 samples, bench bias | 1.05 to 1.55 V | 1.184 to 1.468 V | met |

The project's own rows (POR and its reference, enable pull-up and its start over mismatch,
clock edges, bias start from 0.9 and 1.14 V over mismatch, the state behind the quiescent
currents, power-down storage and drift, power-good hold, crowbar currents, enable pulses,
dropout and recovery, reverse charge, load switch, the model's wake-up record and `ok` delay)
are given in the datasheet's electrical characteristics. All are met except rev_charge (18.7 to
31.1% against 25%, pending after three attempts). The five planted faults were caught.
`.ci/run` took 44 min 38 s on 8 cores and 312 CPU minutes (commit cc7cb03), over the
200-minute budget of a 2-core machine. The datasheet's verification status compares it with
the run of 5f2800c, and the CPU minutes of each bench are in
[doc/runs/ci_cpu.txt](doc/runs/ci_cpu.txt).

## 4  Build and test

On a fresh machine of this project's kind (Debian with the EDA tools, the sky130A kit under
`PDK_ROOT` and OpenROAD-flow-scripts under `FLOW_HOME`), two commands do everything:

```
make          # gm/ID tables, logic as kit cells, the drawn blocks, the model, then the PCE bench at tt
make test     # the project's own tests, then signoff run on each configuration in signoff/
```

`bash .ci/run` is what CI runs: it installs the Debian packages the scripts use (tcl, tcllib,
make, rsync), checks for the EDA tools, runs `make build` and `make test`, and prints
`signoff/pending`. Recorded runs too long for CI, each kept in `doc/runs/`: `make records`
(the model against source frequency, a periodically waking MCU and the control sequence, with
their plots), `make model-params` (the model's tt parameters for the logic bench and the
records), `make wakesweep`, `make dropoutsweep`, `make lightload`, `make crossings`,
`make crossings-macro` and `make powerloss`. `make plots` writes the transistor curves and the
layout plots. The plots need Debian's gnuplot-nox and KLayout's Python module (`$PYTHON_EXE`),
which CI does not use.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`).
It judges every row of the specification from the project's benches; the project writes none
of its checks. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, and is not a sign-off.

The tools used are ngspice 45, OpenVAF, Icarus Verilog (also inside ngspice through
`d_cosim`), Yosys with `read_slang`, OpenROAD-flow-scripts, Magic, netgen and KLayout (through
`signoff`), tclsh with tcllib, and the sky130A kit. Every package named by the specification was
served; none was replaced.

## 5  Open items

Every figure not yet met and every open item is listed in `signoff/pending`, which CI prints.
The reverse charge (rows rev_charge and core_qrev) misses its 25% budget on the extracted core
after three recorded attempts; PCE holds at 93% or more with it. Below about 10 kHz with 10 nF
the model's record shows the comparators keeping their switches closed against reverse current
and power-good dropping every cycle; transistor runs cover 100 kHz only.

## 6  Layout of the project

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, `rr_top.spice` the macro |
| `benches/` | ngspice benches of the blocks and the whole macro |
| `layout/` | Magic Tcl of the drawn blocks (core, bias, monitor) |
| `rtl/` | the logic, its synthesis, SPICE writer, Icarus bench and co-simulation bench |
| `flow/` | the stock OpenROAD flow of the logic |
| `model/` | the Verilog-A model, its parameter extraction, model bench and records |
| `gmid/` | gm/ID sweeps and sizing |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | the project's own tests, test cases and planted faults |
| `doc/` | datasheet, design review, design failures, recorded runs and plots with their generators |

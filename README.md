# rattle-rect

rattle-rect is an active full-wave rectifier hard macro on SKY130 for an energy-harvesting
microcontroller. A floating 100 kHz source drives it through 200 ohm. The macro charges an
off-chip 10 nF storage capacitor, starts itself from empty storage, and connects the MCU rail
through a PMOS load switch once power-good is asserted. An enable input puts it into a
power-down state in which power-good and the switch hold, and a wake-up returns it to active
rectification with a defined sequence. Every block runs from storage and is a SPICE subcircuit on
the kit's devices; the sequencing logic is SystemVerilog synthesised to kit cells. The core (bridge
and both comparators) is drawn in Magic, and every whole-macro bench runs its extracted netlist.
A Verilog-A model with the logic in Icarus covers records too long for the transistors. The
datasheet is [doc/datasheet.rst](doc/datasheet.rst).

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
| `en` | input | enable, pulled up by about 125 nA with a Schmitt input; low is power-down; fail-safe open-drain driver, at most 1 pF and 10 nA |
| `pg` | output | power-good, frozen from power-down until a wake-up completes; at most 1 pF |
| `rdy` | output | the wake-up has completed and `pg` follows the monitor; at most 1 pF |

## 2  Results

The figures below are from `.ci/run` on a clean clone of commit 2587b90 (`signoff run` on
`signoff/rattle.toml` and `signoff/rr_core.toml`). In every whole-macro bench the core is the
netlist extracted by Magic from the drawn `rr_core` (capacitance only); the other analog blocks
are schematics with estimated wire loads, and the logic is kit cells with their extracted
capacitance. The block benches (pgth, biasstart, por, enin, clkin, lsw) run the schematics. The
model rows compare the Verilog-A model with the transistors at tt; the logic rows come from
Icarus, the co-simulation with the model, and the stock OpenROAD flow. "All points" means every
corner (tt, ss_cold, ff_hot) and every condition that the row names.

| row | limit | worst point | range over all points | status |
|---|---|---|---|---|
| pce, every corner, 1.9 to 2.1 V peak | at least 70% | 93.2% (ff_hot, 2.1 V) | 93.2 to 94.4% | met, extracted core |
| pce_tt | at least 70% | 94.3% (2.1 V) | 94.3 to 94.4% | met, extracted core |
| pg_time, power-good from empty storage | at most 300 us | 81.3 us (ss_cold, 1.9 V) | 41 to 81 us | met, extracted core |
| wake, storage 60 us after enable, settled power-down, worst release phase | within 2% | 0.25% (ss_cold, 1.9 V) | 0.04 to 0.25% | met, extracted core |
| pg_rise, 16 samples | 0.95 to 1.65 V | 1.175 V (ff_hot) | 1.175 to 1.395 V | met, schematic |
| pg_hyst, 16 samples | 80 to 250 mV | 139 mV (ff_hot) | 139 to 171 mV | met, schematic |
| iq_active, tt, 1.8 V | at most 12 uA | 1.89 uA | | met, extracted core |
| iq_pd, tt, 1.8 V | at most 300 nA | 142 nA | | met, extracted core |
| iq_pd_fast, ff_hot, 1.8 V (stretch) | at most 1 uA | 271 nA | | met, printed only |
| diode_loop, turn-ons a cycle, 4 samples | exactly 1 | 1 | 1 in all 36 runs | met, extracted core |
| bias_start | at most 10 us | 0.70 us (ss_cold, 1 us ramp) | 0 to 0.70 us | met, schematic |
| model_pce, model less transistors, tt, 100 kHz, 2.0 V | at most 3 points | 1.10 points (95.42 against 94.31%) | | met, model and extracted core |
| logic_bench, failed checks inside the model | 0 | 0 of 62 co-simulation checks and the Icarus sequences | | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | met, Icarus, RTL and kit-cell netlist |
| flow_violations | 0 | 0 | | met, routed |
| flow_setup, slow and fast, 5% derate | at least 0 ns | 5.635 ns | | met, routed |
| flow_hold, same | at least 0 ns | 0.210 ns | | met, routed |

The drawn core passes the kit's KLayout DRC deck and Magic's full rules with no error, and
netgen matches it to its schematic (94 devices, 8 ports). It measures 82.3 x 76.7 um (6317 um2)
and carries 709 fF of extracted wiring capacitance. Its own rows are measured on the core alone.

| row | limit | worst point | range over all points | status |
|---|---|---|---|---|
| core_pce | at least 90% | 94.6% (ff_hot, 2.1 V) | 94.6 to 95.9% | met |
| core_qrev, reverse charge | at most 25% | 28.1% (ff_hot, 2.1 V) | 23.7 to 28.1% | missed, pending after three attempts |

The project's own rows (POR, enable input, clock edges, power-down storage and drift, power-good
hold, crowbar currents, enable pulses, dropout, reverse charge, load switch, the model's
wake-up record and `ok` delay) are given in the datasheet's electrical characteristics; all
are met except rev_charge (19.5 to 30.8% against 25%, pending after three attempts). The four
planted faults were caught. `.ci/run` took 34 min 5 s on 8 cores and 224 CPU minutes (commit 2587b90).

## 3  Build and test

On a fresh machine of this project's kind (Debian with the EDA tools, the sky130A kit under
`PDK_ROOT` and OpenROAD-flow-scripts under `FLOW_HOME`), two commands do everything:

```
make          # gm/ID tables, logic as kit cells, the drawn core, the model, then the PCE bench at tt
make test     # the project's own tests, then signoff run on each configuration in signoff/
```

`bash .ci/run` is what CI runs: it installs the Debian packages the scripts use (tcl, tcllib,
make, rsync), checks for the EDA tools, runs `make build` and `make test`, and prints
`signoff/pending`. Recorded runs too long for CI, each kept in `doc/runs/`: `make records`
(the model against source frequency, a periodically waking MCU and the control sequence, with
their plots), `make model-params` (the model's tt parameters for the logic bench and the
records), `make wakesweep`, `make crossings`, `make crossings-macro` and `make powerloss`.
`make plots` writes the transistor curves and the layout plot. The plots need Debian's
gnuplot-nox and KLayout's Python module (`$PYTHON_EXE`), which CI does not use.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`).
It judges every row of the specification from the project's benches; the project writes none
of its checks. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, and is not a sign-off.

The tools used are ngspice 45, OpenVAF, Icarus Verilog (also inside ngspice through
`d_cosim`), Yosys with `read_slang`, OpenROAD-flow-scripts, Magic, netgen and KLayout (through
`signoff`), tclsh with tcllib, and the sky130A kit. Every package named by the specification was
served; none was replaced.

## 4  Open items

Every figure not yet met and every open item is listed in `signoff/pending`, which CI prints.
The reverse charge (rows rev_charge and core_qrev) misses its 25% budget on the extracted core
after three recorded attempts; PCE holds at 93% or more with it. Below about 10 kHz with 10 nF
the comparators keep their switches closed against reverse current and power-good drops every
cycle (model record, confirmed on the extracted core at 3 kHz); the macro is verified at 100 kHz.

## 5  Layout of the project

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, `rr_top.spice` the macro |
| `benches/` | ngspice benches of the blocks and the whole macro |
| `layout/` | Magic Tcl of the drawn core |
| `rtl/` | the logic, its synthesis, SPICE writer, Icarus bench and co-simulation bench |
| `flow/` | the stock OpenROAD flow of the logic |
| `model/` | the Verilog-A model, its parameter extraction, model bench and records |
| `gmid/` | gm/ID sweeps and sizing |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | the project's own tests, test cases and planted faults |
| `doc/` | datasheet, design review, design failures, recorded runs and plots with their generators |

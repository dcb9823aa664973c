# rattle-rect

rattle-rect is an active full-wave rectifier hard macro on SKY130 for an energy-harvesting
microcontroller. A floating 100 kHz source drives it through 200 ohm. The macro charges an
off-chip 10 nF storage capacitor, starts itself from empty storage, and connects the MCU rail
through a PMOS load switch once power-good is asserted. An enable input puts it into a
power-down state in which power-good and the switch hold, and a wake-up returns it to active
rectification with a defined sequence. Every block runs from storage and is a SPICE subcircuit on
the kit's devices; the sequencing logic is SystemVerilog synthesised to kit cells.

## 1  Block diagram

```
              +--------------------- rr_core --------------------+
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

## 2  Results

The figures below are from `signoff run signoff/rattle.toml` (CI) on the schematic, with every
analog block as transistors and the logic as kit cells with their extracted capacitance. No
figure comes from the Verilog-A model or from an extracted layout yet: the model and the drawn
core are not built (section 5).

The specification's rows are below. "All points" means every corner (tt, ss_cold, ff_hot)
and every condition the row names; the worst point is given.

| row | limit | result (worst point) | range over all points | status |
|---|---|---|---|---|
| pce, PCE, every corner | at least 70% | 93.9% (ff_hot, 2.1 V peak) | 93.9 to 95.3% | met on the schematic; extracted core not built |
| pce_tt, PCE at tt | at least 70% | 95.1% (2.1 V peak) | 95.1 to 95.3% | met |
| pg_time, power-good from empty storage | at most 300 us | 91.3 us (ss_cold, 1.9 V) | 71 to 91 us | met |
| wake, storage 60 us after enable | within 2% | 1.17% (ss_cold, 1.9 V) | 0.21 to 1.17% | met on the schematic at one release phase; extracted core not built |
| pg_rise, power-good rising, 16 samples | 0.95 to 1.65 V | 1.200 V (ff_hot) | 1.200 to 1.392 V | met |
| pg_hyst, hysteresis, 16 samples | 80 to 250 mV | 142 mV (ff_hot) | 142 to 170 mV | met |
| iq_active, tt, 1.8 V | at most 12 uA | 1.88 uA | | met |
| iq_pd, tt, 1.8 V | at most 300 nA | 142 nA | | met |
| iq_pd_fast, ff_hot, 1.8 V (stretch) | at most 1 uA | 264 nA | | met, printed only |
| diode_loop, turn-ons a cycle, 4 samples | exactly 1 | 1 | 1 in all 36 runs | met |
| bias_start | at most 10 us | 0.88 us (ss_cold, 1 us ramp) | 0 to 0.88 us | met |
| logic_reset, unknown outputs | 0 | 0 | | met (Icarus, RTL and kit-cell netlist) |
| model_pce, logic_bench, flow_violations, flow_setup, flow_hold | | | | not built |

The project's own rows, from the plan's budgets and its reviews, are below.

| row | limit | result (worst point) | status |
|---|---|---|---|
| por_rise, 3 corners, 4 samples, 2.5 us and 1 ms rises | 0.85 to 1.20 V | 1.168 V (ss_cold, 2.5 us); 0.97 to 1.17 V in all | met |
| por_fall, same | 0.60 to 0.85 V | 0.846 V (ss_cold, 1 ms); 0.69 to 0.85 V in all | met |
| por_leak, POR output over storage from 0.5 to 0.9 V | at most 0.1 | 0.063 (ff_hot, 2.5 us) | met |
| por_held, POR output after a hold at 0.4 V | at most 0.1 V | 0.0001 V | met |
| por_cold, storage at POR release in cold start | 0.85 to 1.20 V | 1.104 V (ss_cold, 2.0 V); 0.99 to 1.10 V in all | met |
| pg_early, act_early, in cold start | 0 | 0 | met |
| pd_storage, settled power-down storage | at least 1.0 V | 1.163 V (ss_cold, 1.9 V) | met |
| pg_hold, lowest power-good level across power-down | at least 0.8 V | 1.130 V (ss_cold, 1.9 V) | met |
| act_hold_pce, act_hold_loop | 0 | 0 | met |
| lsw_ron, load-switch on-resistance | at most 50 ohm | 39.2 ohm (ss_cold) | met |

Other figures of the same run, printed by the benches: comparator turn-on 16 to 36 ns and
turn-off 357 to 475 ns after the current reverses; `in - vst` of -67 to -165 mV where the gate
crosses half storage on turn-off; release of `en` to `ens` 5.8 to 12.5 us; settled power-down
storage 1.16 to 1.45 V; POR released 7.5 to 25 us into a cold start. The whole `signoff run`
took about 13 minutes on 8 cores, and `.ci/run` on a clean clone 13 minutes. `make powerloss` at
tt: with the input removed in power-down, the POR fell at 0.781 V and `pg` was lost; 61 us after
the input returned, `pg` was back.

The plots below are written by `make plots` (gnuplot) from the same run's PCE figures and from
the wake and coldstart benches at tt and 2.0 V peak, on the schematic.

| PCE against source amplitude | wake-up from power-down | cold start from empty storage |
|---|---|---|
| ![PCE](doc/plots/pce.png) | ![wake](doc/plots/wake.png) | ![cold start](doc/plots/coldstart.png) |

## 3  Pins

The macro `rr_top` has the pins below.

| pin | direction | function |
|---|---|---|
| `inp`, `inn` | input | source terminals; the source floats, 200 ohm in series |
| `vst` | supply | storage, 1.6 to 1.95 V in operation and supply of every block |
| `gnd` | supply | ground and substrate |
| `vout` | output | MCU rail behind the PMOS load switch |
| `en` | input | enable, storage domain, pulled up by about 125 nA (65 nA at ss_cold with storage at 1.0 V, 180 nA at ff_hot) with a Schmitt input; low is power-down |
| `pg` | output | power-good, storage domain, frozen until a wake-up completes |
| `rdy` | output | the wake-up has completed and `pg` follows the monitor |

The MCU must drive `en` from a fail-safe open-drain pad, with no junction to its own rail, so
that an unpowered MCU leaves `en` to the pull-up. The pin's net may load it with at most 1 pF
and 10 nA of leakage. With no input, a wake-up does not complete: `rdy` stays low and `pg`
stays frozen until the input returns or storage falls below the POR's falling threshold.

## 4  Build and test

On a fresh machine of this project's kind (Debian with the EDA tools and the sky130A kit under
`PDK_ROOT`), two commands do everything:

```
make          # gm/ID tables, logic as kit cells, then the PCE bench at tt and 2.0 V peak
make test     # the project's own tests, then signoff run on each configuration in signoff/
```

`bash .ci/run` is what CI runs: it installs the Debian packages the scripts use (tcl, tcllib,
make, rsync), runs `make build` and `make test`, and prints `signoff/pending`. `make powerloss`
records a run of power-down with the input removed until POR, then restored, in
`doc/runs/powerloss_tt.txt`, `make crossings` runs the block benches at the crossings of the
specification's ranges into `doc/runs/crossings.txt`, and `make plots` the curves of section 2 (it needs Debian's
gnuplot-nox, which CI does not use).

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`).
It judges every row of the specification from the project's benches; the project writes none
of its checks. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, and is not a sign-off.

The tools used are ngspice 45, Yosys with `read_slang`, Icarus Verilog, tclsh with tcllib, and
the sky130A kit. Every package named by the specification was served; none was replaced.

## 5  Open items

Every figure not yet met, and every part not built yet, is listed in `signoff/pending`, which
CI prints. Not built yet: the Verilog-A model and its comparison with the transistors, the
logic's bench inside that model and its OpenROAD flow, the drawn and extracted core, and the
four planted faults.

## 6  Documents

| document | contents |
|---|---|
| `doc/design_review.rst` | findings of the plan's reviews, with their fixes and the benches that cover them |
| `doc/failures.rst` | design failures met, with their causes and fixes |
| `doc/runs/` | recorded runs too long for CI |

# KAZEL 2.0 Gb/s SST transmitter

KAZEL is a 2.0 Gb/s source-series-terminated NRZ transmitter IP in IHP SG13G2
1.2 V CMOS for a die-to-die link over about 50 mm of organic package trace. A
16-bit word enters the logic at 125 MHz. The logic hands a main byte and a post
byte (the same stream one bit later) to the transistor lane at 250 MHz. Two
identical slices retime each byte to nibbles (8:4) and serialise them at
quarter rate with four 500 MHz phases, and a 12-segment SST driver sums the two
streams at the pads, with 0 to 4 segments on the inverted post stream as a
two-tap FFE.

The pull-up and pull-down halves of every segment are trimmed by separate
4-bit codes, both referred to one external 1 % resistor (Rext, 604 ohm). The
pull-up is compared with Rext through replica A, and the pull-down with a
replica pull-up that already carries the calibrated code (replica B), so the
rising and falling drive are balanced apart. The driver's codes move one LSB at
a time on a word boundary through a retiming register, so calibration can keep
running in operation.

## 1. Block diagram

```
 word[15:0] 125 MHz, rstb              ck0 ck90 ck180 ck270 (500 MHz phases)
      |                                         |
 +----v---------------------------+       +-----v------+
 | logic (SystemVerilog)          | clkb  | clkbuf     |  phase buffers, /2 byte clock
 | prbs7/31, 16:8, regs, zcal,    |<------+            +--------------------------+
 | sequencer, tap setting         |       +-----+------+                          |
 +--+-------------+---------+-----+             | ph0..ph3, clkb                  |
    | dm[7:0]     | dp[7:0] | codes, post[3:0], rep codes, cmp_clk      cmp_out   |
 +--v-------+  +--v-------+ |                                    ^                |
 | retimer  |  | retimer  | |   +------------+   +----------+    |                |
 | 8:4 main |  | 8:4 post | |   | replica A  |-->| calref   |--->| comparator     |
 +--+-------+  +--+-------+ |   | replica B  |   | vref mux |    | StrongARM      |
    | nibble      | nibble  |   +-----+------+   +----------+    +----------------+
 +--v---------+ +-v--------+|         |
 | serializer | |serializer||       calpad --- Rext 604 ohm 1% (off chip)
 | 4:1 + pre  | |4:1 + pre ||
 +--+---------+ +-+--------+|
    | m, /m       | p, /p  +v-------+
    |             |        | ctlreg |  codes, post, en retimed on clkb
    |             |        +---+----+
 +--v-------------v------------v-------------+
 | driver: 12 segments (pre-driver + legs)   |--- txp, txn pads (ESD, 200 fF)
 +-------------------------------------------+        |
                                        channel: coupled RLGC, 50 mm, 6.2 dB at 1 GHz
                                                      |
                                        far end: 200 fF pads, 2 x 50 ohm to a centre tap
```

The logic is synthesisable SystemVerilog in `rtl/`. It calibrates the driver
on a plant built from the corner's own replica runs, and a lane model built
from the corner's own transistor edges trains the tap. The transistor lane then
runs with those codes and that tap. Its bytes and codes come from the bench's
kit flip-flops, which launch exactly the streams that the logic bench shows
the logic's 16:8 stage to emit.

## 2. Results

The table below gives every figure measured so far, the run that made it and
its source (model, schematic or extracted). The serializer is the one drawn
block, and every transistor bench simulates its extracted netlist with the
other blocks as schematics, so those figures are marked extracted. The
transistor simulations are noiseless, and a short PRBS7 run proves no low
error rate.

The figures come from the benches of a whole `signoff run
signoff/kazel.toml` and `signoff run signoff/serializer.toml`, as `bash
.ci/run` ran them on a clean clone with an empty HOME (1555 s on 8 cores).
The lane carries PRBS7 at 2.0 Gb/s through the pads, the channel model and
the far-end model. Each corner's codes are found by the RTL bring-up in
Icarus on that corner's replica plant, the tap is trained by the model at
that corner, and both codes take one live step of one LSB at byte 10 (7 to 8
at typical, 10 to 9 at slow, 4 to 3 at fast). Driver and lane source marks:
"extracted" means the drawn serializer's extracted netlist with every other
block as a schematic.

| Figure | Typical | Slow | Fast | Limit | Source | Run |
|---|---|---|---|---|---|---|
| codes found, pull-up / pull-down | 7 / 7 | 10 / 10 | 4 / 4 | 2 to 12 | schematic, logic | `lane` bench |
| trained tap (post segments) | 1 | 1 | 1 | 0 to 4 | model | `lane` bench |
| PRBS7 errors / bits compared | 0 / 129 | 0 / 128 | 0 / 129 | 0, at least 127 | extracted | `lane` bench |
| far-end eye height (mV) | 588.8 | 544.4 | 602.3 | at least 180, slow | extracted | `lane` bench |
| far-end eye width (UI) | 0.944 | 0.949 | 0.984 | at least 0.6, slow | extracted | `lane` bench |
| energy per bit (pJ) | 9.28 | 8.24 | 9.90 | at most 14, typical | extracted | `lane` bench |
| model eye height over the lane's | 1.015 | 1.035 | 1.037 | 0.8 to 1.2 | model and extracted | `lane` bench |
| AMI eye height over the lane's | 1.016 | 1.035 | 1.037 | 0.9 to 1.1, stretch | AMI model, IBIS edges, extracted | `lane` bench |
| pad common mode, peak to peak (mV) | 84.7 | 81.9 | 64.6 | none | extracted | `lane` bench |
| mean rising less falling far-end crossing (ps) | -20.3 | -17.2 | -3.4 | none | extracted | `lane` bench |
| lane transient ngspice CPU (s) | 757 | 714 | 736 | 900 (plan) | extracted | `lane` bench |
| model eye height (mV) | 597.7 | 563.5 | 624.8 | at least 180 | model | `model` bench |
| model eye width (UI) | 0.9548 | 0.9655 | 0.9879 | at least 0.6 | model | `model` bench |
| weighted deck against the 12-segment driver at k = 1 (% of swing) | 0.49 | 0.02 | 1.25 | 2 (plan) | extracted | `model` bench |
| error-rate estimate, 5 ps rms jitter, 10 mV rms noise (log10), model bits | -183.8, 254 | -165.9, 254 | -205.0, 253 | none | model | `model` bench |
| impedance error through a -40 to 125 C ramp (%) | 3.48 | 2.40 | 4.80 | at most 5, stretch | model | `model` bench |
| IBIS C_comp (pF), [Ramp] rise / fall (V/ns) | 0.856, 8.96 / 7.41 | 0.891, 7.57 / 6.32 | 0.870, 9.98 / 8.04 | none | extracted | `model` bench, `make ibis` |
| driver impedance a side, 25 C or corner temperature (ohm) | 50.67 to 50.91 | 51.48 to 51.53 | 51.24 to 51.62 | 45 to 55 | extracted | `driver` bench |
| driver impedance a side, -40 C / 125 C (ohm) | 50.09 to 50.31 / 49.99 to 50.26 | 49.30 to 49.72 at -40 C | 49.38 to 50.38 at 125 C | 45 to 55 | extracted | `driver` bench |
| driver impedance a side, ten mismatch samples with an untrimmed comparator (ohm) | 48.92 to 51.41 | | | 45 to 55 | extracted, mismatch | `driver` bench |
| de-emphasis, four post segments (dB) | 9.53 | 9.53 | 9.54 | at least 6.0, slow | extracted | `driver` bench |
| return loss up to 1 GHz (dB) | 17.50 | 17.10 | 17.32 | at least 12 | extracted | `driver` bench |
| pad capacitance (fF) | 204.7 | 222.2 | 187.5 | 200 to 210, typical | schematic | `driver` bench |
| serializer narrowest bit (UI), q/qb skew (ps) | 0.973, 0.48 | 0.964, 1.91 | 0.990, 1.07 | at least 0.9 UI | extracted | `serializer` bench |
| serializer DRC, LVS, size | no violation, match, 53.2 x 16.45 um | | | | layout | `signoff/serializer.toml` |
| channel loss at 1 GHz (dB) | 6.20 | | | 6.0 to 6.5 | channel model | `channel` bench |
| logic bench failures / tests / unknown outputs after reset | 0 / 20 / 0 | | | 0 / at least 6 / 0 | RTL | `logic` bench |
| routed logic setup / hold slack, 5 % derate (ns) | | 0.699 / 0.216 | 1.221 / 0.062 | at least 0 | routed logic | `flow` bench |
| routed logic violations, clocks (MHz), cells, area (um2) | 0, 125 and 250, 978, 17,237 of 53,377 | | | 0, 125 and 250 | routed logic | `flow` bench |

The lane transient runs on the merged view of the driver
(`circuits/driver_merged.sp`), whose eight main segments are one segment of
weight 8. In a run with no mismatch it gives the twelve-segment driver's
figures within 0.01 %, and it takes 741 CPU seconds at typical against 970
(`signoff/attempts/lane-cpu-4.md`). The slow-corner eye of the CI run
above, on the extracted serializer, is shown below with the model's eye over
it (`python3 benches/eye_figure.py` on the run's folder).

![Far-end eye at the slow corner, model over transistors](doc/figures/eye_slow.png)

Rows of the specification that are not met or not built yet are listed in
`signoff/pending`, which CI prints.

## 3. Set-up and use

Two commands do the set-up on a fresh machine of this kind (ngspice, Icarus,
g++, the stock OpenROAD flow under `$FLOW_HOME`, the IHP SG13G2 PDK under
`$PDK_ROOT` and `signoff` installed). The first runs
the main job, the transistor lane at the typical corner with the logic's codes
and the model's tap, and prints its figures. The second passes the tests and
the sign-off.

```
make lane
make check
```

`make lane` draws the serializer, builds the AMI library and runs `signoff
sim signoff/kazel.toml lane --corner typical`, which takes about 17 CPU
minutes: half a minute of calibration, five of edge characterisation in five
parallel workers, and 11 to 14 of lane transient.
`make lane CORNER=slow` runs another corner, and `python3 benches/eye_figure.py
FOLDER FILE.png` draws the eye of a finished run, and `python3
benches/training_figure.py FOLDER...` the training trace of finished `model`
runs. Longer runs outside CI are
make targets: `make edges` (the edge table of every code and tap, 19 to 27 CPU
minutes a corner) and `make crossed` (each block's shortest bench at the
crossed corners). `make tables` and `make channel` rebuild the generated
sizing tables and channel netlist. `make layout` writes the serializer's GDS
and `make picture` its figure, `make flow` runs the logic flow into
`build/flow`, `make ami` builds the AMI library and `make ibis` writes
`build/views/kazel.ibs` from the model runs of the last whole sign-off.

## 4. Sign-off

`signoff` is the sign-off tool that the project needs. `signoff run
signoff/kazel.toml` runs every bench of the configuration at the locked
corners and holds each figure to the specification's limits. `signoff run
signoff/serializer.toml` checks the drawn serializer (DRC, LVS, extraction
and its own bench at the three corners). The last line of each run is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason. `make check` runs
the tests, both sign-off runs and the IBIS writer on the model runs.

Each sign-off run also plants the slips under `tests/faults/` in a copy of
the project and requires a passing item to fail:

| Slip | Part | Item that fails |
|---|---|---|
| pull-down search reads the comparator with the pull-up sense (`logic_pulldown_sense`) | logic | `logic_failures`, `logic` bench |
| N side's pull-up trim bits 2 and 3 swapped (`driver_trim_bits_swapped`) | segment | `impedance`, `driver` bench |
| segment's weight not passed to its core (`segment_weight_dropped`) | segment | `model_eye_height`, `model` bench |
| NAND4 stack input rotation reversed (`serializer_stack_rotation_reversed`) | serializer layout | LVS, `signoff/serializer.toml` |
| half-unit bar drawn at the unit length (`half_leg_unit_bar`) | segment | none: it moves only the stretch row `impedance_ramp`, a listed miss in `signoff/pending` |

## 5. Repository

The table below lists the folders of the repository.

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the parents `driver`, `driver_merged`, `replica`, `tx` |
| `layout/` | gdstk script of the drawn serializer and its KLayout picture script |
| `flow/` | OpenROAD flow script, configuration and SDC of the logic |
| `views/` | IBIS writer and the C++ IBIS-AMI transmitter model |
| `rtl/` | the logic, one SystemVerilog module a file |
| `benches/` | ngspice decks and bench scripts, the sign-off's command benches (`transmitter.py`, `logic.py`) and the longer runs |
| `kazel/` | runner, calibration, replica plant, lane model, lane deck and measurements (Python) |
| `sizing/` | gm/ID, inverter delay, on-resistance and rppd tables with their generator |
| `channel/` | RLGC channel generator and its generated netlist |
| `signoff/` | sign-off configuration, locked limits, the pending list and recorded attempts |
| `doc/` | datasheet, review table, design notes and figures |
| `tests/` | pytest suite, cocotb cases, planted faults, behavioural stand-ins, cases and fixtures |

Python packages are listed in `requirements.txt`.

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
error rate. The model's statistical eye adds a stated jitter and noise budget
to the model waveform.

The driver, logic, flow and channel figures come from the benches of a whole
`signoff run signoff/kazel.toml`, as `bash .ci/run` ran them on a clean clone
of commit 97478f4 with an empty HOME. Those benches have not changed since.
The serializer, the package supply with its decoupling and the supply runs
came after, and the lane, model, edge, supply, decoupling and serializer
figures come from `signoff sim signoff/kazel.toml BENCH --corner CORNER` on
commit 8e61643 and from `signoff run signoff/serializer.toml` on commit
d57101e, whose serializer is the same. The lane carries PRBS7 at 2.0 Gb/s
through the pads, the channel model and the far-end model, with the IP's
`vdd` and `vss` each behind 0.1 nH and 50 mOhm of package. Each corner's codes
are found by the RTL bring-up in Icarus on that corner's replica plant, the
tap is trained by the model at that corner, and both codes take one live
step of one LSB at byte 10 (7 to 8 at typical, 10 to 9 at slow, 4 to 3 at
fast).

| Figure | Typical | Slow | Fast | Limit | Source | Run |
|---|---|---|---|---|---|---|
| codes found, pull-up / pull-down | 7 / 7 | 10 / 10 | 4 / 4 | 2 to 12 | schematic, logic | `lane` bench |
| trained tap (post segments) | 1 | 1 | 1 | 0 to 4 | model | `lane` bench |
| PRBS7 errors / bits compared | 0 / 129 | 0 / 128 | 0 / 129 | 0, at least 127 | extracted | `lane` bench |
| far-end eye height (mV) | 586.5 | 544.2 | 600.6 | at least 180, slow | extracted | `lane` bench |
| far-end eye width (UI) | 0.960 | 0.972 | 0.976 | at least 0.6, slow | extracted | `lane` bench |
| energy per bit (pJ) | 9.50 | 8.45 | 10.13 | at most 14, typical; 6.5, stretch, not met | extracted | `lane` bench |
| on-die rail, vdd less vss, peak to peak (mV) | 21.1 | 17.9 | 23.9 | at most 30 | extracted, package model | `lane` bench |
| current in the package's vdd, peak to peak (mA) | 26.8 | 24.8 | 28.4 | none | extracted, package model | `lane` bench |
| mean rising less falling far-end crossing, lane / model (ps) | 1.87 / 0.11 | 1.70 / 0.15 | 1.21 / 0.11 | lane -5 to 5 | extracted / model | `lane` bench |
| eye at 1e-12 with the lane's rail, height (mV) / width (UI) | 484.7 / 0.754 | 448.5 / 0.731 | 513.6 / 0.774 | none | model, lane rail | `lane` bench |
| model eye height over the lane's | 1.019 | 1.034 | 1.040 | 0.8 to 1.2 | model and extracted | `lane` bench |
| AMI eye height over the lane's | 1.019 | 1.035 | 1.040 | 0.9 to 1.1, stretch | AMI model, IBIS edges, extracted | `lane` bench |
| pad common mode, peak to peak (mV) | 65.4 | 90.3 | 58.4 | none | extracted | `lane` bench |
| lane transient ngspice CPU (s) | 578 | 537 | 574 | 900 (plan) | extracted | `lane` bench |
| pad crossing shift for a supply step, rising / falling (ps/mV) | -1.28 / -1.31 | -1.98 / -2.02 | -0.81 / -0.83 | none | extracted | `supply` bench |
| model eye height (mV) | 597.2 | 562.3 | 624.2 | at least 180 | model | `model` bench |
| model eye width (UI) | 0.9848 | 0.9816 | 0.9878 | at least 0.6 | model | `model` bench |
| model eye at 1e-12 with no supply term, height (mV) / width (UI) | 487.7 / 0.809 | 453.5 / 0.803 | 516.1 / 0.814 | none | model | `model` bench |
| rate at the sampling phase with no supply term, log10 (model bits weighed) | -185.8 (252) | -165.7 (252) | -201.7 (251) | none | model | `model` bench |
| impedance error through a -40 to 125 C ramp (%) | 3.48 | 2.40 | 4.80 | at most 5, stretch | model | `model` bench |
| codes stored at every tap | 16 | 16 | 16 | at least 16 | extracted | `edges` bench |
| composed taps 1 to 3 against direct runs (% of swing) | 0.69 | 0.81 | 0.70 | 1 (plan), the bench stops beyond it | extracted | `edges` bench |
| weighted deck against the 12-segment driver at k = 1 (% of swing) | 0.36 | 0.06 | 1.32 | 2 (plan), the bench stops beyond it | extracted | `edges` bench |
| stepped table of every code, ngspice CPU (s) | 451 | 412 | 518 | 600 (plan) | extracted | `edges` bench |
| IBIS C_comp (pF), [Ramp] at k = 0 rise / fall (V/ns) | 0.856, 8.92 / 7.28 | 0.891, 7.61 / 6.31 | 0.870, 9.58 / 7.81 | none | extracted | `model` bench, `make ibis` |
| AMI Tx_DCD (ps) | 0.94 | 0.85 | 0.61 | none | extracted | `lane` bench, `make ibis` |
| driver impedance a side, 25 C or corner temperature (ohm) | 50.67 to 50.91 | 51.48 to 51.53 | 51.24 to 51.62 | 45 to 55 | schematic | `driver` bench |
| driver impedance a side, -40 C / 125 C (ohm) | 50.09 to 50.31 / 49.99 to 50.26 | 49.30 to 49.72 at -40 C | 49.38 to 50.38 at 125 C | 45 to 55 | schematic | `driver` bench |
| driver impedance a side, fast process at 1.14 V and 125 C (ohm) | | | 50.01 to 50.82 | 45 to 55 | schematic | `driver` bench |
| driver impedance a side, ten mismatch samples with an untrimmed comparator (ohm) | 48.92 to 51.41 | | | 45 to 55 | schematic, mismatch | `driver` bench |
| trim DNL, worst of pull-up and pull-down (steps) | 0.015 | 0.037 | 0.047 | at most 0.5 | schematic | `driver` bench |
| de-emphasis, four post segments (dB) | 9.53 | 9.53 | 9.54 | at least 6.0, slow | schematic | `driver` bench |
| return loss up to 1 GHz (dB) | 17.50 | 17.10 | 17.32 | at least 12 | schematic | `driver` bench |
| pad capacitance (fF) | 204.7 | 222.2 | 187.5 | 200 to 210, typical | schematic | `driver` bench |
| serializer with 5 ps quadrature and 2 % duty error, worst of four runs: narrowest bit (UI), q/qb skew (ps), crossing offset (ps) | 0.977, 5.1, 0.93 | 0.967, 7.6, 1.23 | 0.975, 5.8, 0.61 | narrowest bit at least 0.9 UI | extracted | `serializer` bench |
| serializer DRC, LVS, size | no violation, 124 devices match, 102.4 x 19.65 um | | | | layout | `signoff/serializer.toml` |
| decap capacitance (pF), peak impedance behind the package (ohm) | 792.2, 0.879 | 759.1, 0.879 | 820.1, 0.886 | none | schematic | `decap` bench |
| channel loss at 1 GHz (dB) | 6.20 | | | 6.0 to 6.5 | channel model | `channel` bench |
| logic bench failures / tests / unknown outputs after reset | 0 / 20 / 0 | | | 0 / at least 6 / 0 | RTL | `logic` bench |
| routed logic setup / hold slack, 5 % derate (ns) | | 0.699 / 0.216 | 1.221 / 0.062 | at least 0 | routed logic | `flow` bench |
| routed logic violations, clocks (MHz), cells, area (um2) | 0, 125 and 250, 978, 17,237 of 53,377 | | | 0, 125 and 250 | routed logic | `flow` bench |

The statistical eye weighs the model waveform by 4-bit patterns with 5 ps rms
of random jitter, a bounded term as a dual-Dirac and 10 mV rms of far-end
noise. The bounded term is the phases' 5 ps quadrature error and, in the
`lane` bench, the pad crossing shift for a supply step times half the lane's
own rail, +/-13.8 / 18.0 / 9.9 ps. Its height is taken at the best phase. The
rate at the sampling phase is no statement about a link, and the margins at
1e-12 carry the meaning. The model follows the lane's crossing offset within
1.8 ps at every corner.

The lane transient runs on the merged view of the driver
(`circuits/driver_merged.sp`), whose eight main segments are one segment of
weight 8. In a run with no mismatch it gives the twelve-segment driver's
figures within 0.01 %, and it takes 741 CPU seconds at typical against 970
(`signoff/attempts/lane-cpu-4.md`). The slow-corner eye below was drawn by
`python3 benches/eye_figure.py` from the slow lane run of the table, with the
model's eye of the same run over it. The bathtub below is the slow corner of
the same run, with the supply term of its rail (`python3
benches/bathtub_figure.py FOLDER --bench lane --png
doc/figures/bathtub_slow.png`).

![Far-end eye at the slow corner, model over transistors](doc/figures/eye_slow.png)

![Bathtub of the model at the slow corner](doc/figures/bathtub_slow.png)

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
sim signoff/kazel.toml lane --corner typical`, which took about 14 CPU
minutes a corner in the runs of section 2: a third of a minute of
calibration, under four of edge runs at taps 0 and 4 and a supply-step run in
parallel workers with the model, and 9 to 10 of lane transient. `signoff sim
signoff/kazel.toml supply --corner CORNER` gives the supply sensitivity alone
in under two CPU minutes. `make lane CORNER=slow` runs another corner, `python3
benches/eye_figure.py FOLDER FILE.png` draws the eye of a finished run,
`python3 benches/training_figure.py FOLDER...` the training trace of
finished `model` runs and `python3 benches/bathtub_figure.py FOLDER...
--png FILE.png` their bathtubs.

`make edges` runs `signoff sim signoff/kazel.toml edges --corner
$(CORNER)`, the edge table of every code and tap, which the sign-off also
runs at every corner (about 18 CPU minutes a corner). `make crossed` runs
each block's shortest bench at the crossed corners, outside sign-off. `make
tables` and `make channel` rebuild the generated sizing tables and channel
netlist. `make layout` writes the serializer's GDS and `make picture` its
figure, `make flow` runs the logic flow into `build/flow` and `make ami`
builds the AMI library.

`make ibis` writes the IBIS-AMI kit from the `model` and `lane` runs of the
last whole sign-off. The table below lists its files, which stay side by
side in `build/views`.

| File | Contents |
|---|---|
| `kazel.ibs` | IBIS model of the pads, typical, slow (min) and fast (max) columns, waveforms at k = 0, and an [Algorithmic Model] naming the two files below |
| `kazel_tx.ami` | AMI parameters: `post_segments` (0 to 4) and `Tx_DCD` by corner |
| `kazel_tx.so` | AMI library for `Linux_gcc_64` |

A simulator takes the kit through the .ibs file alone. With pyibis-ami it is
opened as below, the library and parameter file being named relative to the
.ibs file.

```
from pathlib import Path
from pyibisami.ibis.file import IBISModel
from pyibisami.ami.model import AMIModel

kit = Path("build/views/kazel.ibs")
ibis = IBISModel(str(kit))
model = AMIModel(str(kit.parent / ibis.dll_file))    # parameters in kit.parent / ibis.ami_file
```

## 4. Sign-off

`signoff` is the sign-off tool that the project needs. `signoff run
signoff/kazel.toml` runs every bench of the configuration at the locked
corners and holds each figure to the specification's limits. `signoff run
signoff/serializer.toml` checks the drawn serializer (DRC, LVS, extraction
and its own bench at the three corners). The last line of each run is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason. `make check` runs
the tests, both sign-off runs and the IBIS-AMI kit writer, and fails if any
of them fails. No row takes the figures of the `supply` and `decap` benches,
so the sign-off run leaves them out with a note, and `make check` runs them
by `signoff sim` at the three corners after it and prints their figures.

In the CI run of commit 97478f4 the serializer ended in SIGNOFF PASS, and
the transmitter in SIGNOFF OPEN with 27 of 29 rows met, every fault caught
and the 567 tests passed. The two rows open then, `rail_ripple` and
`duty_cycle_distortion`, are met at every corner in the lane runs of section
2, and `signoff run signoff/serializer.toml` of the two-polarity serializer
ended in SIGNOFF PASS. The table below lists what stands in
`signoff/pending`.

| Item | Reason |
|---|---|
| stretch row `energy_budget` | 9.50 pJ a bit at typical against 6.5; replicas biased around searches only, the energy-aware tap and a lighter segment are not built yet |
| `segment-drawn` | the segment is not drawn, so `signoff/segment.toml` and its row `output_capacitance` are not built |
| findings R6-3, R6-4, R6-8, R7-3 and R7-5 of KAZEL design review (section 1) | not built yet, each under its own key |

Each sign-off run also plants the slips under `tests/faults/` in a copy of
the project and requires a passing item to fail:

| Slip | Part | Item that fails |
|---|---|---|
| pull-down search reads the comparator with the pull-up sense (`logic_pulldown_sense`) | logic | `logic_failures`, `logic` bench |
| N side's pull-up trim bits 2 and 3 swapped (`driver_trim_bits_swapped`) | segment | `impedance`, `driver` bench |
| segment's weight not passed to its core (`segment_weight_dropped`) | segment | `model_eye_height`, `model` bench |
| NAND4 stack input rotation reversed (`serializer_stack_rotation_reversed`) | serializer layout | LVS, `signoff/serializer.toml` |
| half-unit bar drawn at the unit length (`half_leg_unit_bar`) | segment | `trim_linearity`, `driver` bench |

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
| `kazel/` | runner, calibration, replica plant, lane model, statistical eye, edge table, lane deck and measurements (Python) |
| `sizing/` | gm/ID, inverter delay, on-resistance and rppd tables with their generator |
| `channel/` | RLGC channel generator and its generated netlist |
| `signoff/` | sign-off configuration, locked limits, the pending list and recorded attempts |
| `doc/` | datasheet, review table, design notes and figures |
| `tests/` | pytest suite, cocotb cases, planted faults, behavioural stand-ins, cases and fixtures |

Python packages are listed in `requirements.txt`.

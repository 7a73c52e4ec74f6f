# KAZEL 2.0 and 2.5 Gb/s SST transmitter

KAZEL is a 2.0 Gb/s source-series-terminated NRZ transmitter IP in IHP SG13G2
1.2 V CMOS for a die-to-die link over about 50 mm of organic package trace,
and it runs at 2.5 Gb/s on the same circuits when the integrator supplies
625 MHz phases. A 16-bit word enters the logic at 125 MHz. The logic hands a
main byte and a post byte (the same stream one bit later) to the transistor
lane at 250 MHz. Two identical slices retime each byte to nibbles (8:4) and
serialise them at quarter rate with four 500 MHz phases, and a 12-segment SST
driver sums the two streams at the pads, with 0 to 4 segments on the inverted
post stream as a two-tap FFE. At 2.5 Gb/s the word, byte and phase clocks are
156.25, 312.5 and 625 MHz.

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
its source (model, schematic or extracted). The serializer and the driver
segment are the drawn blocks, and every transistor bench simulates their
extracted netlists, the segment in all twelve driver places and both
replicas, with the other blocks as schematics, so those figures are marked
extracted. The
transistor simulations are noiseless, and a short PRBS7 run proves no low
error rate. The model's statistical eye adds a stated jitter and noise budget
to the model waveform.

The figures come from the whole CI run of commit 6e6ecdb (`signoff run` of
`signoff/kazel.toml`, `signoff/serializer.toml` and `signoff/segment.toml`,
and the `decap` bench that its `make check` ran), on the segment with its
legs at 0.9 of their first widths and its outputs on TopMetal2 straps, in
which every bench made its own runs.
The lane at k = 1 at 2.5 Gb/s is `python3 benches/lane_taps.py` on the
`lane_2g5` folders of the whole CI run of commit 930bffc, and was not made
again. The lane
carries PRBS7 at 2.0 and 2.5 Gb/s
through the pads, the channel model and the far-end model, with the IP's
`vdd` and `vss` each behind 0.1 nH and 50 mOhm of package. Each corner's codes
are found by the RTL bring-up in Icarus on that corner's replica plant, the
tap is trained by the model at that corner, and both codes take one live
step of one LSB at byte 10 (7 to 8 at typical, 11 to 12 at slow, 4 to 3 at
fast). The rows of whole CI runs name their own runs. The two
runs of commit ec2581f ran at once on the same machine, each on its own
cores.

| Figure | Typical | Slow | Fast | Limit | Source | Run |
|---|---|---|---|---|---|---|
| codes found, pull-up / pull-down | 7 / 7 | 11 / 11 | 4 / 4 | 2 to 12 | schematic, logic | `lane` bench |
| trained tap (post segments) | 0 | 0 | 0 | 0 to 4 | model | `lane` bench |
| PRBS7 errors / bits compared | 0 / 128 | 0 / 129 | 0 / 129 | 0, at least 127 | extracted | `lane` bench |
| far-end eye height (mV) | 563.2 | 535.4 | 580.2 | at least 180, slow | extracted | `lane` bench |
| far-end eye width (UI) | 0.953 | 0.935 | 0.974 | at least 0.6, slow | extracted | `lane` bench |
| energy per bit, composed with one search window (pJ) | 6.85 | 6.39 | 7.20 | at most 14, typical; 6.5, stretch | extracted | `lane` bench |
| energy per bit: output legs, pre-drivers, serializers, retimers, clocks, ctlreg, replicas off (pJ) | 3.39, 2.37, 0.36, 0.17, 0.40, 0.04, 0.00 | 3.10, 2.31, 0.32, 0.15, 0.36, 0.03, 0.00 | 3.65, 2.35, 0.40, 0.19, 0.43, 0.04, 0.00 | pre-drivers 2.38 (plan) | extracted | `lane` bench |
| search window, its share a bit at 1,024 words (pJ) | 0.140 | 0.127 | 0.154 | none | extracted | `lane` bench |
| on-die rail, vdd less vss, peak to peak (mV) | 15.5 | 14.0 | 16.8 | at most 30 | extracted, package model | `lane` bench |
| current in the package's vdd, peak to peak (mA) | 25.4 | 23.2 | 27.0 | none | extracted, package model | `lane` bench |
| mean rising less falling far-end crossing, lane / model (ps) | 1.93 / 0.09 | 1.64 / 0.76 | 1.15 / 0.14 | lane -5 to 5 | extracted / model | `lane` bench |
| eye at 1e-12 with the lane's rail, height (mV) / width (UI) | 471.7 / 0.745 | 440.3 / 0.716 | 502.5 / 0.766 | none | model, lane rail | `lane` bench |
| model eye height over the lane's: found codes alone, with the code step, with the code step and the rail (the row's figure) | 1.029, 1.029, 1.012 | 1.032, 1.033, 1.007 | 1.048, 1.025, 1.013 | 0.8 to 1.2; 0.95 to 1.05, stretch | model and extracted | `lane` bench |
| AMI eye height over the lane's | 1.031 | 1.032 | 1.049 | 0.9 to 1.1, stretch | AMI model, IBIS edges, extracted | `lane` bench |
| pads' common mode over the compared bits, code step included, peak to peak (mV) | 65.2 | 70.2 | 37.7 | at most 100 | extracted | `lane` bench |
| narrowest one-bit run at the pads (UI) | 0.982 | 0.963 | 0.988 | at least 0.9 | extracted | `lane` bench |
| nibble setup / hold to its mux slot, true at the serializer pins and complement at its slot branches (ps) | 636.3 / 700.0 | 476.2 / 787.4 | 743.6 / 643.3 | none | extracted | `lane` bench |
| lane transient ngspice CPU (s) | 455 | 477 | 505 | 900 (plan) | extracted | `lane` bench |
| 2.5 Gb/s: trained tap, PRBS7 errors / bits compared | 0, 0 / 129 | 0, 0 / 128 | 0, 0 / 128 | 0, at least 127 | model, extracted | `lane_2g5` bench |
| 2.5 Gb/s: far-end eye height (mV) / width (UI) at k = 0 | 511.9 / 0.930 | 478.6 / 0.845 | 528.5 / 0.961 | at least 180 / 0.6, slow | extracted | `lane_2g5` bench |
| 2.5 Gb/s: far-end eye height (mV) / width (UI), energy per bit composed (pJ) at k = 1 | 532.7 / 0.953, 7.06 | 448.4 / 0.764, 6.28 | 543.9 / 0.971, 7.42 | none | extracted | `benches/lane_taps.py` on the `lane_2g5` runs |
| 2.5 Gb/s: eye at 1e-12 with the lane's rail, height (mV) / width (UI) | 398.2 / 0.661 | 364.3 / 0.617 | 430.7 / 0.694 | none | model, lane rail | `lane_2g5` bench |
| 2.5 Gb/s: nibble setup / hold at the slot branches (ps) | 435.3 / 599.6 | 278.2 / 687.5 | 543.5 / 543.9 | setup at least 100 | extracted | `lane_2g5` bench |
| 2.5 Gb/s: energy per bit, composed (pJ) | 6.30 | 5.91 | 6.59 | 5.5, stretch, typical | extracted | `lane_2g5` bench |
| 2.5 Gb/s: energy per bit: output legs, pre-drivers, serializers, retimers, clocks, ctlreg (pJ), search share (pJ) | 2.87, 2.34, 0.35, 0.17, 0.40, 0.04; 0.112 | 2.64, 2.27, 0.32, 0.15, 0.37, 0.03; 0.102 | 3.08, 2.32, 0.40, 0.19, 0.43, 0.04; 0.123 | none | extracted | `lane_2g5` bench |
| 2.5 Gb/s: on-die rail (mV), crossing offset lane / model (ps) | 17.5, 0.33 / 0.39 | 15.6, -1.04 / 1.76 | 18.0, 0.14 / 0.21 | at most 30; lane -5 to 5 | extracted | `lane_2g5` bench |
| 2.5 Gb/s: model eye height over the lane's: found codes alone, with the code step, with the code step and the rail (the row's figure) | 1.034, 1.034, 1.002 | 1.051, 1.055, 1.009 | 1.051, 1.028, 1.009 | 0.8 to 1.2; 0.95 to 1.05, stretch | model and extracted | `lane_2g5` bench |
| 2.5 Gb/s: AMI eye height over the lane's | 1.034 | 1.052 | 1.052 | none | AMI model, extracted | `lane_2g5` bench |
| 2.5 Gb/s: pads' common mode (mV), narrowest one-bit run at the pads (UI) | 68.6, 0.963 | 85.2, 0.887 | 38.3, 0.973 | at most 100; at least 0.9 | extracted | `lane_2g5` bench |
| 2.5 Gb/s: lane transient ngspice CPU (s) | 399 | 394 | 446 | none | extracted | `lane_2g5` bench |
| pad crossing shift for a supply step, rising / falling (ps/mV) | -1.53 / -1.55 | -2.35 / -2.39 | -0.95 / -0.96 | none | extracted | `lane` bench (the `supply` bench prints the same) |
| model eye height (mV) | 579.5 | 551.4 | 607.7 | at least 180 | model, extracted edges | `model` bench |
| model eye width (UI) | 0.9728 | 0.9653 | 0.9758 | at least 0.6 | model, extracted edges | `model` bench |
| model eye at 1e-12 with no supply term, height (mV) / width (UI) | 484.4 / 0.793 | 458.1 / 0.782 | 510.9 / 0.798 | none | model, extracted edges | `model` bench |
| rate at the sampling phase with no supply term, log10 | -173.2 | -154.4 | -189.1 | none | model, extracted edges | `model` bench |
| impedance error through a -40 to 125 C ramp at a 64-word search interval (%) | 3.13 | 2.38 | 4.69 | at most 5, stretch | model | `model` bench |
| codes stored at every tap | 16 | 16 | 16 | at least 16 | extracted | `edges` bench |
| composed taps 1 to 3 against direct runs (% of swing) | 0.27 | 0.36 | 0.13 | 1 (plan), the bench stops beyond it | extracted | `edges` bench |
| weighted deck against the 12 placed extractions at k = 1 (% of swing) | 0.26 | 0.28 | 0.22 | 2 (plan), the bench stops beyond it | extracted | `edges` bench |
| stepped table of every code, ngspice CPU (s) | 432 | 395 | 514 | 600 (plan) | extracted | `edges` bench |
| IBIS [Ramp] at k = 0 rise / fall (V/ns); C_comp (pF) typ, min, max | 5.87 / 5.10; 1.032 | 5.13 / 4.40; 1.015 | 6.35 / 5.78; 1.063 | none | extracted | `model` bench, `make ibis` |
| AMI Tx_DCD (ps) | 0.96 | 0.82 | 0.58 | none | extracted | `lane` bench, `make ibis` |
| driver impedance a side, 25 C or corner temperature (ohm) | 51.05 to 51.32 | 50.43 | 51.44 to 51.84 | 45 to 55 | extracted | `driver` bench |
| driver impedance a side, -40 C / 125 C (ohm) | 50.35 to 50.59 / 50.56 to 50.88 | 49.65 to 50.08 at -40 C | 49.98 to 50.86 at 125 C | 45 to 55 | extracted | `driver` bench |
| driver impedance a side, fast process at 1.14 V and 125 C (ohm) | | | 50.71 to 51.36 | 45 to 55 | extracted | `driver` bench |
| driver impedance a side, ten mismatch samples with an untrimmed comparator (ohm) | 49.37 to 51.75 | | | 45 to 55 | extracted, mismatch | `driver` bench |
| trim DNL, worst of pull-up and pull-down (steps) | 0.013 | 0.032 | 0.044 | at most 0.5 | extracted replicas | `driver` bench |
| de-emphasis, four post segments (dB) | 9.51 | 9.48 | 9.52 | at least 6.0, slow | extracted | `driver` bench |
| return loss up to 1 GHz (dB) | 15.96 | 16.14 | 15.65 | at least 12 | extracted | `driver` bench |
| pad cell capacitance, pad metal and ESD (fF) | 204.7 | 222.2 | 187.5 | 200 to 210, typical | schematic pad | `driver` bench |
| serializer with 5 ps quadrature and 2 % duty error, worst of four runs: narrowest bit (UI), q/qb skew (ps), crossing offset (ps) | 0.977, 5.3, 1.02 | 0.964, 9.1, 1.23 | 0.974, 6.1, 0.66 | narrowest bit at least 0.9 UI | extracted | `serializer` bench |
| the same at 2.5 Gb/s | 0.967, 5.8, 1.00 | 0.939, 10.2, 1.48 | 0.968, 6.3, 0.58 | narrowest bit at least 0.9 UI | extracted | `serializer` bench |
| serializer DRC, LVS, size | no violation, 124 devices match, 102.4 x 19.65 um | | | | layout | `signoff/serializer.toml` |
| segment DRC, LVS, size | no violation, LVS match, 211.8 x 26.7 um (5,655.1 um2) | | | | layout | `signoff/segment.toml` |
| segment output capacitance at 1 GHz, code 7 (fF) | 60.0 to 71.6 over the corners | | | at most 100 | extracted | `segment` bench |
| driver column, twelve segments abutted on their vss rails | 211.8 x 320.4 um (67,861 um2) at a 26.7 um pitch | | | | layout, by abutment | `layout/segment.py` |
| decap capacitance (pF), peak impedance behind the package (ohm) | 792.2, 0.879 | 759.1, 0.879 | 820.1, 0.886 | none | schematic | `decap` bench |
| channel loss at 1 GHz (dB) | 6.20 | | | 6.0 to 6.5 | channel model | `channel` bench |
| logic bench failures / tests / unknown outputs after reset | 0 / 23 / 0 | | | 0 / at least 6 / 0 | RTL | `logic` bench |
| routed logic setup / hold slack, 5 % derate (ns) | | 0.456 / 0.115 | 0.828 / 0.055 | at least 0 | routed logic | `flow` bench |
| routed logic violations, clocks (MHz), cells, area (um2) | 0, 156.25 and 312.5, 1240, 22,950 of 70,225 | | | 0, at least 156.25 and 312.5 | routed logic | `flow` bench |
| whole CI run on 8 cores, wall (s) / CPU (minutes) | 2227 / 282 | | | 1800 / 180 (plan) | whole check | `.ci/run`, commit 0db9a97 |
| the same figures in an earlier run, wall (s) / CPU (minutes) | 2201 / 264 | | | 1800 / 180 (plan) | whole check | `.ci/run`, commit 02b0138 |
| the same figures in an earlier run, wall (s) / CPU (minutes) | 1762 / 216 | | | 1800 / 180 (plan) | whole check | `.ci/run`, commit 6e6ecdb |
| the same work before the column's straps, wall (s) / CPU (minutes) | 1489 / 182 | | | 1800 / 180 (plan) | whole check | `.ci/run`, commit c184602 |
| the same work in an earlier run, wall (s) / CPU (minutes) | 1320 / 167 | | | 1800 / 180 (plan) | whole check | `.ci/run`, commit bdfc39e |
| the same work in an earlier run, wall (s) / CPU (minutes) | 1468 / 186 | | | 1800 / 180 (plan) | whole check | `.ci/run`, commit 15ada01 |
| whole CI run on 8 cores with a store of runs shared between benches, wall (s) / CPU (minutes) | 1373 / 164 | | | 1800 / 180 (plan) | whole check | `.ci/run`, commit fc0d836 |
| whole CI run on 6 of 8 cores (`taskset -c 2-7`), wall (s) / CPU (minutes) | 1728 / 153 | | | 1800 / 180 (plan) | whole check | `.ci/run`, commit ec2581f |
| whole CI run on 2 cores (`taskset -c 0,1`), wall (s) / CPU (minutes) | 5331 / 159 | | | 7200 / 180 | whole check | `.ci/run`, commit ec2581f |

The statistical eye weighs the model waveform by 4-bit patterns with 5 ps rms
of random jitter, a bounded term as a dual-Dirac and 10 mV rms of far-end
noise. The bounded term is the phases' 5 ps quadrature error and, in the
`lane` bench, the pad crossing shift for a supply step times half the lane's
own rail, +/-9.2 / 11.9 / 6.2 ps. Its height is taken at the best phase. The
rate at the sampling phase is no statement about a link, and the margins at
1e-12 carry the meaning. The model follows the lane's crossing offset within
1.1 ps at every corner.

Training takes the smallest tap whose eye at 1e-12 is within 5 % of the best
height and of the best width over taps 0 to 4, and that is k = 0 at every
corner and at both rates. The lane runs with the replicas, the divider and the comparator off,
as the logic holds them between searches, and its energy figure adds one
search window's energy from a transistor run of its own, spread over the
1,024 words between two searches. The datasheet gives the split by supply
group at every corner (section 5.2).

The lane transient runs on the merged view of the driver
(`circuits/driver_merged.sp`): two weighted copies of the segment, 12 - n on
the main data and n on the post tap, with n = max(tap, 1) set by the deck. In
a run with no mismatch the first merged view, eight main segments as one
beside four placed post segments, gave the twelve-segment driver's figures
within 0.01 % (`signoff/attempts/lane-cpu-4.md`). On the extracted segment at
typical the two copies give that view's lane figures within 0.002 %, in 437
CPU seconds against 632 with both runs side by side. The slow-corner eye
below was drawn by `python3 benches/eye_figure.py` from the slow lane run of
the table, with the model's eye of the same run over it. The bathtub below is the slow corner of
the same run, with the supply term of its rail (`python3
benches/bathtub_figure.py FOLDER --bench lane --png
doc/figures/bathtub_slow.png`).

The `lane_2g5` bench runs the same deck with 625 MHz phases, the model
characterised and trained at 2.5 Gb/s, and the search window at the
156.25 MHz word clock. Its rows all hold. At the slow corner the pads of a
single bit reach only about 0.85 V of their 0.95 V level before the next edge,
so the lane's eye is 0.718 UI wide against the model's 0.942, and the model's
height is 1.164 times the lane's, the closest of any row to its limit (design
notes, section 1.6). The retimer hands every nibble bit over as its latch
opens, 2 UI before its slot, so the complement nibble keeps 277 ps of setup at
its slot branches at slow. Energy at 2.5 Gb/s is 6.35 pJ a bit at typical,
over the 5.5 pJ of the stretch row `rate_2g5_energy_budget`.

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
sim signoff/kazel.toml lane --corner typical`, which took 11 to 12 CPU
minutes a corner in the whole CI run of section 2: a third of a minute of
calibration, three of edge runs at taps 0 and 4 and a supply-step run with the
model, and seven or eight of lane transient with the search window run beside
it. `signoff sim signoff/kazel.toml lane_2g5 --corner CORNER` runs the lane
at 2.5 Gb/s in about the same time. `make lane-taps` then reruns that lane's
transient at k = 1, the tap of the tallest eye at 0 V (`TAPS=...` sets others). `signoff sim
signoff/kazel.toml supply --corner CORNER` gives the supply sensitivity alone
in under two CPU minutes. `make lane CORNER=slow` runs another corner, `python3
benches/eye_figure.py FOLDER FILE.png` draws the eye of a finished run,
`python3 benches/training_figure.py FOLDER...` the training trace of
finished `model` runs and `python3 benches/bathtub_figure.py FOLDER...
--png FILE.png` their bathtubs.

`make edges` runs `signoff sim signoff/kazel.toml edges --corner
$(CORNER)`, the edge table of every code and tap, which the sign-off also
runs at every corner (10 to 11 CPU minutes a corner in that run, whose edge
runs at taps 0 and 4 came from the `lane` bench's, and about three more
alone). `make crossed` runs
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
| `kazel.ibs` | IBIS 7.1 model of the pads, typical, slow (min) and fast (max) columns except C_comp, whose min and max are its smallest and largest values, waveforms at k = 0, and an [Algorithmic Model] naming the two files below |
| `kazel_tx.ami` | AMI parameters (AMI_Version 7.1) of the kit for lanes at 2.0 and 2.5 Gb/s, characterised at 2.0 Gb/s: `post_segments` (0 to 4, by default the tap trained at the typical corner) and `Tx_DCD` by corner |
| `kazel_tx.so` | AMI library for `Linux_gcc_64` with libstdc++ linked as a shared library, needing no symbol newer than GLIBC_2.28 and GLIBCXX_3.4.25, which `make ami` checks |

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
signoff/serializer.toml` and `signoff run signoff/segment.toml` check the
drawn serializer and segment (DRC, LVS, extraction, LEF and each one's own
bench at the three corners). The last line of each run is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason. `make check` runs
the tests, both sign-off runs and the IBIS-AMI kit writer, and fails if any
of them fails. No row takes the figures of the `supply` and `decap` benches,
so the sign-off run leaves them out with a note. `make check` runs the
`decap` bench by `signoff sim` at the three corners after it and prints its
figures. The `lane` bench prints the `supply` bench's figures from its own
supply-step run, so `make check` does not run that bench again.

In the whole CI run of commit 6e6ecdb the transmitter's verdict was SIGNOFF
OPEN with 43 of 46 items passed. The three failures stand in
`signoff/pending`: the two idle rows and `rate_2g5_narrowest_pad_bit` at
slow (0.887 UI against 0.9). Every fault was caught in the three
configurations, the serializer and the segment ended in SIGNOFF PASS, and
the 1027 tests passed. The stretch rows `energy_budget` and
`rate_2g5_energy_budget` are printed unmet at 6.85 and 6.30 pJ a bit. The
run took 1762 s and 216 CPU minutes on 8 cores, within the plan's 30
minutes and over its 180 CPU minutes, so `design-ci-cpu` stays in
`signoff/pending`. The
whole CI run of commit 02b0138, whose changes after 6e6ecdb are tests and
documents, printed every figure identically and passed 1029 tests, in 2201 s
and 264 CPU minutes, and that of commit 0db9a97, which adds two deck tests,
in 2227 s and 282 CPU minutes with 1031 tests, over both of the plan's
figures, because the same lane deck took 558 and 594 CPU s at typical there
against 455. The earlier runs of commits 15ada01, bdfc39e and c184602,
on the segment before its output straps, took 1468, 1320 and 1489 s and 186,
167 and 182 CPU minutes.

On four cores or more `make check` runs the tests and the drawn cells'
sign-off beside the transmitter's. On fewer it runs the tests, the
transmitter's sign-off and the drawn cells' sign-off one after another, with
one sign-off slot a core and one ngspice worker a bench, so that a bench's
time-out is spent on its own simulation and not on waiting for a core that
another step holds. In a whole check every ngspice run, of every bench and
test, first takes one of the machine's cores (`kazel/cores.py`): the lane's runs take the first
core that frees, and the others wait their turn in a queue. This decides only
when a run is made, never what it gives. Every bench makes every run it uses
in its own run folder, so a calibration or an edge run at the found codes is
made again by each bench that needs it. The table below lists what stands
in `signoff/pending`.

| Item | Reason |
|---|---|
| `idle_differential`, `idle_common_mode_step`, `review-R8-10` | electrical idle and its pad bias are not built yet |
| `review-R9-6` | the pad stays schematic |
| `design-serializer-skew-2g5` | the serializer's q/qb skew at slow and 2.5 Gb/s is 10.4 ps, over its 10 ps sizing rule, which no locked row holds |
| `rate_2g5_narrowest_pad_bit` | the shortest one-bit run at the pads is 0.887 UI at slow and 2.5 Gb/s against 0.9, after three recorded attempts (review finding R10-2) |
| `design-ci-cpu` | whole CI runs took 186, 167 and 182 CPU minutes on the same work, and 216, 264 and 282 with the column's straps, against 180, while the lane deck takes the same CPU before and after the straps |
| `clkbuf-drawn`, `retimer-drawn`, `ctlreg-drawn`, `decap-drawn`, `calref-drawn`, `comparator-drawn`, `pad-drawn` | the cells' limits are locked, and their layouts, configurations and rows are not built yet |

Each sign-off run also plants the slips under `tests/faults/` in a copy of
the project and requires a passing item to fail:

| Slip | Part | Item that fails |
|---|---|---|
| pull-down search reads the comparator with the pull-up sense (`logic_pulldown_sense`) | logic | `logic_failures`, `logic` bench |
| driver parent's pull-up trim bits 2 and 3 exchanged in all twelve places (`driver_trim_bits_swapped`) | driver | `impedance`, `driver` bench |
| weighted copy of the segment drops its weight (`segment_weight_dropped`) | weighted copy | `model_eye_height`, `model` bench |
| NAND4 stack input rotation reversed (`serializer_stack_rotation_reversed`) | serializer layout | LVS, `signoff/serializer.toml` |
| half-unit bar drawn at the unit length (`half_leg_unit_bar`) | segment layout | LVS, `signoff/segment.toml` (its LVS compares bar lengths) |
| gates of the weight-4 and weight-8 pull-up legs exchanged (`segment_trim_gates_exchanged`) | segment layout | LVS, `signoff/segment.toml` |

## 5. Repository

The table below lists the folders of the repository.

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the parents `driver`, `driver_merged`, `replica`, `tx` |
| `layout/` | gdstk scripts of the drawn serializer and segment, their LEF writer and the KLayout picture script |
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

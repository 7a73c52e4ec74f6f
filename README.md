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
a time on a byte boundary through a retiming register, so calibration can keep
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

The logic block is not built yet. In the transistor lane its place is taken
by the testbench's kit flip-flops, which launch the bytes and codes on `clkb`.

## 2. Results

The table below gives every figure measured so far, the run that made it and
its source (schematic, model or extracted layout). All lane figures come from
transistor schematics of every block with estimated wire loads. The
simulations are noiseless, and a short PRBS7 run proves no low error rate.

The lane runs below are the `lane` bench of `signoff run signoff/kazel.toml`
(`benches/lane.py`), PRBS7 at 2.0 Gb/s through the pads, the channel model and
the far-end model. The tap is fixed at post[3:0] = 0011 (two of twelve
segments on the post-cursor), and both codes step from 7 to 8 at byte 11, at
every corner, because the logic that finds the codes is not built yet.

| Figure | Typical | Slow | Fast | Limit | Source | Run |
|---|---|---|---|---|---|---|
| PRBS7 errors | 0 | 0 | 0 | 0 | schematic | `lane` bench |
| PRBS7 bits compared | 137 | 136 | 137 | at least 127 | schematic | `lane` bench |
| far-end eye height (mV) | 505.7 | 461.1 | 549.4 | at least 180, slow | schematic, fixed tap | `lane` bench |
| far-end eye width (UI) | 0.969 | 0.969 | 0.969 | at least 0.6, slow | schematic, fixed tap | `lane` bench |
| energy per bit (pJ) | 9.78 | 8.28 | 11.47 | at most 14, typical | schematic | `lane` bench |
| channel loss at 1 GHz (dB) | 6.20 | | | 6.0 to 6.5 | channel model | `channel` bench |
| pad capacitance (fF) | 204.7 | 222.2 | 187.5 | 200 to 210, typical | schematic | `benches/pad_cap.sp` |
| calibrated code, pull-up / pull-down | 7 / 7 | 10 / 10 | 4 / 4 | 2 to 12 | schematic | `benches/segment_codes.py` |
| driver impedance a side at the calibrated code (ohm) | 50.4 to 50.7 | 51.2 | not run | 45 to 55 | schematic | `benches/driver_check.py` |
| de-emphasis, four post segments (dB) | 9.51 | 9.50 | not run | at least 6.0, slow | schematic | `benches/driver_check.py` |
| comparator offset sigma (mV) | 1.61 | 1.58 | not run | at most 2.5 | schematic, mismatch | `benches/comparator_offset.py` |

The eye rows of the specification are held at the slow corner with the
trained tap and the extracted serializer. The figures above use the fixed tap
and the serializer's schematic, so they stand as a first look. The driver
figures come from the block benches, not yet from the sign-off's `driver`
bench. The typical far-end eye is shown below.

![Far-end eye at the typical corner](doc/figures/eye_typical.png)

Rows of the specification that are not met or not built yet are listed in
`signoff/pending`, which CI prints.

## 3. Set-up and use

Two commands do the set-up on a fresh machine of this kind (ngspice, the IHP
SG13G2 PDK under `$PDK_ROOT` and `signoff` installed). The first runs the main
job, the transistor lane at the typical corner, and prints its figures. The
second passes the tests and the sign-off.

```
make lane
make check
```

`make lane` takes about 35 CPU minutes, because the deck holds about 4000
PSP MOSFETs. `make lane CORNER=slow` runs another corner, and `benches/lane.py --eye
FILE.png` writes the far-end eye. `make tables` and `make channel` rebuild the
generated sizing tables and channel netlist.

## 4. Sign-off

`signoff` is the sign-off tool that the project needs. `signoff run
signoff/kazel.toml` runs every bench of the configuration at the locked
corners and holds each figure to the specification's limits. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending` with its reason.

## 5. Repository

The table below lists the folders of the repository.

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the parents `driver`, `replica`, `tx` |
| `benches/` | ngspice decks and bench scripts, one for each block and the whole lane |
| `kazel/` | runner, lane deck, measurements and channel functions (Python) |
| `sizing/` | gm/ID, inverter delay, on-resistance and rppd tables with their generator |
| `channel/` | RLGC channel generator and its generated netlist |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, review table, design notes and figures |
| `tests/` | pytest suite, behavioural stand-ins, cases and fixtures |

Python packages are listed in `requirements.txt`.

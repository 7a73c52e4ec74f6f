# Narrowest pad bit at 2.5 Gb/s, attempt 1: one gate chain for every leg

## Change

Every leg of both halves, base and trim alike, took the inverted data through
a gating gate (NOR2 for the pull-up, NAND2 for the pull-down) and an inverter.
The spine inverter for the light legs (`xb2`) and its `data` line went, and
the code lines changed polarity in `segment_gate` so that no half needed code
inverters. The drivers were sized near FO5 with the wire of the drawn cell,
the base leg's pull-up gating was two NOR2s in parallel, and the device that
turns a leg off in each gating gate was drawn at 0.6 of its balanced width.

## Run

`sizing/pulse_widths.py` on the extraction of the redrawn cell, slow corner,
2.5 Gb/s, code 10, weighted segment at 12 with the extracted serializers and
the characterisation load (`build/predriver/v1_slow_2g5_short`), against the
landed cell in the same bench (`build/predriver/landed_slow_2g5_short`).

| Figure | Landed cell | Attempt 1 |
|---|---|---|
| narrowest pad bit (UI) | 0.807 | 0.799 |
| mean one-bit width at the pads (ps) | 330.9 | 330.5 |
| pads' common mode, peak to peak (mV) | 83.1 | 153.3 |
| pre-driver charge a transition, 12 segments (pJ) | 4.19 | 5.46 |
| spine (`datab`) wire of the extraction (fF) | 14.4 | 28.6 |

## Result

No gain in width, 30 % more energy and twice the common-mode movement. The
spine ran along twice as many gating gates in both rows, and the pull-up
NOR2s, whose PMOS stacks one NOR2 row limits to 2 um, loaded it with 20 fF of
gates. The gating gates' skew put 113 ps between the base legs' edges at slow.

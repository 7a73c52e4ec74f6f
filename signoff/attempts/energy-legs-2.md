# Lane energy, attempt 2: legs at 13% transistor share

## Change

The sizes of attempt 1 with the pre-driver re-aligned at slow: leg
transistors at two thirds of the landed widths (pull-up unit 1 um,
pull-down unit 0.4 um, 13% of the leg at typical and 0.45 V), the bars
shortened to keep every leg's resistance, the pull-up base driver at
1.1/2.4 um, its gating NOR2 at 0.35/1.4 um, the weight-8 pull-down driver at
0.55/1.1 um, and the other gate drivers and gating gates scaled to their
loads. This was commit aa81c16.

## Run

The six lane runs, the driver at three corners and the edges at slow, each
by `signoff sim signoff/kazel.toml BENCH --corner CORNER --out
build/sim/final-BENCH-CORNER`, with the figures in
`build/sim/final-BENCH-CORNER/spec/BENCH/CORNER/command.log`. The crossed
corners came from `python3 benches/crossed.py --block segment` on the same
cell (`build/crossed-seg-final`) and on the landed cell
(`build/crossed-seg-base`). The landed cell's lane and driver figures come from
the same benches in `build/sim/base-BENCH-CORNER`.

The following table gives the figures that moved most.

| Figure | Landed cell | Attempt 2 |
|---|---|---|
| energy per bit, typical, 2.0 Gb/s (pJ) | 6.947 | 6.490 |
| energy per bit, typical, 2.5 Gb/s (pJ) | 6.403 | 5.944 |
| pads' common mode, typical, 2.0 Gb/s (mV) | 95.3 | 75.2 |
| pads' common mode, slow, 2.5 Gb/s (mV) | 85.4 | 93.4 |
| narrowest pad bit, slow, 2.5 Gb/s (UI) | 0.870 | 0.875 |
| far-end eye width, slow, 2.0 Gb/s (UI) | 0.947 | 0.910 |
| far-end eye width, slow, 2.5 Gb/s (UI) | 0.848 | 0.821 |
| least rppd share of a leg, ss_bcs_passive | 0.876 | 0.810 |
| least rppd share of a leg, ff_wcs_passive | | 0.903 |

## Result

Every lane, driver and edge row held, but the legs fail the 85% rppd rule at
the crossing of slow transistors against fast resistors at 125 C, where the
transistor's share is 1.45 times its typical share. The rule therefore bounds
the typical share near 10%, not 13 to 14%. The far-end eye also lost 0.011
to 0.037 UI of width, and at typical the loss sits in the bits around the
live code step.

The fix narrows the leg transistors only to 0.9 of the landed widths
(pull-up unit 1.35 um, pull-down unit 0.54 um, 9.6% and 9.3% of the leg at
typical), which keeps 86.2% in the bars at that crossing
(`build/crossed-seg-c6`), and takes the pre-driver back toward the landed
sizes. With the landed gates there, the weight-8 pull-down leg lagged its
base leg by 60 ps at slow (`build/pw/c4-slow`), so its gating NAND2 and its
driver are drawn at 0.6/0.55 um and 0.65/1.3 um, which brings every trim leg
within 38 ps of its base leg (`build/pw/c6-slow`).

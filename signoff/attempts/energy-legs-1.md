# Lane energy, attempt 1: narrow legs with the gate drivers scaled to their loads

## Change

Every leg transistor was narrowed to two thirds (pull-up unit 1.5 to 1 um,
pull-down unit 0.6 to 0.4 um), so that it takes 13% of its leg at typical,
and every bar was shortened to keep the leg's resistance at 0.45 V within
0.1%. Each gate driver and gating gate was then scaled by the ratio of its
estimated load, the old leg and wire against the new, with the leg gates
taken at 1.5 and 1.75 fF/um.

## Run

`python3 sizing/pulse_widths.py` on the extraction of this cell, at slow and
2.5 Gb/s with codes 10 and 11 (`build/pw/c1-slow`) and at typical and
2.0 Gb/s with codes 7 and 8 (`build/pw/c1-typ`), each run's report in the
`.txt` file beside its folder. The landed cell was run the same way
(`build/pw/base-slow`, `build/pw/base-typ`).

The following table gives the mid-swing crossings of the base and trim legs
against the base leg of the same half, at slow, 2.5 Gb/s and code 10, for a
sent rising and a sent falling bit.

| Leg | Landed cell (ps) | Attempt 1 (ps) |
|---|---|---|
| pull-up, weight 8 | -11, +4 | +18, +30 |
| pull-up, weight 2 | +12, +39 | +49, +80 |
| pull-down, weight 8 | +7, +11 | +47, +40 |
| pull-down, weight 2 | +39, +36 | +46, +47 |

## Result

The pre-drivers fell from 2.579 to 2.252 pJ a bit at typical, but the legs
no longer crossed together. The narrow fingers carry more gate capacitance
per um than the tables' wide devices, so the trim drivers scaled by the
estimate came out slow, while the shorter cell (25.7 um against 27.7 um)
took 13 to 18 ps off the select pair and the spine. The pull-up base leg,
whose driver lost the most load, ran 48 ps ahead of its landed timing and
widened the base legs' overlap on a rising bit from 25 to 70 ps.

The fix, taken into attempt 2, draws the pull-up base driver under its load
(1.1/2.4 um), the pull-up gating NOR2 at 0.35/1.4 um, the weight-8 pull-down
driver at 0.55/1.1 um and the light-leg gates' slow devices wider, which
brings every trim leg within 37 ps of its base leg at slow
(`build/pw/c2-slow`).

# Narrowest pad bit at 2.5 Gb/s, attempt 3: balanced chain held to the energy

## Change

Attempt 2 with the front of the chain trimmed back toward the landed energy
(select output NAND2 at 0.9 um, spine inverter at 1.4/2.6 um, pull-up base
gating PMOS stack at 1.8 um), the pull-down gating PMOS brought nearer
balance so the base legs overlap by 33 to 45 ps at slow rather than 60, and
the trim legs' gates resized so that every leg crosses mid-swing within about
35 ps of its half's base leg at slow. Two gating gates in parallel for the
base legs were tried on the way and dropped: no gain in width for 6.7 % more
pre-driver energy in the bench.

## Run

`signoff sim signoff/kazel.toml lane_2g5 --corner slow` and `signoff sim
signoff/kazel.toml lane --corner typical` on the extraction of this cell
(`build/predriver/lane/v12_lane_2g5_slow.log`,
`build/predriver/lane/v12_lane_2g0_typical.log`).

| Figure | Landed cell | Attempt 3 |
|---|---|---|
| narrowest pad bit, slow, 2.5 Gb/s (UI) | 0.75 | 0.870 |
| narrowest pad bit, typical, 2.0 Gb/s (UI) | | 0.981 |
| pads' common mode, slow, 2.5 Gb/s (mV) | 131 | 85.4 |
| pads' common mode, typical, 2.0 Gb/s (mV) | 183 to 190 | 95.3 |
| far-end eye, slow, 2.5 Gb/s (mV, UI) | 428, 0.718 | 459.2, 0.848 |
| pre-drivers, typical, 2.0 Gb/s (pJ a bit) | 2.38 | 2.441 |

## Result

The row is still missed by 0.030 UI. In the bench the serializer's outputs
already lose 14 to 18 ps of the one-bit pulse at slow and the chain loses
another 18 ps, most of it in the select pair and the gating gates, whose
outputs stay near FO7 because each fF there is switched in 24 halves. A
wider chain gives width only at more pre-driver energy than the landed cell,
which already spends 2.6 % more here.

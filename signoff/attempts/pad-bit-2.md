# Narrowest pad bit at 2.5 Gb/s, attempt 2: the landed chain balanced

## Change

The landed chain (select pair, spine, gating gate and inverter for the heavy
legs, one NAND2 or NOR2 from `data` for the light legs) was kept and every
gate balanced at slow. The select NAND2s got a wide NMOS on their static
select input (`segment_select`), the select output NAND2 grew from 0.6 to
1 um, the pull-up gating NOR2s' PMOS stacks grew to 2, 1.6 and 1.4 um, the
pull-down base driver's NMOS went from 0.6 to 1 um, and the light legs'
gates were balanced.

## Run

`signoff sim signoff/kazel.toml lane_2g5 --corner slow` with the extraction of
this cell (`build/predriver/lane/v5_lane_2g5_slow.log`), after the bench runs
`build/predriver/v5_slow_2g5_short` and `v5_typical_2g0_short`.

| Figure | Landed cell (review R10-2) | Attempt 2 |
|---|---|---|
| narrowest pad bit (UI) | 0.75 | 0.8775 |
| far-end eye (mV, UI) | 428, 0.718 | 460.5, 0.854 |
| pads' common mode, peak to peak (mV) | 131 | 88.4 |
| pre-drivers at slow (pJ a bit) | | 2.166 |
| pre-drivers at typical, 2.0 Gb/s, bench (pJ a bit, landed 2.521) | | 2.577 |

## Result

The row is missed by 0.023 UI. The lane's narrowest one-bit runs follow runs
of two or three bits, which the bench's pattern does not send, so the bench
reads 0.910 UI where the lane reads 0.878. The pre-drivers spend 2.2 % more
than the landed cell at typical in the bench.

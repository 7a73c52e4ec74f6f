# Lane CPU time, attempt 3: shorter start-up, looser tolerances, 14 to 18 ps

## Change

The lane deck of the lane stage: ctlreg is reset with the divider, the
first byte is launched at 3 ns in place of 7 ns, the first compared sample
is 10 ns after it, and the run stops at 78 ns (129 compared bits, 88 ns and
137 bits before). The code step is launched at byte 10, a word boundary.
Code bits that do not step come from tie cells, and the bits that step the
same way share one bench flop. The Newton tolerances of attempt 2 (F) were
kept. Runs at the typical corner with codes 7 then 8 and post[3:0] = 0011:

- H: 10 ps cap, default tolerances, the reference of this deck.
- I: 16 ps cap. K: I with `trtol=10`. N: I stopped at 77 ns with the first sample 9 ns after launch.
- J: 14 ps cap. L: 18 ps cap.
- P and Q: I and J with sine sources in place of the pulse sources ahead of the phase buffers.

## Run

One ngspice process each, on a machine shared with other jobs (load average
2 to 7 on 8 logical CPUs), so CPU times of different runs compare only
roughly. K repeats I's points exactly and took 2 % more CPU time. Deviations are against H, and in brackets against the
first 10 ps reference of attempt 1, whose width was 0.9423 UI and energy
9.842 pJ.

| Run | CPU (s) | time points | errors | height (mV) | width (UI) | energy (pJ) |
|---|---|---|---|---|---|---|
| H, 10 ps | 1622 | 8732 | 0 | 505.7 | 0.9429 (+0.06 %) | 9.804 (-0.39 %) |
| I, 16 ps | 966 | 5769 | 0 | 505.7 (0.00 %) | 0.9507 (+0.83 %, +0.89 %) | 9.808 (+0.05 %, -0.34 %) |
| K, 16 ps, trtol=10 | 986 | 5769 | 0 | 505.7 | 0.9507 | 9.808 |
| N, 16 ps, 77 ns | 970 | 5695 | 0 of 127 | 505.7 | 0.9507 | 9.866 |
| J, 14 ps | 1062 | 6548 | 0 | 505.7 (0.00 %) | 0.9486 (+0.61 %, +0.67 %) | 9.807 (+0.04 %, -0.35 %) |
| L, 18 ps | 925 | 5300 | 0 | 505.7 (-0.01 %) | 0.9521 (+0.98 %, +1.04 %) | 9.813 (+0.09 %, -0.29 %) |
| P, 16 ps, sine | 1128 | 5034 | 0 | 505.7 | 0.9160 (-2.86 %) | 9.811 |
| Q, 14 ps, sine | 1232 | 5745 | 0 | 505.7 | 0.9154 (-2.91 %) | 9.808 |

## Result

I is the chosen setting: 16 ps cap, `.option reltol=2e-3 vntol=1e-5
abstol=1e-10`, 78 ns. Every judged figure is within 1 % of both 10 ps runs,
and it takes 966 CPU seconds, 16.1 minutes against 15. L is faster but its
width is 1.04 % off the first reference. I holds about 900 points more than
the cap alone sets (4,875). trtol did not move them, and the sine sources,
which set no breakpoints, removed about 700, so most of them follow the
breakpoints of the pulse sources. The sine sources also moved the far-end
rising crossings 18 ps against the falling ones, because they change the
edges into the phase buffers, so they were dropped. Each Newton iteration
costs about 48 ms for the 4,150 devices, so the target is not reached
without fewer devices in the lane.

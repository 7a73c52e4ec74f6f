# Lane CPU time, attempt 2: a 14 ps step cap, and looser Newton tolerances

## Change

Two runs on the netlist of attempt 1 (shared gating), with the first lane
deck (88 ns):

- G: step cap 14 ps, default tolerances.
- F: step cap 10 ps, with `.option reltol=2e-3 vntol=1e-5 abstol=1e-10`.

## Run

Typical corner, one ngspice process each, machine shared as in attempt 1.
Figures over bits 14 to 134 against the same 10 ps reference.

| Figure | 10 ps reference | G, 14 ps | F, 10 ps, looser tolerances |
|---|---|---|---|
| ngspice CPU time (s) | 2136 for 80 ns | 1571 for 88 ns | 1788 for 88 ns |
| time points | | 7435 | 9852 |
| Newton iterations, operating point included | | 29891 (1579 in the operating point) | 33946 (363 in the operating point) |
| PRBS7 errors | 0 | 0 | 0 |
| eye height (mV) | 505.7 | 505.7 (0.00 %) | 505.7 (0.00 %) |
| eye width (UI) | 0.9423 | 0.9471 (+0.50 %) | 0.9413 (-0.11 %) |
| energy per bit (pJ) | 9.842 | 9.846 (+0.04 %) | 9.842 (0.00 %) |
| pad common mode peak to peak (mV) | 83.3 | 75.3 (-9.6 %) | 83.2 (-0.2 %) |

## Result

Both runs hold every judged figure within 1 % of the reference, but neither
reaches 15 CPU minutes (26.2 and 29.8). Each Newton iteration costs about
48 ms, so the time is set by the number of iterations. The looser
tolerances cut the operating point from about 1,600 iterations to 363 and
the transient's iterations per time point from 3.8 to 3.4.

# Lane CPU time, attempt 4: the merged view of the driver

## Change

The deck of attempt 3, run N (16 ps cap, `.option reltol=2e-3 vntol=1e-5
abstol=1e-10`, 77 ns, codes 7 then 8, post[3:0] = 0011), with the driver
parent replaced by `circuits/driver_merged.sp`. Its eight main segments are
one `segment_core` of weight 8, and the four post segments stay as they are,
so the post thermometer still reaches each of them through `ctlreg`. This
drops about 1,200 of the lane's 4,150 devices. A second run merged every
segment into two (weights 10 and 2) to see how far the lever goes.

## Run

Typical corner, one ngspice process each, machine shared as in attempt 3.
The figures are taken from each run's waves with `kazel.lane.figures`, over
the same 127 bits. Deviations are against run N, the same deck with the
twelve-segment driver.

| Run | CPU (s) | errors | height (mV) | width (UI) | energy (pJ) | common mode p-p (mV) | crossing offset (ps) |
|---|---|---|---|---|---|---|---|
| N, 12 segments | 970 | 0 | 505.673 | 0.95075 | 9.8657 | 71.67 | -2.217 |
| merged, 8 + 4 | 741 | 0 | 505.673 (0.00 %) | 0.95077 (0.00 %) | 9.8657 (0.00 %) | 71.70 | -2.221 |
| two weighted, 10 + 2 | 637 | 0 | 505.674 (0.00 %) | 0.95087 (+0.01 %) | 9.8660 (0.00 %) | 71.63 | -2.182 |

## Result

The merged view meets 15 CPU minutes (12.4 minutes) with every figure
within 0.01 % of the twelve-segment driver, and so within 1 % of the 10 ps
references of attempt 3. Identical segments on the same nets carry the same
currents in a run with no mismatch, so the merge changes nothing that the
lane measures. `tests/test_driver_merged.py` holds its DC levels and supply
current to the twelve-segment driver. The lane bench takes the merged view;
the driver bench, the model's equivalence check and the mismatch samples
keep the twelve segments.

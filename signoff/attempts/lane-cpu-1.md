# Lane CPU time, attempt 1: shared code gating and a 20 ps step cap

## Change

The code and enable gating of the segments (52 MOSFETs each) was moved out of
the 12 driver segments into one gating block at weight 12 in the `driver`
parent, and replica A lost its unused side, so the lane holds about 4,200
OSDI devices (MOSFETs and rppd bars) in place of about 4,850. The step cap was
raised from 10 ps to 20 ps. The deck was otherwise the first lane deck (88 ns,
codes 7 then 8 from byte 11, post[3:0] = 0011).

## Run

Typical corner, one ngspice process on a machine shared with other jobs (load
average 6 to 8 on 8 logical CPUs). The reference is the first lane deck and
netlist at a 10 ps cap, which reached 80 of its 88 ns in 35.6 CPU minutes
before the 40-minute wall limit of the runner stopped it. Both runs are
measured with the crossing-based eye over the same bits (14 to 134, 121 bits).

| Figure | 10 ps reference | Attempt 1 | Deviation |
|---|---|---|---|
| ngspice CPU time (s) | 2136 for 80 ns | 1313 for 88 ns | |
| time points, Newton iterations | | 5850, 24758 (1583 in the operating point) | |
| PRBS7 errors | 0 | 0 | equal |
| eye height (mV) | 505.7 | 505.7 | -0.01 % |
| eye width (UI) | 0.9423 | 0.9523 | +1.06 % |
| energy per bit (pJ) | 9.842 | 9.857 | +0.15 % |
| pad common mode peak to peak (mV) | 83.3 | 68.8 | -17 % |

## Result

21.9 CPU minutes against 15, and the eye width is 1.06 % off the reference.
The far-end crossings moved by 1.5 to 7.4 ps against the reference, so a
20 ps cap is too coarse for the width.

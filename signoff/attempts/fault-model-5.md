# Model fault, attempt 5: the segment's weight not passed to its core

## Slip

`tests/faults/segment_weight_dropped.patch`: in `circuits/segment.sp` the
cell `segment` passes `weight={weight}` to its gate set but not to its core.
ngspice ignores an `m` on an instance of a subcircuit with parameters, so the
weight is passed down by hand on every instance line, and this line lost it.

Only the weighted deck of the model's characterisation places `segment` at
a weight other than 1: the replicas place it at weight 1, and `driver` and
`driver_merged` place `segment_core` directly. Calibration, the driver rows
and the lane therefore do not see the slip; the model does.

## What stood in the way first

Before this attempt the model refused such a deck instead of measuring it.
Its edge records were scaled to their step and refused below 50 mV, and each
run placed its records by its own pad crossings. With the slip, each pad at
k = 0 sees about 600 ohm and steps 92 mV, and at k = 1 to 4 the post core is
as strong as the main one, so the pad moves and comes back one bit later,
the differential never settles off zero, and its crossings spread over half
a unit interval. The first run of the patched copy stopped with "pad delays
spread 0.01 to 0.52 UI" at k = 1.

The model now keeps each record in volts from its level before, refuses only
a record that moves less than the estimate's far-end noise (10 mV), and places
the records of every tap by the pad crossings of the run at k = 0.

## Runs

`signoff sim signoff/kazel.toml model --corner typical`, clean and on a
patched copy, both with the changed model:

| Figure at typical | clean | slip |
|---|---|---|
| codes found | 7 / 7 | 7 / 7 |
| source impedance read by the model (ohm, up / down) | 50.8 / 50.6 | 607.4 / 604.6 |
| model eye height by tap k = 0 to 4 (mV) | 586.5, 597.7, 505.2, 380.3, 253.7 | 84.9, 0.0, 0.0, 0.0, 0.0 |
| trained tap | 1 | 0 |
| model eye height (mV), width (UI) | 597.7, 0.9548 | 84.94, 0.8645 |
| equivalence to the twelve-segment driver (% of swing) | 0.49 | 43.96 |
| ramp impedance error (%) | 3.48 | 3.48 |

The bench runs to its end on the patched copy (IBIS column included), and
`model_eye_height` is missed: the slip is caught at typical. The clean
figures match the last whole run (597.7 mV, 0.955 UI; by tap 586.5, 597.7,
505.3, 380.5, 253.8 mV) within 0.2 mV.

## Result

Planted in `signoff/kazel.toml` with `fails = "spec:model_eye_height"`. In
the whole `signoff run signoff/kazel.toml` of `bash .ci/run` on a clean clone
the planted copy gave model eyes of 84.94, 79.63 and 88.49 mV at typical,
slow and fast, all under the 180 mV bound, and the fault is caught.

* ==============================================================================
* decap.sp                 Damped on-die supply decoupling
* ==============================================================================

.subckt decap vdd vss

* PMOS gate capacitors in inversion, the gate on the damping resistor and
* source, drain and well on vdd. They leak a fifth of the gate current of
* NMOS capacitors of the same area. The quasi-static PSP model holds no
* channel resistance, so the gate is kept 1 um long, which holds the real
* channel's share of the series resistance near 0.02 ohm.
xc vdd plate vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=6400   $ 792 pF, 0.5 ohm against the 0.2 nH package loop, 64,000 um2 at 12.4 fF/um2 by simulation

* The damping resistor takes the resonance near 400 MHz from a Q of 5 to 1.6,
* a peak of 0.88 ohm. More resistance would flatten the peak further, but the
* data edges draw up to 78 mA for 100 ps through it, 16 mV at fast.
xr plate vss vss rppd w=10u l=1u b=0 m=150                 $ 0.22 ohm, 32.7 ohm a bar from the 256.8 ohm/sq sheet and 35 ohm um heads of rppd_typical.csv
.ends decap

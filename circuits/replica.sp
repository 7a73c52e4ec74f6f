* ==============================================================================
* replica.sp               Calibration replicas A and B
* ==============================================================================

.subckt replica apu0 apu1 apu2 apu3 ahalf bpu0 bpu1 bpu2 bpu3 bpd0 bpd1 bpd2 bpd3 bhalf calpad calmid rep_en vdd vss

* ------------------------------------------------------------------------------
* Enable buffer
* ------------------------------------------------------------------------------

* rep_en drives the segments' own enables, so every leg of both replicas is off
* between searches and the replicas draw leakage only.
xm1 enable_bar rep_en     vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ half unit on the logic's wire
xm2 enable_bar rep_en     vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm3 enable     enable_bar vss vss sg13_lv_nmos w=2u   l=0.13u ng=2   $ 120 fF of enables in both segments, FO14, near 0.2 ns at slow, row 16,0 of invdelay_slow.csv
xm4 enable     enable_bar vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=4

* ------------------------------------------------------------------------------
* Replicas
* ------------------------------------------------------------------------------

* A, pull-up on the calibration pad. A is a whole driver segment with its data
* held high, and its N side drives only its own output wire.
xa vdd vdd vss vss vss apu0 apu1 apu2 apu3 vss vss vss vss ahalf vss enable calpad aside vdd vdd vss segment

* B, pull-up at the applied code against the pull-down under trim
xb vdd vss vss vdd vss bpu0 bpu1 bpu2 bpu3 bpd0 bpd1 bpd2 bpd3 vss bhalf enable calmid calmid vdd vdd vss segment

* wire loads
xccalpad calpad vss cparasitic c=40f           $ route to the calibration pad
xccalmid calmid vss cparasitic c=10f
.ends replica

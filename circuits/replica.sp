* ==============================================================================
* replica.sp               Calibration replicas A and B
* ==============================================================================

.subckt replica apu0 apu1 apu2 apu3 ahalf bpu0 bpu1 bpu2 bpu3 bpd0 bpd1 bpd2 bpd3 bhalf calpad calmid vdd vss

* A, pull-up on the calibration pad. Only the side on the pad is placed, with
* its pull-down held off by the data, because the other side never drives.
xagate apu0 apu1 apu2 apu3 vss vss vss vss ahalf vss vdd au0 au1 au2 au3 auh aenb ak0 ak1 ak2 ak3 akh vdd vss
+ segment_gate
xa vdd vdd vss vdd vdd au0 au1 au2 au3 auh aenb ak0 ak1 ak2 ak3 akh calpad vdd vss segment_side

* B, pull-up at the applied code against the pull-down under trim
xb vdd vss vss vdd vss bpu0 bpu1 bpu2 bpu3 bpd0 bpd1 bpd2 bpd3 vss bhalf vdd calmid calmid vdd vss segment

* wire loads
xccalpad calpad vss cparasitic c=40f           $ route to the calibration pad
xccalmid calmid vss cparasitic c=10f
.ends replica

* ==============================================================================
* driver_merged.sp         Driver with the main segments merged
* ==============================================================================

* The eight main segments are identical, share every net and carry no
* mismatch in a lane run, so they are simulated as one segment of weight 8.
* This view of `driver` is for the lane transient only; it keeps every device
* of a segment and drops 1,200 of the lane's 4,150 devices.
.subckt driver m mb p pb pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 post0 post1 post2 post3 en outp outn vddo vdd vss

* code and enable gating, one set at the drive of twelve
xgate pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh vdd vss
+ segment_gate weight=12

* main segments, merged
xs0  m mb p pb vss   en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh outp outn vddo vdd vss segment_core weight=8

* post segments, thermometer
xs8  m mb p pb post0 en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh outp outn vddo vdd vss segment_core
xs9  m mb p pb post1 en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh outp outn vddo vdd vss segment_core
xs10 m mb p pb post2 en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh outp outn vddo vdd vss segment_core
xs11 m mb p pb post3 en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh outp outn vddo vdd vss segment_core

* wire loads
xcm    m    vss cparasitic c=25f               $ data trunk over 12 segments, about 200 um
xcmb   mb   vss cparasitic c=25f
xcp    p    vss cparasitic c=25f
xcpb   pb   vss cparasitic c=25f
xcoutp outp vss cparasitic c=30f               $ wide output bus to the pad
xcoutn outn vss cparasitic c=30f
xcpu0  pu0  vss cparasitic c=15f
xcpu1  pu1  vss cparasitic c=15f
xcpu2  pu2  vss cparasitic c=15f
xcpu3  pu3  vss cparasitic c=15f
xcpd0  pd0  vss cparasitic c=15f
xcpd1  pd1  vss cparasitic c=15f
xcpd2  pd2  vss cparasitic c=15f
xcpd3  pd3  vss cparasitic c=15f
xcen   en   vss cparasitic c=15f
.ends driver

* ==============================================================================
* driver.sp                Twelve segments on the two pads
* ==============================================================================

.include driver_wires.sp

* Each segment is placed with its own gating, as it is drawn. The half legs
* (hpu, hpd) serve the replicas alone and are held off.
.subckt driver m mb p pb pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 post0 post1 post2 post3 en outp outn vddo vdd vss

* main segments
xs0  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment
xs1  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment
xs2  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment
xs3  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment
xs4  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment
xs5  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment
xs6  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment
xs7  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment

* post segments, thermometer
xs8  m mb p pb post0 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment
xs9  m mb p pb post1 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment
xs10 m mb p pb post2 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment
xs11 m mb p pb post3 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment

* wire loads
xwires m mb p pb pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 en outp outn vss driver_wires
.ends driver

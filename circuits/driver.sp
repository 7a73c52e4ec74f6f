* ==============================================================================
* driver.sp                Twelve segments on the two pads
* ==============================================================================

.include driver_wires.sp

* Each segment is placed with its own gating, as it is drawn, on its own tap
* of the column's output straps and supply feeds. The half legs (hpu, hpd)
* serve the replicas alone and are held off.
.subckt driver m mb p pb pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 post0 post1 post2 post3 en outp outn vddo vdd vss

* main segments
xs0  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en sp0 sn0 so0 vdd sg0 segment
xs1  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en sp1 sn1 so1 vdd sg1 segment
xs2  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en sp2 sn2 so2 vdd sg2 segment
xs3  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en sp3 sn3 so3 vdd sg3 segment
xs4  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en sp4 sn4 so4 vdd sg4 segment
xs5  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en sp5 sn5 so5 vdd sg5 segment
xs6  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en sp6 sn6 so6 vdd sg6 segment
xs7  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en sp7 sn7 so7 vdd sg7 segment

* post segments, thermometer
xs8  m mb p pb post0 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en sp8 sn8 so8 vdd sg8 segment
xs9  m mb p pb post1 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en sp9 sn9 so9 vdd sg9 segment
xs10 m mb p pb post2 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en sp10 sn10 so10 vdd sg10 segment
xs11 m mb p pb post3 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en sp11 sn11 so11 vdd sg11 segment

* column and wire loads
xcolumn sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11
+ so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 sg0 sg1 sg2 sg3 sg4 sg5 sg6 sg7 sg8 sg9 sg10 sg11
+ outp outn vddo vss driver_column
xwires m mb p pb pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 en outp outn vss driver_wires
.ends driver

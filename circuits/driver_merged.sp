* ==============================================================================
* driver_merged.sp         Driver with the main segments merged
* ==============================================================================

.include driver_wires.sp

* The eight main segments are identical, share every net and carry no
* mismatch in a lane run, so they are simulated as one segment of weight 8,
* the weighted copy that the bench writes of the segment in its cell netlist.
* This view of `driver` is for the lane transient only, and the post segments
* stay placed one by one.
.subckt driver m mb p pb pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 post0 post1 post2 post3 en outp outn vddo vdd vss

* main segments, merged
xs0  m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment_weighted weight=8

* post segments, thermometer
xs8  m mb p pb post0 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment
xs9  m mb p pb post1 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment
xs10 m mb p pb post2 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment
xs11 m mb p pb post3 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en outp outn vddo vdd vss segment

* wire loads
xwires m mb p pb pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 en outp outn vss driver_wires
.ends driver

* ==============================================================================
* driver_merged.sp         Driver as two weighted segments
* ==============================================================================

.include driver_wires.sp

* In a lane run the segments carry no mismatch and the tap is static, so a
* post segment whose sel is low is one more main segment. The twelve are then
* two weighted copies of the segment, as the bench writes it from its cell
* netlist: 12 - n on the main data and n on post0. The lane deck sets
* driver_post_weight = n = max(tap, 1); at tap 0 post0 is low and the second
* copy is main too. This view of `driver` is for the lane transient only.
.subckt driver m mb p pb pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 post0 post1 post2 post3 en outp outn vddo vdd vss

* main segments
xmain m mb p pb vss   pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en cp cn co vdd cg segment_weighted
+ weight={12-driver_post_weight}

* post segments
xpost m mb p pb post0 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vss vss en cp cn co vdd cg segment_weighted
+ weight={driver_post_weight}

* column and wire loads
xcolumn cp cn co cg outp outn vddo vss driver_column_lumped
xwires m mb p pb pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 en outp outn vss driver_wires
.ends driver

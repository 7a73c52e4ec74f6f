* ==============================================================================
* weighted_schematic.sp    Segment that takes its weight as a parameter
* ==============================================================================

.subckt segment_inv a y vdd vss weight=1
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u m={weight}
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u m={weight}
.ends segment_inv

.subckt segment a y
+ vdd vss weight=1
xinv a y vdd vss segment_inv weight={weight}
.ends segment

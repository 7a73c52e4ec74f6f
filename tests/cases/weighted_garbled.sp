* ==============================================================================
* weighted_garbled.sp      Flat segment with a capacitor that has no value
* ==============================================================================

.subckt segment a y vdd vss
X0 y a vss vss sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
Cw0 a vss
.ends segment

* ==============================================================================
* weighted_flat.sp         Flat segment as an extraction writes it
* ==============================================================================

* An inverter on a leg bar with wiring capacitance, behind another cell. Its
* input is named m, as the segment's main data input is.
.subckt pad a vss
R0 a vss 1k
.ends pad

.subckt segment m y out vdd vss
X0 y m vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.13u pre_layout=0
X1 y m vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=1u
+ l=0.13u pre_layout=0 m=2
X2 y out vss rppd w=0.5u l=5u b=0
Rfloat0 y 0 1e15
Cw0 m vss 2.5e-15
Cw1 y out 1.2f  $ coupling to the output
.ends segment

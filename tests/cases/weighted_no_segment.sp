* ==============================================================================
* weighted_no_segment.sp   Cell netlist without a segment
* ==============================================================================

.subckt pad a vss
R0 a vss 1k
.ends pad

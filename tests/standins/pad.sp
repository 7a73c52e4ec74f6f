* ==============================================================================
* pad.sp                   Stand-in pad with its capacitance
* ==============================================================================

.subckt pad pad core vdd vss
cpad  pad vss  200f
rcore pad core 1
.ends pad

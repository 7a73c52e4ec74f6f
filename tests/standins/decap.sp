* ==============================================================================
* decap.sp                 Stand-in damped decoupling
* ==============================================================================

.subckt decap vdd vss
rdamp  vdd   plate 0.22
cplate plate vss   800p
.ends decap

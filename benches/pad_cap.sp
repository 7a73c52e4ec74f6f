pad cell capacitance at 1 GHz and VDD/2
* ==============================================================================
* pad_cap.sp               Pad cell capacitance at 1 GHz
* ==============================================================================

vdd  vdd 0   {vdd}
vpad pad 0   dc {vdd/2} ac 1
xpad pad core vdd 0 pad

.control
ac lin 1 1e9 1e9
let pad_cap_ff = -imag(i(vpad)) / (2 * pi * 1e9) * 1e15
print pad_cap_ff
.endc
.end

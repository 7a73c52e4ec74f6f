* ==============================================================================
* calref.sp                Stand-in reference divider and input select
* ==============================================================================

.subckt calref calpad calmid sel vin vref vdd vss
.func level(x) {min(max((x/v(vdd,vss) - 0.3)/0.4, 0), 1)}

* reference
rtop    vdd  vref 10k
rbottom vref vss  10k

* input select
bselect pick vss v = v(calpad,vss) + level(v(sel,vss))*v(calmid,calpad)
rselect pick vin  1k
cvin    vin  vss  20f
.ends calref

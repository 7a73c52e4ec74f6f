* ==============================================================================
* calref.sp                Stand-in reference divider and input select
* ==============================================================================

.subckt calref calpad calmid sel rep_en vin vref vdd vss
.func level(x) {min(max((x/v(vdd,vss) - 0.3)/0.4, 0), 1)}

* reference, 10 kohm legs switched by rep_en
btop    vdd  vref i = level(v(rep_en,vss))*v(vdd,vref)/10k
bbottom vref vss  i = level(v(rep_en,vss))*v(vref,vss)/10k
rleakt  vdd  vref 1g
rleakb  vref vss  1g
cvref   vref vss  20f

* input select
bselect pick vss v = v(calpad,vss) + level(v(sel,vss))*v(calmid,calpad)
rselect pick vin  1k
cvin    vin  vss  20f
.ends calref

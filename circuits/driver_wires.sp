* ==============================================================================
* driver_wires.sp          Trunk and bus loads of the driver
* ==============================================================================

* Estimates for twelve schematic segments in a column, placed by both views of
* the driver and by the weighted characterisation deck. The drawn column holds
* 3.7 to 4.1 fF of each data trunk and 5.3 fF of each output bus a cell in its
* extraction, which replaces these once the benches simulate it.
.subckt driver_wires m mb p pb pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 en outp outn vss
xcm    m    vss cparasitic c=25f               $ data trunk over 12 segments, about 200 um
xcmb   mb   vss cparasitic c=25f
xcp    p    vss cparasitic c=25f
xcpb   pb   vss cparasitic c=25f
xcoutp outp vss cparasitic c=30f               $ wide output bus to the pad
xcoutn outn vss cparasitic c=30f
xcpu0  pu0  vss cparasitic c=15f
xcpu1  pu1  vss cparasitic c=15f
xcpu2  pu2  vss cparasitic c=15f
xcpu3  pu3  vss cparasitic c=15f
xcpd0  pd0  vss cparasitic c=15f
xcpd1  pd1  vss cparasitic c=15f
xcpd2  pd2  vss cparasitic c=15f
xcpd3  pd3  vss cparasitic c=15f
xcen   en   vss cparasitic c=15f
.ends driver_wires

* ==============================================================================
* driver_wires.sp          Trunk and bus loads of the driver
* ==============================================================================

* Loads of the driver parent outside its twelve drawn segments, placed by both
* views of the driver and by the weighted characterisation deck. Each segment's
* extraction holds its own share of the column: the data trunks run the cell's
* height on Metal3 (3.4 to 4.5 fF a cell, 0.13 to 0.17 fF/um at the 26.7 um
* pitch), the code trunks likewise (4.4 to 6.3 fF a cell) and the output bus
* 5.2 fF a cell (0.2 fF/um of 2 um Metal3). What is left is the jog from the
* column's end to the driver's pins, about 30 um of each trunk and bus.
.subckt driver_wires m mb p pb pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 en outp outn vss
xcm    m    vss cparasitic c=5f                $ 30 um of Metal3 trunk at 0.17 fF/um
xcmb   mb   vss cparasitic c=5f
xcp    p    vss cparasitic c=5f
xcpb   pb   vss cparasitic c=5f
xcoutp outp vss cparasitic c=6f                $ 30 um of the 2 um output bus at 0.19 fF/um
xcoutn outn vss cparasitic c=6f
xcpu0  pu0  vss cparasitic c=5f                $ code and enable trunks as the data trunks
xcpu1  pu1  vss cparasitic c=5f
xcpu2  pu2  vss cparasitic c=5f
xcpu3  pu3  vss cparasitic c=5f
xcpd0  pd0  vss cparasitic c=5f
xcpd1  pd1  vss cparasitic c=5f
xcpd2  pd2  vss cparasitic c=5f
xcpd3  pd3  vss cparasitic c=5f
xcen   en   vss cparasitic c=5f
.ends driver_wires

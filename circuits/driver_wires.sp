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

* Resistance of the column, at the kit's high-end sheet resistance at every
* corner, because it only raises the impedance
.param column_section = 1.375                   $ 26.7 um of the 2 um Metal3 bus at 103 mohm/sq
.param column_jog     = 1.545                   $ 30 um of it from the column's end to the pins
.param column_feed    = 0.86                    $ 6.7 um of the 0.8 um Metal3 trunk a side, drop to legs

* Segment 0 sits next to the driver's pins. Each output strap runs the
* column's height, so every segment joins it at its own tap, and the grid
* feeds every segment's vddo and vss where it stands. The kit's Rparasitic
* adds aluminium's temperature coefficient.
.subckt driver_column sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11
+ so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11
+ sg0 sg1 sg2 sg3 sg4 sg5 sg6 sg7 sg8 sg9 sg10 sg11
+ outp outn vddo vss

* output straps
xrjogp outp sp0 rparasitic r={column_jog}
xrjogn outn sn0 rparasitic r={column_jog}
xrp0  sp0 sp1 rparasitic r={column_section}
xrp1  sp1 sp2 rparasitic r={column_section}
xrp2  sp2 sp3 rparasitic r={column_section}
xrp3  sp3 sp4 rparasitic r={column_section}
xrp4  sp4 sp5 rparasitic r={column_section}
xrp5  sp5 sp6 rparasitic r={column_section}
xrp6  sp6 sp7 rparasitic r={column_section}
xrp7  sp7 sp8 rparasitic r={column_section}
xrp8  sp8 sp9 rparasitic r={column_section}
xrp9  sp9 sp10 rparasitic r={column_section}
xrp10 sp10 sp11 rparasitic r={column_section}
xrn0  sn0 sn1 rparasitic r={column_section}
xrn1  sn1 sn2 rparasitic r={column_section}
xrn2  sn2 sn3 rparasitic r={column_section}
xrn3  sn3 sn4 rparasitic r={column_section}
xrn4  sn4 sn5 rparasitic r={column_section}
xrn5  sn5 sn6 rparasitic r={column_section}
xrn6  sn6 sn7 rparasitic r={column_section}
xrn7  sn7 sn8 rparasitic r={column_section}
xrn8  sn8 sn9 rparasitic r={column_section}
xrn9  sn9 sn10 rparasitic r={column_section}
xrn10 sn10 sn11 rparasitic r={column_section}


* supply feeds
xrfo0 so0 vddo rparasitic r={column_feed}
xrfo1 so1 vddo rparasitic r={column_feed}
xrfo2 so2 vddo rparasitic r={column_feed}
xrfo3 so3 vddo rparasitic r={column_feed}
xrfo4 so4 vddo rparasitic r={column_feed}
xrfo5 so5 vddo rparasitic r={column_feed}
xrfo6 so6 vddo rparasitic r={column_feed}
xrfo7 so7 vddo rparasitic r={column_feed}
xrfo8 so8 vddo rparasitic r={column_feed}
xrfo9 so9 vddo rparasitic r={column_feed}
xrfo10 so10 vddo rparasitic r={column_feed}
xrfo11 so11 vddo rparasitic r={column_feed}
xrfg0 sg0 vss rparasitic r={column_feed}
xrfg1 sg1 vss rparasitic r={column_feed}
xrfg2 sg2 vss rparasitic r={column_feed}
xrfg3 sg3 vss rparasitic r={column_feed}
xrfg4 sg4 vss rparasitic r={column_feed}
xrfg5 sg5 vss rparasitic r={column_feed}
xrfg6 sg6 vss rparasitic r={column_feed}
xrfg7 sg7 vss rparasitic r={column_feed}
xrfg8 sg8 vss rparasitic r={column_feed}
xrfg9 sg9 vss rparasitic r={column_feed}
xrfg10 sg10 vss rparasitic r={column_feed}
xrfg11 sg11 vss rparasitic r={column_feed}
.ends driver_column

* The column as one tap for the weighted copies. With equal segment currents
* the straps add the jog and 506/144 of a section (the mean over segment pairs
* of the strap they share), and the twelve feeds are in parallel.
.subckt driver_column_lumped sp sn so sg outp outn vddo vss
xrp outp sp rparasitic r={column_jog + 506/144*column_section}
xrn outn sn rparasitic r={column_jog + 506/144*column_section}
xro so vddo rparasitic r={column_feed/12}
xrg sg vss  rparasitic r={column_feed/12}
.ends driver_column_lumped

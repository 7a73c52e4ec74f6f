* ==============================================================================
* driver_wires.sp          Wire loads and column resistance of the driver
* ==============================================================================

* Loads of the driver parent outside its twelve drawn segments, placed by both
* views of the driver and by the weighted characterisation deck. Each segment's
* extraction holds its own share of the column: the data trunks run the cell's
* height on Metal3 (3.4 to 4.5 fF a cell, 0.13 to 0.17 fF/um at the 26.7 um
* pitch), the code trunks likewise (4.4 to 6.3 fF a cell) and the output
* straps about 14 fF a cell (2 um Metal3 bus under 10 um of TopMetal2). What
* is left is the jog from the column's end to the driver's pins, about 30 um
* of each trunk and strap.
.subckt driver_wires m mb p pb pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 en outp outn vss
xcm    m    vss cparasitic c=5f                $ 30 um of Metal3 trunk at 0.17 fF/um
xcmb   mb   vss cparasitic c=5f
xcp    p    vss cparasitic c=5f
xcpb   pb   vss cparasitic c=5f
xcoutp outp vss cparasitic c=10f               $ 30 um of the output strap at 0.32 fF/um
xcoutn outn vss cparasitic c=10f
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
* corner (15 mohm/sq TopMetal2, 21 TopMetal1, 103 Metal3) and its via
* resistance, because it only raises the impedance. The segment's stack and
* feed lie inside the drawn cell, which the replica shares, but the replica is
* simulated without them, so the driver errs high by about 0.2 ohm.
.param column_section = 0.0401                  $ 26.7 um of the 10 um TopMetal2 strap, 2.67 squares
.param column_jog     = 0.045                   $ 30 um of it from the column's end to the pins
.param column_stack   = 0.237                   $ 220 Via3, 220 Via4, 31 TopVia1, 13 TopVia2 from the bus
.param column_feed    = 1.96                    $ grid drop at the strap's middle, see below

* A segment's feed from the grid, the same for vddo and vss: 10.9 squares of
* the 4 um TopMetal1 strap to a trunk (0.23 ohm), the trunk's stack of 16
* Via3, 24 Via4 and 8 TopVia1 (1.21 ohm) and about 4 um of the 0.8 um Metal3
* trunk to the legs (0.52 ohm).

* Segment 0 sits next to the driver's pins. Each output strap runs the
* column's height, so every segment joins it at its own tap through its
* stack, and the grid feeds every segment's vddo and vss where it stands. The
* kit's Rparasitic adds aluminium's temperature coefficient.
.subckt driver_column sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11
+ so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11
+ sg0 sg1 sg2 sg3 sg4 sg5 sg6 sg7 sg8 sg9 sg10 sg11
+ outp outn vddo vss

* output straps
xrjogp outp op0 rparasitic r={column_jog}
xrjogn outn on0 rparasitic r={column_jog}
xrp0  op0  op1 rparasitic r={column_section}
xrp1  op1  op2 rparasitic r={column_section}
xrp2  op2  op3 rparasitic r={column_section}
xrp3  op3  op4 rparasitic r={column_section}
xrp4  op4  op5 rparasitic r={column_section}
xrp5  op5  op6 rparasitic r={column_section}
xrp6  op6  op7 rparasitic r={column_section}
xrp7  op7  op8 rparasitic r={column_section}
xrp8  op8  op9 rparasitic r={column_section}
xrp9  op9  op10 rparasitic r={column_section}
xrp10 op10 op11 rparasitic r={column_section}
xrn0  on0  on1 rparasitic r={column_section}
xrn1  on1  on2 rparasitic r={column_section}
xrn2  on2  on3 rparasitic r={column_section}
xrn3  on3  on4 rparasitic r={column_section}
xrn4  on4  on5 rparasitic r={column_section}
xrn5  on5  on6 rparasitic r={column_section}
xrn6  on6  on7 rparasitic r={column_section}
xrn7  on7  on8 rparasitic r={column_section}
xrn8  on8  on9 rparasitic r={column_section}
xrn9  on9  on10 rparasitic r={column_section}
xrn10 on10 on11 rparasitic r={column_section}

* segment stacks
xrsp0  sp0  op0  rparasitic r={column_stack}
xrsp1  sp1  op1  rparasitic r={column_stack}
xrsp2  sp2  op2  rparasitic r={column_stack}
xrsp3  sp3  op3  rparasitic r={column_stack}
xrsp4  sp4  op4  rparasitic r={column_stack}
xrsp5  sp5  op5  rparasitic r={column_stack}
xrsp6  sp6  op6  rparasitic r={column_stack}
xrsp7  sp7  op7  rparasitic r={column_stack}
xrsp8  sp8  op8  rparasitic r={column_stack}
xrsp9  sp9  op9  rparasitic r={column_stack}
xrsp10 sp10 op10 rparasitic r={column_stack}
xrsp11 sp11 op11 rparasitic r={column_stack}
xrsn0  sn0  on0  rparasitic r={column_stack}
xrsn1  sn1  on1  rparasitic r={column_stack}
xrsn2  sn2  on2  rparasitic r={column_stack}
xrsn3  sn3  on3  rparasitic r={column_stack}
xrsn4  sn4  on4  rparasitic r={column_stack}
xrsn5  sn5  on5  rparasitic r={column_stack}
xrsn6  sn6  on6  rparasitic r={column_stack}
xrsn7  sn7  on7  rparasitic r={column_stack}
xrsn8  sn8  on8  rparasitic r={column_stack}
xrsn9  sn9  on9  rparasitic r={column_stack}
xrsn10 sn10 on10 rparasitic r={column_stack}
xrsn11 sn11 on11 rparasitic r={column_stack}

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
* of the strap they share), and the twelve stacks and feeds are in parallel.
.subckt driver_column_lumped sp sn so sg outp outn vddo vss
xrp outp sp rparasitic r={column_jog + 506/144*column_section + column_stack/12}
xrn outn sn rparasitic r={column_jog + 506/144*column_section + column_stack/12}
xro so vddo rparasitic r={column_feed/12}
xrg sg vss  rparasitic r={column_feed/12}
.ends driver_column_lumped

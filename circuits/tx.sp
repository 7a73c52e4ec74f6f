* ==============================================================================
* tx.sp                    KAZEL transmitter lane
* ==============================================================================

.subckt tx ck0 ck90 ck180 ck270 rstb
+ dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 post0 post1 post2 post3 en
+ apu0 apu1 apu2 apu3 ahalf bpu0 bpu1 bpu2 bpu3 bpd0 bpd1 bpd2 bpd3 bhalf
+ calsel rep_en cmp_clk clkb cmp_out txp txn calpad
+ vddo vdd_predriver vdd_serializer vdd_retimer vdd_clock vdd_register vdd_calibration vdd_decap vss

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------

xclock ck0 ck90 ck180 ck270 rstb ph0 ph1 ph2 ph3 clkb vdd_clock vss clkbuf

* ------------------------------------------------------------------------------
* Data path
* ------------------------------------------------------------------------------

* main and post slices
xretmain dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 clkb ph0 ph1 ph2 ph3 nm0 nm1 nm2 nm3 vdd_retimer vss retimer
xretpost dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 clkb ph0 ph1 ph2 ph3 np0 np1 np2 np3 vdd_retimer vss retimer
xsermain nm0 nm1 nm2 nm3 ph0 ph1 ph2 ph3 m mb vdd_serializer vss serializer
xserpost np0 np1 np2 np3 ph0 ph1 ph2 ph3 p pb vdd_serializer vss serializer

* driver controls, reset with the divider to codes 0111 and en low
xcontrol pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 post0 post1 post2 post3 en clkb rstb
+ qpu0 qpu1 qpu2 qpu3 qpd0 qpd1 qpd2 qpd3 qpost0 qpost1 qpost2 qpost3 qen vdd_register vss ctlreg

* driver and output pads
xdriver m mb p pb qpu0 qpu1 qpu2 qpu3 qpd0 qpd1 qpd2 qpd3 qpost0 qpost1 qpost2 qpost3 qen
+ outp outn vddo vdd_predriver vss driver
xpadp txp outp vddo vss pad
xpadn txn outn vddo vss pad

* ------------------------------------------------------------------------------
* Calibration
* ------------------------------------------------------------------------------

xreplica apu0 apu1 apu2 apu3 ahalf bpu0 bpu1 bpu2 bpu3 bpd0 bpd1 bpd2 bpd3 bhalf
+ calcore calmid rep_en vdd_calibration vss replica
xpadcal calpad calcore vdd_calibration vss pad

* The divider senses the pad side of the calibration pad, so the pad cell's
* series path is part of the calibrated impedance, as it is on txp and txn.
xreference calpad calmid calsel rep_en vin vref vdd_calibration vss calref
xcompare vin vref cmp_clk rep_en cmp_out vdd_calibration vss comparator

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------

xdecap vdd_decap vss decap

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* phases and byte clock, across both slices and the register
xwph0  ph0  vss cparasitic c=30f
xwph1  ph1  vss cparasitic c=30f
xwph2  ph2  vss cparasitic c=30f
xwph3  ph3  vss cparasitic c=30f
xwclkb clkb vss cparasitic c=40f

* serializer outputs to the driver edge
xwm    m    vss cparasitic c=10f
xwmb   mb   vss cparasitic c=10f
xwp    p    vss cparasitic c=10f
xwpb   pb   vss cparasitic c=10f

* retimed controls to the driver
xwqpu0   qpu0   vss cparasitic c=20f
xwqpu1   qpu1   vss cparasitic c=20f
xwqpu2   qpu2   vss cparasitic c=20f
xwqpu3   qpu3   vss cparasitic c=20f
xwqpd0   qpd0   vss cparasitic c=20f
xwqpd1   qpd1   vss cparasitic c=20f
xwqpd2   qpd2   vss cparasitic c=20f
xwqpd3   qpd3   vss cparasitic c=20f
xwqpost0 qpost0 vss cparasitic c=20f
xwqpost1 qpost1 vss cparasitic c=20f
xwqpost2 qpost2 vss cparasitic c=20f
xwqpost3 qpost3 vss cparasitic c=20f
xwqen    qen    vss cparasitic c=20f

* driver to pads, wide output straps
xwoutp outp vss cparasitic c=20f
xwoutn outn vss cparasitic c=20f

* calibration nets
xwcal  calcore vss cparasitic c=20f
xwmid  calmid  vss cparasitic c=10f
xwvin  vin     vss cparasitic c=10f
xwvref vref    vss cparasitic c=10f
.ends tx

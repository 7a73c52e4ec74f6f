* ports of a register cell split over two lines, for the deck builder
.subckt ctlreg pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 post0 post1 post2 post3 en clkb rstb
+ qpu0 qpu1 qpu2 qpu3 qpd0 qpd1 qpd2 qpd3 qpost0 qpost1 qpost2 qpost3 qen vdd vss
.ends
.subckt segment m mb p pb sel pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 hpu hpd en outp outn vddo vdd vss weight=1
.ends

* ==============================================================================
* retimer.sp               8:4 CMOS-latch retimer
* ==============================================================================

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------

.subckt retimer_inverter y a vdd vss wn=0.5u wp=1u l=0.13u
xm1 y a vss vss sg13_lv_nmos w={wn} l={l} ng=1
xm2 y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1
.ends retimer_inverter

* ------------------------------------------------------------------------------
* Transmission gate, on while g is high
* ------------------------------------------------------------------------------

.subckt retimer_pass a b g gb vdd vss
xm1 a g  b vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ half unit, drives one inverter input, 1.4k, row 0.000 of ron_typical.csv
xm2 a gb b vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ twice xm1 for equal rise and fall, 1.9k, row 0.000 of ron_typical.csv
.ends retimer_pass

* ------------------------------------------------------------------------------
* Flip-flop, captures on the rising edge of ck
* ------------------------------------------------------------------------------

.subckt retimer_flop d ck ckb q vdd vss

* master, open while ck is low
xp1 d  m1 ckb ck vdd vss retimer_pass
xi1 m2 m1 vdd vss retimer_inverter                              $ half unit at FO2, 48 ps at slow, row 2,0 of invdelay_slow.csv
xi2 mk m2 vdd vss retimer_inverter wn=0.3u wp=0.3u l=0.26u      $ keeper, long channel so xp1 overrides it
xp2 mk m1 ck ckb vdd vss retimer_pass

* slave, open while ck is high
xp3 m2 s1 ck ckb vdd vss retimer_pass
xi3 q  s1 vdd vss retimer_inverter wn=0.7u wp=1.4u              $ drives up to two passes and 5 fF of wire, about FO4, row 4,0 of invdelay_typical.csv
xi4 sk q  vdd vss retimer_inverter wn=0.3u wp=0.3u l=0.26u      $ keeper, long channel so xp3 overrides it
xp4 sk s1 ckb ck vdd vss retimer_pass
.ends retimer_flop

* ------------------------------------------------------------------------------
* Latch, transparent while g is high
* ------------------------------------------------------------------------------

.subckt retimer_latch d g gb q vdd vss
xp1 d  l1 g gb vdd vss retimer_pass
xi1 l2 l1 vdd vss retimer_inverter                              $ half unit, FO3, 41 ps, rows 2,0 and 4,0 of invdelay_typical.csv
xi2 lk l2 vdd vss retimer_inverter wn=0.3u wp=0.3u l=0.26u      $ keeper, long channel so xp1 overrides it
xp2 lk l1 gb g vdd vss retimer_pass
xi3 q  l2 vdd vss retimer_inverter wn=1u wp=2u                  $ unit into 14 fF, 44 ps at typical, row 1,10 of invdelay_typical.csv
.ends retimer_latch

* ------------------------------------------------------------------------------
* Mux, b while s is high
* ------------------------------------------------------------------------------

.subckt retimer_mux a b s sb y vdd vss
xp1 a y sb s vdd vss retimer_pass
xp2 b y s sb vdd vss retimer_pass
.ends retimer_mux

* ------------------------------------------------------------------------------
* Retimer
* ------------------------------------------------------------------------------

.subckt retimer d0 d1 d2 d3 d4 d5 d6 d7 clkb ph0 ph1 ph2 ph3 n0 n1 n2 n3 vdd vss

* byte clock buffer
xi1 cn clkb vdd vss retimer_inverter wn=2u wp=4u       $ 2 units into 12 flops, xi2 and 15 fF, about FO9, rows 8,0 and 16,0 of invdelay_typical.csv
xi2 cp cn   vdd vss retimer_inverter wn=3u wp=6u       $ 3 units into 12 flops, 15 fF and xf12, about FO5, rows 4,0 and 8,0 of invdelay_typical.csv

* phase inverters
xi3 ph0b ph0 vdd vss retimer_inverter                  $ half unit, one latch and one select flop, FO3, rows 2,0 and 4,0 of invdelay_typical.csv
xi4 ph1b ph1 vdd vss retimer_inverter
xi5 ph2b ph2 vdd vss retimer_inverter
xi6 ph3b ph3 vdd vss retimer_inverter

* byte flops B, falling clkb
xf0 d0 cn cp b0 vdd vss retimer_flop
xf1 d1 cn cp b1 vdd vss retimer_flop
xf2 d2 cn cp b2 vdd vss retimer_flop
xf3 d3 cn cp b3 vdd vss retimer_flop
xf4 d4 cn cp b4 vdd vss retimer_flop
xf5 d5 cn cp b5 vdd vss retimer_flop
xf6 d6 cn cp b6 vdd vss retimer_flop
xf7 d7 cn cp b7 vdd vss retimer_flop

* upper nibble flops U, rising clkb
xf8  b4 cp cn u0 vdd vss retimer_flop
xf9  b5 cp cn u1 vdd vss retimer_flop
xf10 b6 cp cn u2 vdd vss retimer_flop
xf11 b7 cp cn u3 vdd vss retimer_flop

* bit selects, clkb passed on one phase a stage
* Each select moves a UI before its bit latch opens, midway through the
* latch's opaque time, so every bit is handed over on the latch's opening
* edge, 2 UI ahead of its slot. sel0 lags sel1 by three phases and so covers
* the next nibble, which is why bit 0 takes B while sel0 is high.
xf12 cp   ph2 ph2b sel1 vdd vss retimer_flop              $ flop as sized, into one mux, one half unit, the next flop and 5 fF, about FO4, row 4,0 of invdelay_typical.csv
xf13 sel1 ph3 ph3b sel2 vdd vss retimer_flop
xf14 sel2 ph0 ph0b sel3 vdd vss retimer_flop
xf15 sel3 ph1 ph1b sel0 vdd vss retimer_flop
xi7  sel0b sel0 vdd vss retimer_inverter               $ half unit, one mux, FO1, row 1,0 of invdelay_typical.csv
xi8  sel1b sel1 vdd vss retimer_inverter
xi9  sel2b sel2 vdd vss retimer_inverter
xi10 sel3b sel3 vdd vss retimer_inverter

* bit muxes
xm0 u0 b0 sel0 sel0b k0 vdd vss retimer_mux
xm1 b1 u1 sel1 sel1b k1 vdd vss retimer_mux
xm2 b2 u2 sel2 sel2b k2 vdd vss retimer_mux
xm3 b3 u3 sel3 sel3b k3 vdd vss retimer_mux

* bit latches, each closed through its own slot
xl0 k0 ph2 ph2b n0 vdd vss retimer_latch
xl1 k1 ph3 ph3b n1 vdd vss retimer_latch
xl2 k2 ph0 ph0b n2 vdd vss retimer_latch
xl3 k3 ph1 ph1b n3 vdd vss retimer_latch

* wire loads
xc1  cn   vss cparasitic c=15f
xc2  cp   vss cparasitic c=15f
xc3  n0   vss cparasitic c=10f
xc4  n1   vss cparasitic c=10f
xc5  n2   vss cparasitic c=10f
xc6  n3   vss cparasitic c=10f
xc7  ph0  vss cparasitic c=5f
xc8  ph1  vss cparasitic c=5f
xc9  ph2  vss cparasitic c=5f
xc10 ph3  vss cparasitic c=5f
xc11 sel0 vss cparasitic c=5f
xc12 sel1 vss cparasitic c=5f
xc13 sel2 vss cparasitic c=5f
xc14 sel3 vss cparasitic c=5f
.ends retimer

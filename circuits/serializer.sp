* ==============================================================================
* serializer.sp            Quarter-rate 4:1 mux of both polarities and pre-driver
* ==============================================================================

* ------------------------------------------------------------------------------
* Slot branch, low while n, open and close are high
* ------------------------------------------------------------------------------

* xm5 is sized on the extracted cell, whose wiring (about 14 fF on each c net
* and 12 fF on each y net) slows the closing path. The schematic alone closes
* early and shows 10 to 17 ps of q/qb skew.
.subckt serializer_branch y n open close vdd vss
xm1 y  open  s2  vss sg13_lv_nmos w=2u   l=0.13u ng=1   $ opens the slot, 3-stack at 2/3 of a 1u drive, 1.05k by row 0.000 of ron_typical.csv
xm2 s2 close s1  vss sg13_lv_nmos w=2u   l=0.13u ng=1   $ same as xm1
xm3 s1 n     vss vss sg13_lv_nmos w=2u   l=0.13u ng=1   $ same as xm1, data settled before the slot
xm4 y  open  vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1   $ weak pull-up
xm5 y  close vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ closes the slot, 1.9k by row 0.000 of ron_typical.csv, equal q rise and fall when extracted
xm6 y  n     vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1   $ weak pull-up
.ends serializer_branch

* ------------------------------------------------------------------------------
* NAND4 pull-down stack, a on top
* ------------------------------------------------------------------------------

.subckt serializer_stack y a b c d vdd vss
xm1 y  a k1  vss sg13_lv_nmos w=2u   l=0.13u ng=1   $ four 4-stacks pull as one 2u device, 349 ohm, row 0.000 of ron_typical.csv
xm2 k1 b k2  vss sg13_lv_nmos w=2u   l=0.13u ng=1
xm3 k2 c k3  vss sg13_lv_nmos w=2u   l=0.13u ng=1
xm4 k3 d vss vss sg13_lv_nmos w=2u   l=0.13u ng=1
.ends serializer_stack

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------

.subckt serializer_inverter y a vdd vss wn=0.5u wp=1u ng=1
xm1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
xm2 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends serializer_inverter

* ------------------------------------------------------------------------------
* 4:1 mux, x high while the open slot's n is high
* ------------------------------------------------------------------------------

.subckt serializer_mux x n0 n1 n2 n3 ph0 ph1 ph2 ph3 c0 c1 c2 c3 vdd vss

* slot branches, slot i between ph(i) rising and ph(i+1) rising
xb0 y0 n0 ph0 c1 vdd vss serializer_branch
xb1 y1 n1 ph1 c2 vdd vss serializer_branch
xb2 y2 n2 ph2 c3 vdd vss serializer_branch
xb3 y3 n3 ph3 c0 vdd vss serializer_branch

* slot merge
* The NAND4 pull-down is four stacks with the inputs rotated, so every slot
* sees the same stack position. A single stack gave 40 ps of slot-to-slot spread.
xm1 x y0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1        $ rise matches the branch fall, equal bit widths by simulation
xm2 x y1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm3 x y2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm4 x y3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs0 x y0 y1 y2 y3 vdd vss serializer_stack
xs1 x y1 y2 y3 y0 vdd vss serializer_stack
xs2 x y2 y3 y0 y1 vdd vss serializer_stack
xs3 x y3 y0 y1 y2 vdd vss serializer_stack
.ends serializer_mux

* ------------------------------------------------------------------------------
* Serializer
* ------------------------------------------------------------------------------

* q comes from the complement mux and qb from the true one, so every
* differential edge pairs a slot opening in one mux with a slot closing in the
* other, and their difference in delay is common mode.
.subckt serializer n0 n1 n2 n3 ph0 ph1 ph2 ph3 q qb vdd vss

* slot-closing inverters, one a phase, each driving the close gates of one
* slot in both muxes
xc0 c0 ph0 vdd vss serializer_inverter wn=2u wp=4u ng=2  $ two units, FO1 and 14 fF of wiring, about 40 ps, rows 1,0 and 1,10 of invdelay_typical.csv
xc1 c1 ph1 vdd vss serializer_inverter wn=2u wp=4u ng=2
xc2 c2 ph2 vdd vss serializer_inverter wn=2u wp=4u ng=2
xc3 c3 ph3 vdd vss serializer_inverter wn=2u wp=4u ng=2

* complement nibble
xd0 nb0 n0 vdd vss serializer_inverter wn=0.5u wp=1u     $ half unit, one branch of load
xd1 nb1 n1 vdd vss serializer_inverter wn=0.5u wp=1u
xd2 nb2 n2 vdd vss serializer_inverter wn=0.5u wp=1u
xd3 nb3 n3 vdd vss serializer_inverter wn=0.5u wp=1u

* the two muxes, drawn identical
xtrue x  n0  n1  n2  n3  ph0 ph1 ph2 ph3 c0 c1 c2 c3 vdd vss serializer_mux
xcomp xc nb0 nb1 nb2 nb3 ph0 ph1 ph2 ph3 c0 c1 c2 c3 vdd vss serializer_mux

* first stage, the merge's own load
xi1 ta xc vdd vss serializer_inverter wn=1u   wp=2u      $ unit, FO2 into the gain stage, 34 ps, row 2,0 of invdelay_typical.csv
xi2 ca x  vdd vss serializer_inverter wn=1u   wp=2u

* gain stage
xi3 tb ta vdd vss serializer_inverter wn=1.2u wp=2.4u    $ FO3.3 to the output stage, 43 ps, rows 2,0 and 4,0 of invdelay_typical.csv
xi4 cb ca vdd vss serializer_inverter wn=1.2u wp=2.4u
xk1 tb cb vdd vss serializer_inverter wn=0.3u wp=0.6u    $ weak cross-couple, a quarter of xi3
xk2 cb tb vdd vss serializer_inverter wn=0.3u wp=0.6u

* output stage
xi5 q  tb vdd vss serializer_inverter wn=4u wp=8u ng=4   $ 4 units into 100 fF, about 104 ps at slow, rows 1,20 and 1,50 of invdelay_slow.csv
xi6 qb cb vdd vss serializer_inverter wn=4u wp=8u ng=4
xk3 q  qb vdd vss serializer_inverter wn=1u wp=2u        $ cross-couple at a quarter of xi5, aligns q and qb
xk4 qb q  vdd vss serializer_inverter wn=1u wp=2u
.ends serializer

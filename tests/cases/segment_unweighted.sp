* ==============================================================================
* segment_unweighted.sp   Segment netlist with its weight taken out
* ==============================================================================

* Written by tests/cases/segment_unweighted.py from circuits/segment.sp, with
* every weight parameter removed and the cells renamed; do not edit.

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt unweighted_inv a y vdd vss wn=0.3u wp=0.6u ngn=1 ngp=1
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends unweighted_inv

* input a is the data pin, placed next to the output
.subckt unweighted_nand2 a b y vdd vss wn=0.4u wp=0.4u ngn=1 ngp=1
xmn1 y a n1 vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xmn2 n1 b vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xmp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xmp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends unweighted_nand2

* NAND2 whose b input is a static select. Its series NMOS is drawn wide,
* which speeds the falling edge without loading the data input.
.subckt unweighted_select a b y vdd vss wn=0.4u wnb=0.4u wp=0.4u ngn=1 ngp=1
xmn1 y a n1 vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xmn2 n1 b vss vss sg13_lv_nmos w={wnb} l=0.13u ng={ngn}
xmp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xmp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends unweighted_select

.subckt unweighted_nor2 a b y vdd vss wn=0.2u wp=0.6u ngn=1 ngp=1
xmp1 y a n1 vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xmp2 n1 b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xmn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xmn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
.ends unweighted_nor2

* ------------------------------------------------------------------------------
* Drive scheme
* ------------------------------------------------------------------------------

* Each half gates the data by its trim code ahead of the gate drivers, so a
* disabled leg and the half leg, which only the replicas turn on, keep their
* drivers still and put one small gate on the data. The inverted data (datab)
* reaches the base leg and the legs of weight 4 and 8 through a gating gate
* and an inverter each. The legs of weight 1 and 2 and the half leg take one
* gate from the true data (data), which xb2 makes from datab, so they switch
* two stages after xb1 as the heavy legs do and need no code inverters.

* Gate capacitance of the legs is taken at 1.5 fF/um for the PMOS and
* 1.75 fF/um for the NMOS, the mean of Cgg at 0.6 and 1.2 V in
* gmid_{pmos,nmos}_typical.csv. Each load below is the gates it drives and the
* wire of the drawn cell's extraction, which puts 5 to 18 fF on every leg
* line, gating output and spine, and a fan-out counts that load against the
* input of the inverter of equal drive.

* A stage whose output has not settled when its input turns back shortens a
* one-bit pulse, and the losses add along the chain: at slow and 2.5 Gb/s the
* first drawn sizes lost 100 ps of a one-bit pulse at the pads, most of it in
* the select pair, the pull-up gating NOR2s and the pull-down base driver.
* Every gate is therefore balanced at slow, where the NMOS carries 1.9 times
* the current of the PMOS at VGS = VDD (gmid_{nmos,pmos}_slow.csv): inverters
* at wp = 2 wn, NAND2s at wn = wp and NOR2s at wp = 4 wn, less where the
* overlap below asks. The slowest stages stay near FO6 to FO8 to hold the
* energy, because every fF on the spine and the leg lines is switched in all
* 24 halves of the driver at every transition.

* The leg that turns on overlaps the leg that lets go, so the conductance of a
* switching segment stays near its steady value and the pad stays linear in
* the number of segments on each stream, as the model's composed taps assume.
* The overlap comes from the gating gates, whose device that turns a leg off
* (the PMOS of a pull-down NAND2, the NMOS of a pull-up NOR2) is drawn below
* its balanced width, so the lightly loaded gating output moves later on that
* edge and the gate driver passes it on with its own fast edge. A weak
* pull-down in the base leg's gate driver once set the overlap instead, and
* its slow ramp took 180 ps of a one-bit pulse at slow and 2.5 Gb/s.

* ------------------------------------------------------------------------------
* Pull-up half
* ------------------------------------------------------------------------------

* Each leg has one rppd bar sized to its weight, not parallel unit bars. Unit
* bars would put about 90 fF of bar capacitance on the pad per half. The bars
* of the heavy legs are short and wide, so their contact heads carry up to 9%
* of the bar and track the unit bar within 1% over corners and temperature.

* The leg transistors take 9.6% of each leg at typical, because their gates
* are switched in every half at every transition. Slow transistors against
* fast resistors at 125 C (ss_bcs_passive of benches/crossed.py) raise the
* share to 14%, so the bars keep the 85% of the leg rule there. At 13% the
* pre-drivers spent 0.32 pJ a bit less in the typical lane, but the bars
* carried 81% at that crossing.

.subckt unweighted_pullup data datab enb c0 c1 c2 c3 ch out vddo vdd vss

* code inverters, static
xi2 c2 c2b vdd vss unweighted_inv wn=0.3u wp=0.6u  $ 4.4 fF of xa2 and wire, FO3
xi3 c3 c3b vdd vss unweighted_inv wn=0.3u wp=0.6u

* heavy legs: gating
xab datab enb ab vdd vss unweighted_nor2 wn=0.42u wp=1.7u  $ 3.3 fF on datab, 15.2 fF of xgb and wire, FO7.5, PMOS stack at balance
xa3 datab c3b a3 vdd vss unweighted_nor2 wn=0.3u  wp=1.4u  $ 11.2 fF of xg3 and wire, FO6.8
xa2 datab c2b a2 vdd vss unweighted_nor2 wn=0.25u wp=1.2u  $ 9.5 fF of xg2 and wire, FO6.7

* heavy legs: gate drivers
xgb ab gb vdd vss unweighted_inv wn=1.6u  wp=3.6u ngp=2  $ 49.2 fF of leg and wire, FO6
xg3 a3 g3 vdd vss unweighted_inv wn=0.85u wp=1.8u  $ 26 fF, FO6.2
xg2 a2 g2 vdd vss unweighted_inv wn=0.75u wp=1.15u  $ 16.8 fF, FO5.5

* light legs: one gate each
xg1 data c1 g1 vdd vss unweighted_nand2 wn=0.6u  wp=0.6u  $ 12.4 fF, FO8.7; at balance, so the leg lets go within 35 ps of the base leg at slow
xg0 data c0 g0 vdd vss unweighted_nand2 wn=0.5u  wp=0.4u  $ 9.7 fF, FO8.2
xgh data ch gh vdd vss unweighted_nand2 wn=0.15u wp=0.15u  $ 6.8 fF, replicas only, so left at minimum

* legs
xmb db gb vddo vddo sg13_lv_pmos w=24.3u l=0.13u ng=18  $ 18 units
xm0 d0 g0 vddo vddo sg13_lv_pmos w=1.35u l=0.13u ng=1  $ unit, 1.47k of a 15.2k leg (9.6%) at 0.45 V, rows 0.030 and 0.060 of ron_typical.csv
xm1 d1 g1 vddo vddo sg13_lv_pmos w=2.7u  l=0.13u ng=2  $ 2 units
xm2 d2 g2 vddo vddo sg13_lv_pmos w=5.4u  l=0.13u ng=4  $ 4 units
xm3 d3 g3 vddo vddo sg13_lv_pmos w=10.8u l=0.13u ng=8  $ 8 units
xmh dh gh vddo vddo sg13_lv_pmos w=0.7u  l=0.13u ng=1  $ half unit, rounded up to the drawing grid, its bar a little longer
xrb db out vss rppd w=1u   l=2.69u   b=0             $ 761 ohm, 1/18 of the unit bar, rows 2 and 5 um of rppd_typical.csv
xr0 d0 out vss rppd w=0.5u l=26.715u b=0             $ 13.7k, so 25 unit legs make the 604 ohm of code 7; 256.8 ohm/sq sheet of rppd_typical.csv
xr1 d1 out vss rppd w=0.5u l=13.22u  b=0             $ 6.85k
xr2 d2 out vss rppd w=0.5u l=6.47u   b=0             $ 3.42k
xr3 d3 out vss rppd w=1u   l=6.4u    b=0             $ 1.71k, rows 5 and 10 um of rppd_typical.csv
xrh dh out vss rppd w=0.5u l=53.945u b=0             $ 27.5k
.ends unweighted_pullup

* ------------------------------------------------------------------------------
* Pull-down half
* ------------------------------------------------------------------------------

* Inputs k0..k3, kh are active low leg enables.
.subckt unweighted_pulldown data datab en k0 k1 k2 k3 kh out vdd vss

* code inverters, static
xi2 k2 k2b vdd vss unweighted_inv wn=0.3u wp=0.6u  $ 4.2 fF, FO3
xi3 k3 k3b vdd vss unweighted_inv wn=0.3u wp=0.6u

* heavy legs: gating
xab datab en  ab vdd vss unweighted_nand2 wn=0.7u  wp=0.6u  $ 2.1 fF on datab, 10.7 fF of xgb and wire, FO6.4; PMOS at 0.85 of balance
xa3 datab k3b a3 vdd vss unweighted_nand2 wn=0.6u  wp=0.55u  $ 11 fF, FO7.7, PMOS at 0.9 of balance
xa2 datab k2b a2 vdd vss unweighted_nand2 wn=0.5u  wp=0.35u  $ 7.9 fF, FO6.6

* heavy legs: gate drivers
xgb ab gb vdd vss unweighted_inv wn=0.95u wp=1.9u  $ 27 fF of leg and wire, FO6
xg3 a3 g3 vdd vss unweighted_inv wn=0.65u wp=1.3u  $ 16.4 fF, FO5.3; with xa3 at 0.5 um and this gate at FO7 the leg lagged the base leg by 60 ps at slow
xg2 a2 g2 vdd vss unweighted_inv wn=0.45u wp=0.8u  $ 13.1 fF, FO6.6

* light legs: one gate each
xg1 data k1 g1 vdd vss unweighted_nor2 wn=0.25u wp=1.3u  $ 10.4 fF, FO6.7; PMOS stack balanced, NMOS a little under it
xg0 data k0 g0 vdd vss unweighted_nor2 wn=0.2u  wp=1u  $ 7.5 fF, FO6.3
xgh data kh gh vdd vss unweighted_nor2 wn=0.15u wp=0.15u  $ 4 fF, replicas only, so left at minimum

* legs
xmb db gb vss vss sg13_lv_nmos w=9.72u l=0.13u ng=18  $ 18 units
xm0 d0 g0 vss vss sg13_lv_nmos w=0.54u l=0.13u ng=1  $ unit, 1.41k of a 15.1k leg (9.3%) at 0.45 V by simulation; rows 0.030 and 0.060 of ron_typical.csv give 1.35k
xm1 d1 g1 vss vss sg13_lv_nmos w=1.08u l=0.13u ng=2  $ 2 units
xm2 d2 g2 vss vss sg13_lv_nmos w=2.16u l=0.13u ng=4  $ 4 units
xm3 d3 g3 vss vss sg13_lv_nmos w=4.32u l=0.13u ng=8  $ 8 units
xmh dh gh vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ narrowest leg finger, 2.5k of a 30.2k half leg
xrb out db vss rppd w=1u   l=2.685u  b=0             $ 760 ohm; every bar here brings its leg to the 15.1k unit of this half
xr0 out d0 vss rppd w=0.5u l=26.695u b=0
xr1 out d1 vss rppd w=0.5u l=13.21u  b=0
xr2 out d2 vss rppd w=0.5u l=6.465u  b=0
xr3 out d3 vss rppd w=1u   l=6.395u  b=0
xrh out dh vss rppd w=0.5u l=54.28u  b=0
.ends unweighted_pulldown

* ------------------------------------------------------------------------------
* One side: data select, buffer, both halves
* ------------------------------------------------------------------------------

.subckt unweighted_side main post sel selb en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh out vddo vdd vss
xs1 main  selb s1    vdd vss unweighted_select wn=0.4u wnb=0.8u wp=0.5u  $ 1.45 fF input pin, the serializer drives 12, Cgg at 0.6 V, gmid_{nmos,pmos}_typical.csv
xs2 post  sel  s2    vdd vss unweighted_select wn=0.4u wnb=0.8u wp=0.5u
xs3 s1    s2   s3    vdd vss unweighted_nand2  wn=0.9u          wp=0.9u  $ 11.2 fF of xb1 and wire, FO5.3, row 4,10 of invdelay_slow.csv
xb1 s3    datab      vdd vss unweighted_inv    wn=1.4u          wp=2.6u ngp=2  $ 31.7 fF of spine gates and wire, FO5
xb2 datab data       vdd vss unweighted_inv    wn=0.8u          wp=1.6u  $ 25 fF of light-leg gates and wire, FO6.6, so the light legs keep pace with the heavy ones
xup data datab enb u0 u1 u2 u3 uh out vddo vdd vss unweighted_pullup
xdn data datab en  k0 k1 k2 k3 kh out vdd vss unweighted_pulldown
.ends unweighted_side

* ------------------------------------------------------------------------------
* Code and enable gating
* ------------------------------------------------------------------------------

* Static in operation, but a code update moves the legs through these gates,
* so they drive the extraction's code lines (20 to 24 fF of wire and leg
* gating each) at about FO5. At the first sizes, a carry took 500 ps from
* ctlreg to the legs of the drawn cell. A code that turns a pull-down leg off
* raises its line through the PMOS of xk, which is twice the first size, so
* the leg lets go with the pull-up leg of the same bit. At 0.8 um it let go
* 100 ps later at slow, and at tap 4 the pad dipped 14 mV into the rising
* record after the code move.
.subckt unweighted_gate pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 hpu hpd en
+ u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh vdd vss
xie en  enb  vdd vss unweighted_inv   $ static levels, default gate sizes
xa0 pu0 en a0 vdd vss unweighted_nand2 wn=0.6u wp=0.6u  $ FO2.5 into xu0
xa1 pu1 en a1 vdd vss unweighted_nand2 wn=0.6u wp=0.6u
xa2 pu2 en a2 vdd vss unweighted_nand2 wn=0.6u wp=0.6u
xa3 pu3 en a3 vdd vss unweighted_nand2 wn=0.6u wp=0.6u
xah hpu en ah vdd vss unweighted_nand2 wn=0.6u wp=0.6u
xu0 a0 u0 vdd vss unweighted_inv wn=1u wp=2u  $ 27 fF of code line and gates, FO5.6
xu1 a1 u1 vdd vss unweighted_inv wn=1u wp=2u
xu2 a2 u2 vdd vss unweighted_inv wn=1u wp=2u
xu3 a3 u3 vdd vss unweighted_inv wn=1u wp=2u
xuh ah uh vdd vss unweighted_inv wn=1u wp=2u
xk0 pd0 en k0 vdd vss unweighted_nand2 wn=1.2u wp=1.6u  $ 27 fF of code line and gates, FO8
xk1 pd1 en k1 vdd vss unweighted_nand2 wn=1.2u wp=1.6u
xk2 pd2 en k2 vdd vss unweighted_nand2 wn=1.2u wp=1.6u
xk3 pd3 en k3 vdd vss unweighted_nand2 wn=1.2u wp=1.6u
xkh hpd en kh vdd vss unweighted_nand2 wn=1.2u wp=1.6u
.ends unweighted_gate

* ------------------------------------------------------------------------------
* Core: both sides behind the gating
* ------------------------------------------------------------------------------

.subckt unweighted_core m mb p pb sel en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh outp outn vddo vdd vss
xis sel selb vdd vss unweighted_inv     $ static level, default gate sizes
xsp m  pb sel selb en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh outp vddo vdd vss unweighted_side
xsn mb p  sel selb en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh outn vddo vdd vss unweighted_side
.ends unweighted_core

* ------------------------------------------------------------------------------
* Segment
* ------------------------------------------------------------------------------

.subckt unweighted m mb p pb sel pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 hpu hpd en outp outn vddo vdd vss
xgate pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 hpu hpd en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh vdd vss
+ unweighted_gate
xcore m mb p pb sel en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh outp outn vddo vdd vss unweighted_core
.ends unweighted

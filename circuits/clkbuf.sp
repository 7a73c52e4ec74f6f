* ==============================================================================
* clkbuf.sp                Phase buffers and byte-clock divider
* ==============================================================================

* ------------------------------------------------------------------------------
* Phase buffer
* ------------------------------------------------------------------------------

.subckt clkbuf_phase ck ph vdd vss
xm1  mid ck  vss vss sg13_lv_nmos w=2u   l=0.13u ng=2    $ wide for mismatch skew, 8.7 fF, Cgg at 0.6 V, gmid_{nmos,pmos}_typical.csv
xm2  mid ck  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=4
xm3  ph  mid vss vss sg13_lv_nmos w=8u   l=0.13u ng=4    $ FO3 into 110 fF, 58 ps at slow, rows 2,0 and 4,0 of invdelay_slow.csv
xm4  ph  mid vdd vdd sg13_lv_pmos w=16u  l=0.13u ng=8
xc1  mid vss cparasitic c=2f
.ends

* ------------------------------------------------------------------------------
* Divide-by-two flip-flop with asynchronous reset
* ------------------------------------------------------------------------------

* ph itself clocks the pass gates and only clock_bar is local, so the byte clock
* is three stages behind ph. Release rstb while ph is low. A release close to a
* rising ph edge can delay the first clkb edge by one ph period.
.subckt clkbuf_divider ph rstb q_bar vdd vss

* local clock and reset
xm1  clock_bar  ph         vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ FO2, 34 ps, row 2,0 of invdelay_typical.csv
xm2  clock_bar  ph         vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm3  reset      rstb       vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static reset, small
xm4  reset      rstb       vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* master, open while ph is low
xm5  master     clock_bar  q    vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ half-unit pass, 1.4k, row 0.000 of ron_typical.csv
xm6  master     ph         q    vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm7  master_out master     vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ NOR with reset, low in reset, about FO4, row 4,0 of invdelay_typical.csv
xm8  master_out reset      vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm9  mp1        reset      vdd  vdd sg13_lv_pmos w=2.5u l=0.13u ng=1  $ recharges the slave through the pass gate
xm10 master_out master     mp1  vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xm11 master_fb  master_out vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ weak keeper, overridden through xm5 and xm6
xm12 master_fb  master_out vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm13 master     ph         master_fb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm14 master     clock_bar  master_fb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* slave, open while ph is high
xm15 slave      ph         master_out vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ first stage of the byte-clock path, 465 ohm, row 0.000 of ron_typical.csv
xm16 slave      clock_bar  master_out vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm17 q_bar      slave      sn1  vss sg13_lv_nmos w=3u   l=0.13u ng=2  $ NAND with rstb, high in reset, FO6 fall and FO8 rise, rows 4,0 and 8,0 of invdelay_typical.csv
xm18 sn1        rstb       vss  vss sg13_lv_nmos w=3u   l=0.13u ng=2
xm19 q_bar      slave      vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xm20 q_bar      rstb       vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1

* slave feedback and next state
xm21 q          q_bar      vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ weak keeper and next-state inverter
xm22 q          q_bar      vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm23 slave      clock_bar  q    vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm24 slave      ph         q    vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

xc1  clock_bar  vss cparasitic c=1f
.ends

* ------------------------------------------------------------------------------
* Top
* ------------------------------------------------------------------------------

.subckt clkbuf ck0 ck90 ck180 ck270 rstb ph0 ph1 ph2 ph3 clkb vdd vss

* phase buffers
xphase0 ck0   ph0 vdd vss clkbuf_phase
xphase1 ck90  ph1 vdd vss clkbuf_phase
xphase2 ck180 ph2 vdd vss clkbuf_phase
xphase3 ck270 ph3 vdd vss clkbuf_phase

* divider and phase-matching dummies
* The dummies are full dividers held in reset, so ph1 to ph3 carry exactly the clock load
* that the divider puts on ph0.
xdivider ph0  rstb q_bar  vdd vss clkbuf_divider
xdummy1  ph1  vss  dummy1 vdd vss clkbuf_divider
xdummy2  ph2  vss  dummy2 vdd vss clkbuf_divider
xdummy3  ph3  vss  dummy3 vdd vss clkbuf_divider

* byte clock driver
xm1  clkb     q_bar    vss vss sg13_lv_nmos w=8u  l=0.13u ng=4       $ FO4 into 150 fF, 48 ps, row 4,0 of invdelay_typical.csv
xm2  clkb     q_bar    vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* wire loads
xc0  ph0  vss cparasitic c=40f                     $ 200 um trunk to both retimers and serializers
xc1  ph1  vss cparasitic c=40f
xc2  ph2  vss cparasitic c=40f
xc3  ph3  vss cparasitic c=40f
xc4  clkb vss cparasitic c=50f                     $ to both retimers, ctlreg and the lane edge
.ends

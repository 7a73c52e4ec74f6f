* ==============================================================================
* ctlreg.sp                Retiming register for the driver controls
* ==============================================================================

* ------------------------------------------------------------------------------
* Flip-flop
* ------------------------------------------------------------------------------

* clears=1 holds q low and sets=1 holds q high while reset is high. The reset
* device only overrides the slave's weak keeper. clkbuf holds clkb low in
* reset, so the slave pass gate is off then and nothing stronger fights it.
.subckt ctlreg_flop d clock clock_bar release reset q vdd vss clears=0 sets=0

* input buffer
xm1  d_bar      d          vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ keeps the logic's wire off the pass gate, about FO4, row 4,0 of invdelay_typical.csv
xm2  d_bar      d          vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* master, open while clkb is low
xm3  master     clock_bar  d_bar vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ half-unit pass, 1.4k, row 0.000 of ron_typical.csv
xm4  master     clock      d_bar vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm5  master_out master     vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ unit, about FO2 through xm11, row 2,0 of invdelay_typical.csv
xm6  master_out master     vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xm7  master_fb  master_out vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ weak keeper, the pass gates override it
xm8  master_fb  master_out vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm9  master     clock      master_fb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm10 master     clock_bar  master_fb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* slave, open while clkb is high
xm11 slave      clock      master_out vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ slave pass, 697 ohm, row 0.000 of ron_typical.csv
xm12 slave      clock_bar  master_out vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm13 slave_out  slave      vss   vss sg13_lv_nmos w=1.2u l=0.13u ng=1  $ drives 3 units, about FO3, rows 2,0 and 4,0 of invdelay_typical.csv
xm14 slave_out  slave      vdd   vdd sg13_lv_pmos w=3.1u l=0.13u ng=1  $ threshold sets rise against fall, within 3 ps by simulation
xm15 slave_fb   slave_out  vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ weak keeper, the pass gates override it
xm16 slave_fb   slave_out  vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm17 slave      clock_bar  slave_fb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm18 slave      clock      slave_fb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.if (clears == 1)
xm21 slave      reset      vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ overrides the weak keeper only
.elseif (sets == 1)
xm21 slave      release    vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1
.endif

* output driver
xm19 q          slave_out  vss   vss sg13_lv_nmos w=3u   l=0.13u ng=2  $ FO3 into 45 fF of wire and segment gates, rows 2,0 and 4,0 of invdelay_typical.csv
xm20 q          slave_out  vdd   vdd sg13_lv_pmos w=6u   l=0.13u ng=4
.ends

* ------------------------------------------------------------------------------
* Top
* ------------------------------------------------------------------------------

.subckt ctlreg pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 post0 post1 post2 post3 en clkb rstb
+ qpu0 qpu1 qpu2 qpu3 qpd0 qpd1 qpd2 qpd3 qpost0 qpost1 qpost2 qpost3 qen vdd vss

* clock tree
xm1  clock_bar  clkb       vss vss sg13_lv_nmos w=4u   l=0.13u ng=2  $ FO5 into 90 fF, 56 ps, rows 4,0 and 8,0 of invdelay_typical.csv
xm2  clock_bar  clkb       vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=4
xm3  clock      clock_bar  vss vss sg13_lv_nmos w=4u   l=0.13u ng=2  $ FO4 into 70 fF, 48 ps, row 4,0 of invdelay_typical.csv
xm4  clock      clock_bar  vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=4
xc1  clock      vss cparasitic c=30f                                   $ trunk along the 13 flops
xc2  clock_bar  vss cparasitic c=30f

* reset, both polarities along the row
xm5  reset      rstb       vss vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ static, into three or six small reset devices
xm6  reset      rstb       vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xm7  release    reset      vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm8  release    reset      vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xc3  reset      vss cparasitic c=20f
xc4  release    vss cparasitic c=20f

* flops, reset to codes 0111 with en low; post keeps its state
xflop_pu0    pu0    clock clock_bar release reset qpu0    vdd vss ctlreg_flop sets=1
xflop_pu1    pu1    clock clock_bar release reset qpu1    vdd vss ctlreg_flop sets=1
xflop_pu2    pu2    clock clock_bar release reset qpu2    vdd vss ctlreg_flop sets=1
xflop_pu3    pu3    clock clock_bar release reset qpu3    vdd vss ctlreg_flop clears=1
xflop_pd0    pd0    clock clock_bar release reset qpd0    vdd vss ctlreg_flop sets=1
xflop_pd1    pd1    clock clock_bar release reset qpd1    vdd vss ctlreg_flop sets=1
xflop_pd2    pd2    clock clock_bar release reset qpd2    vdd vss ctlreg_flop sets=1
xflop_pd3    pd3    clock clock_bar release reset qpd3    vdd vss ctlreg_flop clears=1
xflop_post0  post0  clock clock_bar release reset qpost0  vdd vss ctlreg_flop
xflop_post1  post1  clock clock_bar release reset qpost1  vdd vss ctlreg_flop
xflop_post2  post2  clock clock_bar release reset qpost2  vdd vss ctlreg_flop
xflop_post3  post3  clock clock_bar release reset qpost3  vdd vss ctlreg_flop
xflop_en     en     clock clock_bar release reset qen     vdd vss ctlreg_flop clears=1

* wire loads
xc_pu0    qpu0    vss cparasitic c=20f   $ row wire past the 12 segments
xc_pu1    qpu1    vss cparasitic c=20f
xc_pu2    qpu2    vss cparasitic c=20f
xc_pu3    qpu3    vss cparasitic c=20f
xc_pd0    qpd0    vss cparasitic c=20f
xc_pd1    qpd1    vss cparasitic c=20f
xc_pd2    qpd2    vss cparasitic c=20f
xc_pd3    qpd3    vss cparasitic c=20f
xc_post0  qpost0  vss cparasitic c=20f
xc_post1  qpost1  vss cparasitic c=20f
xc_post2  qpost2  vss cparasitic c=20f
xc_post3  qpost3  vss cparasitic c=20f
xc_en     qen     vss cparasitic c=20f
.ends

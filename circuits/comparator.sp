* ==============================================================================
* comparator.sp            StrongARM comparator with SR latch
* ==============================================================================

.subckt comparator vin vref cmp_clk rep_en cmp_out vdd vss

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

* While rep_en is low the clock is held low, so the latch stays in reset with
* its tail off whatever cmp_clk does.
xm1  clock_bar cmp_clk gate vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ NAND with rep_en, 2.9 fF on the logic's clock wire, Cgg at 0.6 V, gmid_{nmos,pmos}_typical.csv
xm2  gate      rep_en  vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ series pair at twice the unit width
xm3  clock_bar cmp_clk vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm4  clock_bar rep_en  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm5  clock     clock_bar vss vss sg13_lv_nmos w=2u  l=0.13u ng=2    $ FO2 into tail and reset gates, 48 ps at slow, row 2,0 of invdelay_slow.csv
xm6  clock     clock_bar vdd vdd sg13_lv_pmos w=4u  l=0.13u ng=4
xc1  clock     vss cparasitic c=8f                                   $ clock wire across the latch

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* tail and input pair
xm7  tail      clock     vss  vss sg13_lv_nmos w=3u   l=0.13u ng=2  $ narrow tail lowers the pair's overdrive, raising its gain
xm8  in_drain  vin       tail vss sg13_lv_nmos w=40u  l=0.6u  ng=20 $ 24 um2 at 3.9 mV um gives 1.1 mV pair sigma
xm9  ref_drain vref      tail vss sg13_lv_nmos w=40u  l=0.6u  ng=20 $ matched to xm8

* regenerative pair
xm10 in_latch  ref_latch in_drain  vss sg13_lv_nmos w=8u l=0.5u ng=4 $ 4 um2, its offset is divided by the pair gain
xm11 ref_latch in_latch  ref_drain vss sg13_lv_nmos w=8u l=0.5u ng=4
xm12 in_latch  ref_latch vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4       $ 4 um2 at 2.2 mV um
xm13 ref_latch in_latch  vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4

* reset switches
xm14 in_latch  clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          $ precharge within half of the 64 ns strobe period, 2.6k, row 0.000 of ron_slow.csv
xm15 ref_latch clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm16 in_drain  clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm17 ref_drain clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

xc2  in_latch  vss cparasitic c=2f
xc3  ref_latch vss cparasitic c=2f

* ------------------------------------------------------------------------------
* Latch node buffers
* ------------------------------------------------------------------------------

* Both latch nodes sit high at every strobe, so these inverters load them the same
* way whatever the last decision was. A NAND input on the latch node instead loaded
* it by the held state and gave several mV of hysteresis.
xm18 in_pulse  in_latch  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ low threshold against the common-mode dip, ID/W at 1.2 V in gmid_{nmos,pmos}_typical.csv
xm19 in_pulse  in_latch  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm20 ref_pulse ref_latch vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm21 ref_pulse ref_latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm22 set_bar   in_pulse  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ half unit into the SR latch, FO1.4, rows 1,0 and 2,0 of invdelay_typical.csv
xm23 set_bar   in_pulse  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm24 reset_bar ref_pulse vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm25 reset_bar ref_pulse vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* While rep_en is low the third input of the held_bar NAND holds the latch
* reset, so cmp_out is low between searches and the latch never starts from a
* balanced state at power-up. The held NAND has a third input tied high, so
* both halves keep the same stacks and the latch still flips evenly.
xm26 held        set_bar   vdd         vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ NAND latch, 1u throughout, one decision per 64 ns
xm27 held        held_bar  vdd         vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm28 held        vdd       vdd         vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm29 held        set_bar   set_node    vss sg13_lv_nmos w=1u l=0.13u ng=1
xm30 set_node    held_bar  set_foot    vss sg13_lv_nmos w=1u l=0.13u ng=1
xm31 set_foot    vdd       vss         vss sg13_lv_nmos w=1u l=0.13u ng=1
xm32 held_bar    reset_bar vdd         vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm33 held_bar    held      vdd         vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm34 held_bar    rep_en    vdd         vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm35 held_bar    reset_bar reset_node  vss sg13_lv_nmos w=1u l=0.13u ng=1
xm36 reset_node  held      reset_foot  vss sg13_lv_nmos w=1u l=0.13u ng=1
xm37 reset_foot  rep_en    vss         vss sg13_lv_nmos w=1u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

xm38 out_bar   held      vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ matched by the dummy on held_bar
xm39 out_bar   held      vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm40 cmp_out   out_bar   vss vss sg13_lv_nmos w=2u   l=0.13u ng=2  $ drives the synchroniser and its wire, about FO2, row 2,0 of invdelay_typical.csv
xm41 cmp_out   out_bar   vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=4

* The dummy inverter gives held_bar the same load as held, so the latch flips evenly.
xm42 dummy     held_bar  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm43 dummy     held_bar  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1

xc4  cmp_out   vss cparasitic c=15f                                   $ route to the logic

.ends comparator

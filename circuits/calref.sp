* ==============================================================================
* calref.sp                Comparator reference divider and input select
* ==============================================================================

.subckt calref calpad calmid sel rep_en vin vref vdd vss

* ------------------------------------------------------------------------------
* Reference divider
* ------------------------------------------------------------------------------

* At 10 kohm a leg, vref still held 1.1 mV of the last reset kick at the next strobe,
* so the legs are 5 kohm and vref settles as fast as vin.
xr1  top  vref   vss rppd w=4u l=77u b=0                  $ 5 kohm, 19.25 sq at 256.8 ohm/sq, 120 uA, rppd_typical.csv
xr2  vref bottom vss rppd w=4u l=77u b=0                  $ matched to xr1, 308 um2 for the ratio sigma
xc1  vref vss    cap_cmim w=32u l=32u                      $ 1.5 pF against kickback, equal to xc2

* A switch in each leg turns the divider off between searches, and its
* resistance adds to its leg. Both are near 25 ohm at full gate drive (row
* 0.000 of ron_typical.csv), so a leg changes by 0.5% and the ratio far less.
* The table gives a pmos 2.7 times the nmos, but with 2 um fingers the legs
* matched at 3 times, the ratio moving by 0.01% at typical and slow and by
* 0.02% at fast in simulation.
xm1  top    enable_bar vdd vdd sg13_lv_pmos w=84u l=0.13u ng=42   $ 1909 ohm um, row 0.000 of ron_typical.csv
xm2  bottom enable     vss vss sg13_lv_nmos w=28u l=0.13u ng=14   $ 697 ohm um

* ------------------------------------------------------------------------------
* Enable and select buffers
* ------------------------------------------------------------------------------

xm3  enable_bar rep_en     vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ 140 fF of switch gates in about 0.6 ns at slow, row 1,100 of invdelay_slow.csv at half size
xm4  enable_bar rep_en     vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm5  enable     enable_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm6  enable     enable_bar vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1

xm7  sel_bar    sel        vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ static select, half-unit buffers
xm8  sel_bar    sel        vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xm9  sel_buf    sel_bar    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm10 sel_buf    sel_bar    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Input select
* ------------------------------------------------------------------------------

* Both halves of a select gate are near threshold at VDD/2 at ss, 1.14 V and
* -40 C. At 2u and 4u the gate was 24 kohm there, and vin had not settled on
* the 1.5 pF within a strobe, so the gates are six times wider (about 4 kohm).

* calpad while sel is low
xm11 calpad   sel_bar vin vss sg13_lv_nmos w=12u l=0.13u ng=6   $ six times the first cut, row 0.600 of ron_typical.csv
xm12 calpad   sel_buf vin vdd sg13_lv_pmos w=24u l=0.13u ng=12

* calmid while sel is high
xm13 calmid   sel_buf vin vss sg13_lv_nmos w=12u l=0.13u ng=6
xm14 calmid   sel_bar vin vdd sg13_lv_pmos w=24u l=0.13u ng=12

* The comparator's pair kicks about 60 fC into each input at every strobe. Equal
* capacitors on vin and vref hold the kick near 40 mV and common to both inputs.
xc2  vin      vss cap_cmim w=32u l=32u

xc3  vin      vss cparasitic c=20f                                $ route to the comparator
xc4  vref     vss cparasitic c=20f

.ends calref

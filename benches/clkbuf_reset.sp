KAZEL clkbuf reset testbench, divider started from both states
* ==============================================================================
* clkbuf_reset.sp          Divider reset and phase skew
* ==============================================================================

* corner.spice is written into the run folder by clkbuf_reset.py. It holds the
* corner header, the kit's standard cells and the clocking circuits.
.include corner.spice

* ------------------------------------------------------------------------------
* Clocking block with its drivers and loads
* ------------------------------------------------------------------------------

.subckt bench_clocking ck0_source ck90_source ck180_source ck270_source rstb_source clkb
+ vdd_clkbuf vdd vss
xdrive0 ck0   ck0_source   vdd vss sg13g2_buf_4
xdrive1 ck90  ck90_source  vdd vss sg13g2_buf_4
xdrive2 ck180 ck180_source vdd vss sg13g2_buf_4
xdrive3 ck270 ck270_source vdd vss sg13g2_buf_4
xdrive4 rstb  rstb_source  vdd vss sg13g2_buf_4

xclkbuf ck0 ck90 ck180 ck270 rstb ph0 ph1 ph2 ph3 clkb vdd_clkbuf vss clkbuf

* two serializers (10 gates of 1.5 um each) and two retimers (3 um each) per phase
xload0 ph0  vdd vss bench_gate_load wn=12u wp=24u
xload1 ph1  vdd vss bench_gate_load wn=12u wp=24u
xload2 ph2  vdd vss bench_gate_load wn=12u wp=24u
xload3 ph3  vdd vss bench_gate_load wn=12u wp=24u

* retimer clock buffers and the bench's byte flip-flops
xload4 clkb vdd vss bench_gate_load wn=10u wp=20u
.ends

.subckt bench_gate_load in vdd vss wn=1u wp=2u
xm1 out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=4
xm2 out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=8
.ends

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsupply  vdd   0 {vdd}
vclock_a vdd_a 0 {vdd}

vck0   ck0_source   0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
vck90  ck90_source  0 pulse(0 {vdd} 1.0n 50p 50p 0.95n 2n)
vck180 ck180_source 0 pulse(0 {vdd} 1.5n 50p 50p 0.95n 2n)
vck270 ck270_source 0 pulse(0 {vdd} 2.0n 50p 50p 0.95n 2n)

* Released while ph0 is low, about 0.6 ns before a ph0 rising edge.
vrstb  rstb_source  0 pwl(0 0 6n 0 6.05n {vdd})
vhigh  high         0 {vdd}

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

* A and B are reset at start. C and D run free, to show that the two starts hold.
xa ck0_source ck90_source ck180_source ck270_source rstb_source clkb_a vdd_a vdd 0 bench_clocking
xb ck0_source ck90_source ck180_source ck270_source rstb_source clkb_b vdd   vdd 0 bench_clocking
xc ck0_source ck90_source ck180_source ck270_source high        clkb_c vdd   vdd 0 bench_clocking
xd ck0_source ck90_source ck180_source ck270_source high        clkb_d vdd   vdd 0 bench_clocking

* divider starts, low in A and C, high in B and D
.ic v(xa.xclkbuf.xdivider.q)=0     v(xa.xclkbuf.xdivider.slave)=0
.ic v(xb.xclkbuf.xdivider.q)={vdd} v(xb.xclkbuf.xdivider.slave)={vdd}
.ic v(xc.xclkbuf.xdivider.q)=0     v(xc.xclkbuf.xdivider.slave)=0
.ic v(xd.xclkbuf.xdivider.q)={vdd} v(xd.xclkbuf.xdivider.slave)={vdd}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
* A 20 ps step keeps the test short. Skews then read up to 2 ps away from a 5 ps step run.
tran 20p 12n

let half = 0.5 * v(vdd)[0]

* divider reset
meas tran first_a       when v(clkb_a)=$&half rise=1 from=6n
meas tran first_b       when v(clkb_b)=$&half rise=1 from=6n
meas tran first_c       when v(clkb_c)=$&half rise=1 from=6n
meas tran first_d       when v(clkb_d)=$&half rise=1 from=6n
meas tran reset_max_a   max  v(clkb_a) from=1n to=6n
meas tran reset_max_b   max  v(clkb_b) from=1n to=6n
meas tran ph0_release   when v(xa.ph0)=$&half rise=1 from=6n
meas tran clkb_period   trig v(clkb_a) val=$&half rise=1 td=6n targ v(clkb_a) val=$&half rise=2 td=6n
meas tran clkb_high     trig v(clkb_a) val=$&half rise=1 td=6n targ v(clkb_a) val=$&half fall=1 td=6n

let clkb_first_rise_a_ns    = first_a * 1e9
let clkb_first_rise_b_ns    = first_b * 1e9
let clkb_phase_diff_ps      = abs(first_a - first_b) * 1e12
let clkb_free_phase_diff_ps = abs(first_c - first_d) * 1e12
let clkb_reset_max_v        = max(reset_max_a, reset_max_b)
let ph0_to_clkb_ps          = (first_a - ph0_release) * 1e12
let clkb_period_ns          = clkb_period * 1e9
let clkb_duty               = clkb_high / clkb_period
print clkb_first_rise_a_ns clkb_first_rise_b_ns clkb_phase_diff_ps clkb_free_phase_diff_ps
print clkb_reset_max_v ph0_to_clkb_ps clkb_period_ns clkb_duty

* phase delay and skew
meas tran ck0_rise  when v(xa.ck0)=$&half rise=1 from=8n
meas tran ck0_fall  when v(xa.ck0)=$&half fall=1 from=8n
meas tran ph0_rise  when v(xa.ph0)=$&half rise=1 from=8n
meas tran ph0_fall  when v(xa.ph0)=$&half fall=1 from=8n
meas tran ph1_rise  when v(xa.ph1)=$&half rise=1 from=$&ph0_rise
meas tran ph2_rise  when v(xa.ph2)=$&half rise=1 from=$&ph1_rise
meas tran ph3_rise  when v(xa.ph3)=$&half rise=1 from=$&ph2_rise
meas tran ph0_next  when v(xa.ph0)=$&half rise=1 from=$&ph3_rise
meas tran ph1_fall  when v(xa.ph1)=$&half fall=1 from=$&ph0_fall
meas tran ph2_fall  when v(xa.ph2)=$&half fall=1 from=$&ph1_fall
meas tran ph3_fall  when v(xa.ph3)=$&half fall=1 from=$&ph2_fall
meas tran ph0_fall2 when v(xa.ph0)=$&half fall=1 from=$&ph3_fall

let ck0_to_ph0_rise_ps   = (ph0_rise - ck0_rise) * 1e12
let ck0_to_ph0_fall_ps   = (ph0_fall - ck0_fall) * 1e12
let ph0_duty             = (ph0_fall - ph0_rise) / 2n
let skew_ph0_ph1_ps      = (ph1_rise - ph0_rise - 0.5n) * 1e12
let skew_ph1_ph2_ps      = (ph2_rise - ph1_rise - 0.5n) * 1e12
let skew_ph2_ph3_ps      = (ph3_rise - ph2_rise - 0.5n) * 1e12
let skew_ph3_ph0_ps      = (ph0_next - ph3_rise - 0.5n) * 1e12
let skew_fall_ph0_ph1_ps = (ph1_fall - ph0_fall - 0.5n) * 1e12
let skew_fall_ph1_ph2_ps = (ph2_fall - ph1_fall - 0.5n) * 1e12
let skew_fall_ph2_ph3_ps = (ph3_fall - ph2_fall - 0.5n) * 1e12
let skew_fall_ph3_ph0_ps = (ph0_fall2 - ph3_fall - 0.5n) * 1e12
let phase_skew_max_ps    = abs(skew_ph0_ph1_ps)
foreach name skew_ph1_ph2_ps skew_ph2_ph3_ps skew_ph3_ph0_ps skew_fall_ph0_ph1_ps skew_fall_ph1_ph2_ps skew_fall_ph2_ph3_ps skew_fall_ph3_ph0_ps
  let phase_skew_max_ps = max(phase_skew_max_ps, abs($name))
end
print ck0_to_ph0_rise_ps ck0_to_ph0_fall_ps ph0_duty
print skew_ph0_ph1_ps skew_ph1_ph2_ps skew_ph2_ph3_ps skew_ph3_ph0_ps
print skew_fall_ph0_ph1_ps skew_fall_ph1_ph2_ps skew_fall_ph2_ph3_ps skew_fall_ph3_ph0_ps
print phase_skew_max_ps

* supply current of clkbuf A with its loads, one byte-clock period
meas tran current_a avg i(vclock_a) from=7n to=11n
let clkbuf_supply_ma = -current_a * 1e3
print clkbuf_supply_ma
.endc

.end

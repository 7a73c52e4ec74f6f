KAZEL ctlreg testbench, output spread on a code step
* ==============================================================================
* ctlreg_skew.sp           ctlreg output spread on clkbuf's byte clock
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
* ctlreg with its data drivers and segment loads
* ------------------------------------------------------------------------------

.subckt bench_ctlreg rise fall clkb rstb_source vdd vss
xdrst rstb  rstb_source vdd vss sg13g2_buf_1
xd0  pu0   fall vdd vss sg13g2_buf_1
xd1  pu1   fall vdd vss sg13g2_buf_1
xd2  pu2   fall vdd vss sg13g2_buf_1
xd3  pu3   rise vdd vss sg13g2_buf_1
xd4  pd0   rise vdd vss sg13g2_buf_1
xd5  pd1   rise vdd vss sg13g2_buf_1
xd6  pd2   rise vdd vss sg13g2_buf_1
xd7  pd3   fall vdd vss sg13g2_buf_1
xd8  post0 fall vdd vss sg13g2_buf_1
xd9  post1 fall vdd vss sg13g2_buf_1
xd10 post2 rise vdd vss sg13g2_buf_1
xd11 post3 rise vdd vss sg13g2_buf_1
xd12 en    rise vdd vss sg13g2_buf_1

xctlreg pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 post0 post1 post2 post3 en clkb rstb
+ qpu0 qpu1 qpu2 qpu3 qpd0 qpd1 qpd2 qpd3 qpost0 qpost1 qpost2 qpost3 qen vdd vss ctlreg

* 12 segment pre-driver gates of about 1.5 fF on each output
xl0  qpu0   vdd vss bench_gate_load wn=4u wp=8u
xl1  qpu1   vdd vss bench_gate_load wn=4u wp=8u
xl2  qpu2   vdd vss bench_gate_load wn=4u wp=8u
xl3  qpu3   vdd vss bench_gate_load wn=4u wp=8u
xl4  qpd0   vdd vss bench_gate_load wn=4u wp=8u
xl5  qpd1   vdd vss bench_gate_load wn=4u wp=8u
xl6  qpd2   vdd vss bench_gate_load wn=4u wp=8u
xl7  qpd3   vdd vss bench_gate_load wn=4u wp=8u
xl8  qpost0 vdd vss bench_gate_load wn=4u wp=8u
xl9  qpost1 vdd vss bench_gate_load wn=4u wp=8u
xl10 qpost2 vdd vss bench_gate_load wn=4u wp=8u
xl11 qpost3 vdd vss bench_gate_load wn=4u wp=8u
xl12 qen    vdd vss bench_gate_load wn=4u wp=8u
.ends

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

vck0   ck0_source   0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
vck90  ck90_source  0 pulse(0 {vdd} 1.0n 50p 50p 0.95n 2n)
vck180 ck180_source 0 pulse(0 {vdd} 1.5n 50p 50p 0.95n 2n)
vck270 ck270_source 0 pulse(0 {vdd} 2.0n 50p 50p 0.95n 2n)
vrstb  rstb_source  0 pwl(0 0 2n 0 2.05n {vdd})

* Code step 0111 to 1000 on pu, 1000 to 0111 on pd, 0011 to 1100 on post and en 0 to 1,
* launched at 4 ns and captured at about 7 ns, then stepped back at 8 ns and captured
* at about 11 ns.
vrise  rise 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0)
vfall  fall 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8n 0 8.05n {vdd})

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

xclocking ck0_source ck90_source ck180_source ck270_source rstb_source clkb vdd vdd 0 bench_clocking
xregister rise fall clkb rstb_source vdd 0 bench_ctlreg

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
tran 10p 13n

let half = 0.5 * v(vdd)[0]
meas tran capture1 when v(clkb)=$&half rise=2 from=2n
meas tran capture2 when v(clkb)=$&half rise=3 from=2n

foreach name qpu0 qpu1 qpu2 qpu3 qpd0 qpd1 qpd2 qpd3 qpost0 qpost1 qpost2 qpost3 qen
  meas tran t1_$name when v(xregister.$name)=$&half cross=1 from=5n
  meas tran t2_$name when v(xregister.$name)=$&half cross=1 from=9.5n
  meas tran start_$name find v(xregister.$name) at=5n
  meas tran middle_$name find v(xregister.$name) at=9.5n
  meas tran end_$name find v(xregister.$name) at=13n
end

* every output must step once each way
let ctlreg_code_errors = 0
foreach name qpu3 qpd0 qpd1 qpd2 qpost2 qpost3 qen
  if start_$name > half or middle_$name < half or end_$name > half
    let ctlreg_code_errors = ctlreg_code_errors + 1
  end
end
foreach name qpu0 qpu1 qpu2 qpd3 qpost0 qpost1
  if start_$name < half or middle_$name > half or end_$name < half
    let ctlreg_code_errors = ctlreg_code_errors + 1
  end
end

let early1 = t1_qpu0
let late1  = t1_qpu0
let early2 = t2_qpu0
let late2  = t2_qpu0
let total1 = 0
foreach name qpu0 qpu1 qpu2 qpu3 qpd0 qpd1 qpd2 qpd3 qpost0 qpost1 qpost2 qpost3 qen
  let early1 = min(early1, t1_$name)
  let late1  = max(late1, t1_$name)
  let early2 = min(early2, t2_$name)
  let late2  = max(late2, t2_$name)
  let total1 = total1 + t1_$name
end
let ctlreg_spread_ps     = max(late1 - early1, late2 - early2) * 1e12
let ctlreg_clock_to_q_ps = (total1 / 13 - capture1) * 1e12
print ctlreg_code_errors ctlreg_spread_ps ctlreg_clock_to_q_ps
.endc

.end

segment output capacitance at code 7, 1 GHz and VDD/2
* ==============================================================================
* segment_cap.sp           Drawn segment's output capacitance at 1 GHz
* ==============================================================================

* Enabled at code 7 on both halves with the half legs off, the tap off (sel
* low, post stream p low and pb high) and the main stream held at a one, so
* the P side pulls up and the N side pulls down. Each output sits at VDD/2
* through its own source, and one copy of the cell is driven at each output in
* turn while the other output stays at VDD/2. The legs' conductance is the real
* part of the admittance and stays out of the figure.

* driven at outp
xp  m1 mb1 p1 pb1 sel1 pu01 pu11 pu21 pu31 pd01 pd11 pd21 pd31 hpu1 hpd1 en1 outp1 outn1 vddo vdd 0 segment
vop outp1 0 dc {vdd/2} ac 1
von outn1 0 dc {vdd/2}
vm1   m1   0 {vdd}
vmb1  mb1  0 0
vpp1  p1   0 0
vpb1  pb1  0 {vdd}
vsel1 sel1 0 0
ven1  en1  0 {vdd}
vu01  pu01 0 {vdd}
vu11  pu11 0 {vdd}
vu21  pu21 0 {vdd}
vu31  pu31 0 0
vd01  pd01 0 {vdd}
vd11  pd11 0 {vdd}
vd21  pd21 0 {vdd}
vd31  pd31 0 0
vhu1  hpu1 0 0
vhd1  hpd1 0 0

* driven at outn
xn  m2 mb2 p2 pb2 sel2 pu02 pu12 pu22 pu32 pd02 pd12 pd22 pd32 hpu2 hpd2 en2 outp2 outn2 vddo vdd 0 segment
vnp outp2 0 dc {vdd/2}
vnn outn2 0 dc {vdd/2} ac 1
vm2   m2   0 {vdd}
vmb2  mb2  0 0
vpp2  p2   0 0
vpb2  pb2  0 {vdd}
vsel2 sel2 0 0
ven2  en2  0 {vdd}
vu02  pu02 0 {vdd}
vu12  pu12 0 {vdd}
vu22  pu22 0 {vdd}
vu32  pu32 0 0
vd02  pd02 0 {vdd}
vd12  pd12 0 {vdd}
vd22  pd22 0 {vdd}
vd32  pd32 0 0
vhu2  hpu2 0 0
vhd2  hpd2 0 0

vdd  vdd  0 {vdd}
vddo vddo 0 {vdd}

.control
ac lin 1 1e9 1e9
let output_cap_ff = -imag(i(vop)) / (2 * pi * 1e9) * 1e15
print output_cap_ff
let output_cap_ff = -imag(i(vnn)) / (2 * pi * 1e9) * 1e15
print output_cap_ff
let output_conductance_ms = -real(i(vop)) * 1e3
print output_conductance_ms
* rusage gives no CPU time in batch mode, so it is read from ngspice's /proc entry
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = int(s[3]) if s[1] == '(sh)' else p; s = open('/proc/%d/stat' % p).read().split(); print('# ngspice CPU time %.2f s' % ((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end

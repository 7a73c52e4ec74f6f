* ==============================================================================
* driver_standin_cells.sp  Linear segment and pad for driver known answers
* ==============================================================================

* Each half is a conductance of weight/604 S at code 7 that moves 4 % a code
* step. Logic levels are ramps between 30 % and 70 % of the supply, so at the
* rails the legs are exactly linear and the data nets carry no small signal.

* ------------------------------------------------------------------------------
* Gating: trim enables active high for the pull-up, active low for the pull-down
* ------------------------------------------------------------------------------

.subckt segment_gate pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 hpu hpd en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh vdd vss
+ weight=1
.func level(x) {min(max((x/v(vdd,vss) - 0.3)/0.4, 0), 1)}
bu0  u0  vss v = v(vdd,vss)*level(v(pu0,vss))*level(v(en,vss))
bu1  u1  vss v = v(vdd,vss)*level(v(pu1,vss))*level(v(en,vss))
bu2  u2  vss v = v(vdd,vss)*level(v(pu2,vss))*level(v(en,vss))
bu3  u3  vss v = v(vdd,vss)*level(v(pu3,vss))*level(v(en,vss))
buh  uh  vss v = v(vdd,vss)*level(v(hpu,vss))*level(v(en,vss))
bk0  k0  vss v = v(vdd,vss)*(1 - level(v(pd0,vss))*level(v(en,vss)))
bk1  k1  vss v = v(vdd,vss)*(1 - level(v(pd1,vss))*level(v(en,vss)))
bk2  k2  vss v = v(vdd,vss)*(1 - level(v(pd2,vss))*level(v(en,vss)))
bk3  k3  vss v = v(vdd,vss)*(1 - level(v(pd3,vss))*level(v(en,vss)))
bkh  kh  vss v = v(vdd,vss)*(1 - level(v(hpd,vss))*level(v(en,vss)))
benb enb vss v = v(vdd,vss)*(1 - level(v(en,vss)))
.ends segment_gate

* ------------------------------------------------------------------------------
* Both sides
* ------------------------------------------------------------------------------

.subckt segment_core m mb p pb sel en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh outp outn vddo vdd vss weight=1
.param conductance = {1/604}
.param lsb         = 0.04
.func level(x) {min(max((x/v(vdd,vss) - 0.3)/0.4, 0), 1)}

* controls
bsel   s  vss v = level(v(sel,vss))
bcodeu cu vss v = level(v(u0,vss)) + 2*level(v(u1,vss)) + 4*level(v(u2,vss)) + 8*level(v(u3,vss))
bcoded cd vss v = 15 - level(v(k0,vss)) - 2*level(v(k1,vss)) - 4*level(v(k2,vss)) - 8*level(v(k3,vss))
bgu    gu vss v = {weight*conductance}*(1 + {lsb}*(v(cu,vss) - 7))*level(v(en,vss))
bgd    gd vss v = {weight*conductance}*(1 + {lsb}*(v(cd,vss) - 7))*(1 - level(v(enb,vss)))

* data of each side
bdatap dp vss v = (1 - v(s,vss))*level(v(m,vss))  + v(s,vss)*level(v(pb,vss))
bdatan dn vss v = (1 - v(s,vss))*level(v(mb,vss)) + v(s,vss)*level(v(p,vss))

* legs
bupp   vddo outp i = v(gu,vss)*v(dp,vss)*v(vddo,outp)
bdownp outp vss  i = v(gd,vss)*(1 - v(dp,vss))*v(outp,vss)
bupn   vddo outn i = v(gu,vss)*v(dn,vss)*v(vddo,outn)
bdownn outn vss  i = v(gd,vss)*(1 - v(dn,vss))*v(outn,vss)
cp     outp vss {weight*40f}
cn     outn vss {weight*40f}
.ends segment_core

.subckt segment m mb p pb sel pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 hpu hpd en outp outn vddo vdd vss weight=1
xgate pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 hpu hpd en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh vdd vss
+ segment_gate weight={weight}
xcore m mb p pb sel en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh outp outn vddo vdd vss segment_core weight={weight}
.ends segment

* ------------------------------------------------------------------------------
* Pad: pad metal and ESD as one capacitor, 1 ohm strap to the core
* ------------------------------------------------------------------------------

.subckt pad pad core vdd vss
cpad  pad  vss 200f
rcore pad  core 1
.ends pad

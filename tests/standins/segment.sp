* ==============================================================================
* segment.sp               Stand-in SST segment with trim codes
* ==============================================================================

* Logic levels are ramps between 30% and 70% of the supply, so the current
* terms below stay smooth through every edge.

* ------------------------------------------------------------------------------
* Code and enable gating
* ------------------------------------------------------------------------------

.subckt segment_gate pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 hpu hpd en
+ u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh vdd vss weight=1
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
* One side
* ------------------------------------------------------------------------------

.subckt segment_side main post sel selb en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh out vddo vdd vss weight=1
.param conductance = {1/604}
.param lsb         = 0.04
.param cout        = 20f
.func level(x) {min(max((x/v(vdd,vss) - 0.3)/0.4, 0), 1)}

* leg conductances, active low pull-down enables
bcodeu cu vss v = level(v(u0,vss)) + 2*level(v(u1,vss)) + 4*level(v(u2,vss)) + 8*level(v(u3,vss))
bcoded cd vss v = 15 - level(v(k0,vss)) - 2*level(v(k1,vss)) - 4*level(v(k2,vss)) - 8*level(v(k3,vss))
bgu    gu vss v = {weight*conductance}*(1 + {lsb}*(v(cu,vss) - 7) + {lsb}/2*level(v(uh,vss)))*level(v(en,vss))
bgd    gd vss v = {weight*conductance}*(1 + {lsb}*(v(cd,vss) - 7) + {lsb}/2*(1 - level(v(kh,vss))))*(1 - level(v(enb,vss)))

* data
bdata  d  vss v = (1 - level(v(sel,vss)))*level(v(main,vss)) + level(v(sel,vss))*level(v(post,vss))

* legs
bup    vddo out i = v(gu,vss)*v(d,vss)*v(vddo,out)
bdown  out vss i = v(gd,vss)*(1 - v(d,vss))*v(out,vss)
cout   out vss {weight*cout}

* leak, so a disabled side keeps a defined operating point
rleak  out vss 1g
.ends segment_side

* ------------------------------------------------------------------------------
* Core and segment
* ------------------------------------------------------------------------------

* Both sides share one decode of the codes, which keeps the stand-in run short.
.subckt segment_core m mb p pb sel en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh outp outn vddo vdd vss weight=1
.param conductance = {1/604}
.param lsb         = 0.04
.param cout        = 20f
.func level(x) {min(max((x/v(vdd,vss) - 0.3)/0.4, 0), 1)}

* leg conductances
bgu    gu vss v = {weight*conductance}*(1 + {lsb}*(level(v(u0,vss)) + 2*level(v(u1,vss)) + 4*level(v(u2,vss))
+                 + 8*level(v(u3,vss)) - 7) + {lsb}/2*level(v(uh,vss)))*level(v(en,vss))
bgd    gd vss v = {weight*conductance}*(1 + {lsb}*(8 - level(v(k0,vss)) - 2*level(v(k1,vss)) - 4*level(v(k2,vss))
+                 - 8*level(v(k3,vss))) + {lsb}/2*(1 - level(v(kh,vss))))*(1 - level(v(enb,vss)))

* data of each side
bdatap dp vss v = (1 - level(v(sel,vss)))*level(v(m,vss))  + level(v(sel,vss))*level(v(pb,vss))
bdatan dn vss v = (1 - level(v(sel,vss)))*level(v(mb,vss)) + level(v(sel,vss))*level(v(p,vss))

* legs
bupp   vddo outp i = v(gu,vss)*v(dp,vss)*v(vddo,outp)
bdownp outp vss  i = v(gd,vss)*(1 - v(dp,vss))*v(outp,vss)
bupn   vddo outn i = v(gu,vss)*v(dn,vss)*v(vddo,outn)
bdownn outn vss  i = v(gd,vss)*(1 - v(dn,vss))*v(outn,vss)
cp     outp vss {weight*cout}
cn     outn vss {weight*cout}
rleakp outp vss 1g
rleakn outn vss 1g
.ends segment_core

.subckt segment m mb p pb sel pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 hpu hpd en outp outn vddo vdd vss weight=1
xgate pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 hpu hpd en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh vdd vss
+ segment_gate weight={weight}
xcore m mb p pb sel en u0 u1 u2 u3 uh enb k0 k1 k2 k3 kh outp outn vddo vdd vss segment_core weight={weight}
.ends segment

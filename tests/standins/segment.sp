* ==============================================================================
* segment.sp               Stand-in SST segment with trim codes
* ==============================================================================

.subckt segment m mb p pb sel pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 hpu hpd en outp outn vdd vss
.param conductance = {1/604}
.param lsb         = 0.04
.param cout        = 40f

* Logic levels are ramps between 30% and 70% of the supply, so the
* current terms below stay smooth through every edge.
.func level(x) {min(max((x/v(vdd,vss) - 0.3)/0.4, 0), 1)}

* controls
bsel   s    vss v = level(v(sel,vss))
benable e   vss v = level(v(en,vss))
bcodeu cu   vss v = level(v(pu0,vss)) + 2*level(v(pu1,vss)) + 4*level(v(pu2,vss)) + 8*level(v(pu3,vss))
bcoded cd   vss v = level(v(pd0,vss)) + 2*level(v(pd1,vss)) + 4*level(v(pd2,vss)) + 8*level(v(pd3,vss))
bgu    gu   vss v = {conductance}*(1 + {lsb}*(v(cu,vss) - 7) + {lsb}/2*level(v(hpu,vss)))*v(e,vss)
bgd    gd   vss v = {conductance}*(1 + {lsb}*(v(cd,vss) - 7) + {lsb}/2*level(v(hpd,vss)))*v(e,vss)

* data of each side
bdatap dp   vss v = (1 - v(s,vss))*level(v(m,vss))  + v(s,vss)*level(v(pb,vss))
bdatan dn   vss v = (1 - v(s,vss))*level(v(mb,vss)) + v(s,vss)*level(v(p,vss))

* legs
bupp   vdd  outp i = v(gu,vss)*v(dp,vss)*v(vdd,outp)
bdownp outp vss  i = v(gd,vss)*(1 - v(dp,vss))*v(outp,vss)
bupn   vdd  outn i = v(gu,vss)*v(dn,vss)*v(vdd,outn)
bdownn outn vss  i = v(gd,vss)*(1 - v(dn,vss))*v(outn,vss)
cp     outp vss {cout}
cn     outn vss {cout}

* leaks, so a disabled side keeps a defined operating point
rleakp outp vss 1g
rleakn outn vss 1g
.ends segment

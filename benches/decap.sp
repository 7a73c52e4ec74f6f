KAZEL decap capacitance, damping and impedance behind the package
* ==============================================================================
* decap.sp                 Decoupling cell alone and behind the package loop
* ==============================================================================

* cell alone on the supply
vcell cell 0 dc {vdd} ac 1
xcell cell 0 decap

* cell between the IP's rails, each rail 0.1 nH and 50 mohm to the source,
* driven by 1 A of AC current between the rails
xdie  die_vdd die_vss decap
idie  die_vdd die_vss dc 0 ac 1
rvdd  supply  vdd_pkg 50m
lvdd  vdd_pkg die_vdd 0.1n
vsupply supply 0 dc {vdd}
rvss  0       vss_pkg 50m
lvss  vss_pkg die_vss 0.1n

.control
op
let leakage_ua = -i(vcell) * 1e6
print leakage_ua
ac lin 1 1meg 1meg
let capacitance_pf = imag(-i(vcell)) / (2 * pi * 1e6) * 1e12
print capacitance_pf
ac lin 1 400meg 400meg
let series_ohm = real(1 / (-i(vcell)))
print series_ohm
ac dec 400 10meg 10g
let rail_ohm = mag(v(die_vdd) - v(die_vss))
meas ac peak_ohm max rail_ohm
.endc
.end

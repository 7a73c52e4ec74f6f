* ==============================================================================
* ctlreg.sp                Stand-in control retiming register
* ==============================================================================

.subckt ctlreg pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 post0 post1 post2 post3 en clkb rstb
+ qpu0 qpu1 qpu2 qpu3 qpd0 qpd1 qpd2 qpd3 qpost0 qpost1 qpost2 qpost3 qen vdd vss
.model ctlreg_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model ctlreg_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.model ctlreg_flop      d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p ic=0)
.model ctlreg_invert    d_inverter(rise_delay=10p fall_delay=10p)

* inputs
ain  [pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 post0 post1 post2 post3 en clkb rstb]
+     [dpu0 dpu1 dpu2 dpu3 dpd0 dpd1 dpd2 dpd3 dpost0 dpost1 dpost2 dpost3 den clock run] ctlreg_in
areset run reset ctlreg_invert

* register, reset to codes 0111 with en low
apu0   dpu0   clock reset NULL rpu0   NULL ctlreg_flop
apu1   dpu1   clock reset NULL rpu1   NULL ctlreg_flop
apu2   dpu2   clock reset NULL rpu2   NULL ctlreg_flop
apu3   dpu3   clock NULL reset rpu3   NULL ctlreg_flop
apd0   dpd0   clock reset NULL rpd0   NULL ctlreg_flop
apd1   dpd1   clock reset NULL rpd1   NULL ctlreg_flop
apd2   dpd2   clock reset NULL rpd2   NULL ctlreg_flop
apd3   dpd3   clock NULL reset rpd3   NULL ctlreg_flop
apost0 dpost0 clock NULL NULL rpost0 NULL ctlreg_flop
apost1 dpost1 clock NULL NULL rpost1 NULL ctlreg_flop
apost2 dpost2 clock NULL NULL rpost2 NULL ctlreg_flop
apost3 dpost3 clock NULL NULL rpost3 NULL ctlreg_flop
aen    den    clock NULL reset ren    NULL ctlreg_flop

* outputs
aout [rpu0 rpu1 rpu2 rpu3 rpd0 rpd1 rpd2 rpd3 rpost0 rpost1 rpost2 rpost3 ren]
+     [qpu0 qpu1 qpu2 qpu3 qpd0 qpd1 qpd2 qpd3 qpost0 qpost1 qpost2 qpost3 qen] ctlreg_out
.ends ctlreg

* ==============================================================================
* comparator.sp            Stand-in clocked comparator
* ==============================================================================

.subckt comparator vin vref cmp_clk rep_en cmp_out vdd vss
.model comparator_in   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model comparator_out  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model comparator_and  d_and(rise_delay=1p fall_delay=1p)
.model comparator_not  d_inverter(rise_delay=1p fall_delay=1p)
.model comparator_flop d_dff(clk_delay=200p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* sign of the input
bsign  sign vss v = v(vdd,vss)*(0.5 + 0.5*tanh(1000*v(vin,vref)))
cin    vin  vss 10f

* strobe gated by rep_en, decision held low while rep_en is low
ain    [sign cmp_clk rep_en] [above clock enable] comparator_in
agate  [clock enable] strobe comparator_and
aoff   enable disabled comparator_not
aflop  above strobe NULL disabled decision NULL comparator_flop
aout   [decision] [cmp_out] comparator_out
.ends comparator

* ==============================================================================
* comparator.sp            Stand-in clocked comparator
* ==============================================================================

.subckt comparator vin vref cmp_clk cmp_out vdd vss
.model comparator_in   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model comparator_out  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model comparator_flop d_dff(clk_delay=200p rise_delay=1p fall_delay=1p ic=0)

* sign of the input
bsign  sign vss v = v(vdd,vss)*(0.5 + 0.5*tanh(1000*v(vin,vref)))
cin    vin  vss 10f

* decision on the rising clock
ain    [sign cmp_clk] [above clock] comparator_in
aflop  above clock NULL NULL decision NULL comparator_flop
aout   [decision] [cmp_out] comparator_out
.ends comparator

* ==============================================================================
* stdcell.sp               Stand-ins of the kit cells the lane bench uses
* ==============================================================================

* Node names are not case sensitive, so no internal net may repeat a pin name.

.subckt sg13g2_buf_1 X A VDD VSS
.model buf1_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model buf1_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p)
.model buf1_buffer      d_buffer(rise_delay=40p fall_delay=40p)
ain  [A] [input] buf1_in
abuf input output buf1_buffer
aout [output] [X] buf1_out
.ends sg13g2_buf_1

.subckt sg13g2_buf_4 X A VDD VSS
.model buf4_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model buf4_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
.model buf4_buffer      d_buffer(rise_delay=40p fall_delay=40p)
ain  [A] [input] buf4_in
abuf input output buf4_buffer
aout [output] [X] buf4_out
.ends sg13g2_buf_4

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.model dfrbp_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dfrbp_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p)
.model dfrbp_reset d_inverter(rise_delay=10p fall_delay=10p)
.model dfrbp_flop      d_dff(clk_delay=120p reset_delay=120p rise_delay=1p fall_delay=1p ic=0)
ain    [CLK D RESET_B] [clock data run] dfrbp_in
areset run reset dfrbp_reset
aflop  data clock NULL reset state staten dfrbp_flop
aout   [state staten] [Q Q_N] dfrbp_out
.ends sg13g2_dfrbp_1

.subckt sg13g2_tiehi L_HI VDD VSS
rtie L_HI VDD 200
.ends sg13g2_tiehi

.subckt sg13g2_tielo L_LO VDD VSS
rtie L_LO VSS 200
.ends sg13g2_tielo

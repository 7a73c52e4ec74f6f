* ==============================================================================
* clkbuf.sp                Stand-in phase buffers and byte divider
* ==============================================================================

.subckt clkbuf ck0 ck90 ck180 ck270 rstb ph0 ph1 ph2 ph3 clkb vdd vss
.model clkbuf_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model clkbuf_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.model clkbuf_buffer    d_buffer(rise_delay=20p fall_delay=20p)
.model clkbuf_inverter  d_inverter(rise_delay=20p fall_delay=20p)
.model clkbuf_flop      d_dff(clk_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p ic=0)

* inputs
ain    [ck0 ck90 ck180 ck270 rstb] [c0 c1 c2 c3 run] clkbuf_in

* phase buffers
abuf0  c0 b0 clkbuf_buffer
abuf1  c1 b1 clkbuf_buffer
abuf2  c2 b2 clkbuf_buffer
abuf3  c3 b3 clkbuf_buffer

* divider, reset low
areset run reset clkbuf_inverter
adiv   divn c0 NULL reset div divn clkbuf_flop

* outputs
aout   [b0 b1 b2 b3 div] [ph0 ph1 ph2 ph3 clkb] clkbuf_out
.ends clkbuf

* ==============================================================================
* retimer.sp               Stand-in 8:4 retimer
* ==============================================================================

.subckt retimer d0 d1 d2 d3 d4 d5 d6 d7 clkb ph0 ph1 ph2 ph3 n0 n1 n2 n3 vdd vss
.model retimer_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model retimer_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.model retimer_inverter  d_inverter(rise_delay=20p fall_delay=20p)
.model retimer_and       d_and(rise_delay=20p fall_delay=20p)
.model retimer_or        d_or(rise_delay=20p fall_delay=20p)
.model retimer_flop      d_dff(clk_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p ic=0)
.model retimer_latch     d_dlatch(data_delay=40p enable_delay=40p rise_delay=1p fall_delay=1p ic=0)

* inputs
ain   [d0 d1 d2 d3 d4 d5 d6 d7 clkb ph0 ph1 ph2 ph3]
+      [x0 x1 x2 x3 x4 x5 x6 x7 clock c0 c1 c2 c3] retimer_in

* byte on falling clkb, upper nibble on rising clkb
aclockn clock clockn retimer_inverter
abyte0 x0 clockn NULL NULL b0 NULL retimer_flop
abyte1 x1 clockn NULL NULL b1 NULL retimer_flop
abyte2 x2 clockn NULL NULL b2 NULL retimer_flop
abyte3 x3 clockn NULL NULL b3 NULL retimer_flop
abyte4 x4 clockn NULL NULL b4 NULL retimer_flop
abyte5 x5 clockn NULL NULL b5 NULL retimer_flop
abyte6 x6 clockn NULL NULL b6 NULL retimer_flop
abyte7 x7 clockn NULL NULL b7 NULL retimer_flop
aupper0 b4 clock NULL NULL u0 NULL retimer_flop
aupper1 b5 clock NULL NULL u1 NULL retimer_flop
aupper2 b6 clock NULL NULL u2 NULL retimer_flop
aupper3 b7 clock NULL NULL u3 NULL retimer_flop

* select of bits 0 and 1
aselect clock c2 NULL NULL s01 s01n retimer_flop

* nibble muxes
alower0 [b0 s01n] l0 retimer_and
aupsel0 [u0 s01] h0 retimer_and
amux0   [l0 h0] m0 retimer_or
alower1 [b1 s01n] l1 retimer_and
aupsel1 [u1 s01] h1 retimer_and
amux1   [l1 h1] m1 retimer_or
alower2 [b2 clock] l2 retimer_and
aupsel2 [u2 clockn] h2 retimer_and
amux2   [l2 h2] m2 retimer_or
alower3 [b3 clock] l3 retimer_and
aupsel3 [u3 clockn] h3 retimer_and
amux3   [l3 h3] m3 retimer_or

* output latches, open while ph(i+2) is high
alatch0 m0 c2 NULL NULL y0 NULL retimer_latch
alatch1 m1 c3 NULL NULL y1 NULL retimer_latch
alatch2 m2 c0 NULL NULL y2 NULL retimer_latch
alatch3 m3 c1 NULL NULL y3 NULL retimer_latch

* outputs
aout  [y0 y1 y2 y3] [n0 n1 n2 n3] retimer_out
.ends retimer

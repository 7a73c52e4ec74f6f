* ==============================================================================
* serializer.sp            Stand-in quarter-rate 4:1 mux
* ==============================================================================

.subckt serializer n0 n1 n2 n3 ph0 ph1 ph2 ph3 q qb vdd vss
.model serializer_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model serializer_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.model serializer_and       d_and(rise_delay=20p fall_delay=20p)
.model serializer_or        d_or(rise_delay=20p fall_delay=20p)
.model serializer_buffer    d_buffer(rise_delay=20p fall_delay=20p)
.model serializer_inverter  d_inverter(rise_delay=20p fall_delay=20p)

* inputs
ain  [n0 n1 n2 n3 ph0 ph1 ph2 ph3] [x0 x1 x2 x3 c0 c1 c2 c3] serializer_in

* bit i while ph(i) and ph(i-1) are high
aslot0 [x0 c0 c3] s0 serializer_and
aslot1 [x1 c1 c0] s1 serializer_and
aslot2 [x2 c2 c1] s2 serializer_and
aslot3 [x3 c3 c2] s3 serializer_and
asum   [s0 s1 s2 s3] sum serializer_or

* outputs
atrue  sum y  serializer_buffer
acomp  sum yb serializer_inverter
aout   [y yb] [q qb] serializer_out

* complement nibble at the slot branches, net names of the drawn cell
anot0  x0 xb0 serializer_inverter
anot1  x1 xb1 serializer_inverter
anot2  x2 xb2 serializer_inverter
anot3  x3 xb3 serializer_inverter
abranch [xb0 xb1 xb2 xb3] [nb0 nb1 nb2 nb3] serializer_out
.ends serializer

.. ============================================================================
.. datasheet.rst           KAZEL transmitter datasheet
.. ============================================================================

KAZEL 2.0 Gb/s SST transmitter
==============================

1. Description
--------------

KAZEL is a 2.0 Gb/s source-series-terminated NRZ transmitter in IHP SG13G2
1.2 V CMOS for a die-to-die link over about 50 mm of organic package trace.
Two identical transistor slices retime a main and a post byte to nibbles and
serialise them at quarter rate. A 12-segment SST driver sums the two streams
at the pads, with 0 to 4 segments on the inverted post stream. The pull-up and
pull-down halves of every segment carry separate 4-bit trim codes, both
referred to one external 604 ohm resistor through two replicas and a
StrongARM comparator. The pull-down replica is trimmed against a pull-up that
already carries the applied code, so the rising and falling edges are
balanced apart.

Supply is 1.2 V within 5 %, and junction temperature is -40 to 125 C. The
locked corners are typical (tt, 1.20 V, 25 C), slow (ss, 1.14 V, 125 C,
resistors and capacitors wcs) and fast (ff, 1.26 V, -40 C, resistors and
capacitors bcs).

Figures said to come from the whole CI run are those of ``bash .ci/run`` on
a clean clone of commit 97478f4, and stand for the ``channel`` bench, which has
not changed since. The ``lane``, ``model``, ``edges``, ``supply``,
``driver``, ``logic``, ``flow``, ``decap`` and ``serializer`` figures are
those of ``signoff sim`` and ``signoff run`` on the commits named beside
them.

2. Pins of the lane
-------------------

The lane cell ``tx`` has the following pins. Logic levels are full CMOS swing
on the 1.2 V supply. The supply pins of the block groups join one rail on the
die. They are brought out apart so that the energy of each group can be
measured.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``ck0`` ``ck90`` ``ck180`` ``ck270``
     - in
     - 500 MHz phases, 50 % duty, 0.5 ns apart
   * - ``rstb``
     - in
     - active-low reset of the byte-clock divider and ``ctlreg``, released while
       ``ck0`` is low; in reset ``en`` is low and both codes are held at 7
   * - ``dm[7:0]``, ``dp[7:0]``
     - in
     - main and post bytes, launched on the rising edge of ``clkb``, bit 0 first
   * - ``pu[3:0]``, ``pd[3:0]``
     - in
     - applied pull-up and pull-down codes, retimed by ``ctlreg``
   * - ``post[3:0]``
     - in
     - post-cursor segments 8 to 11, thermometer code, retimed by ``ctlreg``
   * - ``en``
     - in
     - driver enable, retimed by ``ctlreg``; low leaves the pads at high impedance
   * - ``apu[3:0]``, ``ahalf``
     - in
     - replica A pull-up code and half-weight leg
   * - ``bpu[3:0]``, ``bpd[3:0]``, ``bhalf``
     - in
     - replica B pull-up code (the applied one), pull-down code and half-weight leg
   * - ``calsel``
     - in
     - comparator input, low for ``calpad`` (pull-up search), high for ``calmid``
   * - ``rep_en``
     - in
     - bias of both replicas, the divider and the comparator; low leaves them
       at leakage
   * - ``cmp_clk``
     - in
     - comparator strobe, word clock divided by 8, only while ``rep_en`` is high
   * - ``clkb``
     - out
     - 250 MHz byte clock, ``ph0`` divided by two
   * - ``cmp_out``
     - out
     - high when the selected node is above VDD/2
   * - ``txp``, ``txn``
     - out
     - differential output pads
   * - ``calpad``
     - in/out
     - calibration pad for Rext (604 ohm, 1 %, to ground)
   * - ``vddo``
     - supply
     - output legs and the ESD diodes of ``txp`` and ``txn``
   * - ``vdd_predriver``
     - supply
     - segment pre-drivers, gate drivers and code gating
   * - ``vdd_serializer``, ``vdd_retimer``, ``vdd_clock``, ``vdd_register``
     - supply
     - both serializers, both retimers, ``clkbuf``, ``ctlreg``
   * - ``vdd_calibration``
     - supply
     - replicas, ``calref``, comparator and the calibration pad
   * - ``vdd_decap``
     - supply
     - decoupling cell
   * - ``vss``
     - supply
     - common ground

3. Blocks
---------

Each block is one SPICE subcircuit in ``circuits/``, sized from the tables in
``sizing/``. The table below gives each block's main figures and the bench
that measured them. All figures come from transistor schematics with
estimated wire loads and no mismatch, unless the row says otherwise. The
``benches/datapath.py`` rows come from ``make extracted`` and ``python3
benches/datapath.py --rate RATE --corner CORNER`` on commit b0c89f9. That
bench runs both slices as the lane wires them, with the phases and ``clkb``
from ``clkbuf`` and the extracted serializer, and measures the main slice.
Its ``clkb`` lags ``ph0`` by 232, 322 and 168 ps at typical, slow and fast,
and every run sent 144 PRBS7 bits with no error. The serializer bench rows
come from ``signoff sim signoff/serializer.toml serializer --corner CORNER``
on commit 3803b49.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Typical
     - Slow
     - Fast
     - Bench
   * - ``clkbuf``
     - worst phase skew (ps)
     - 0.16
     - 0.21
     - 0.12
     - ``benches/clkbuf_reset.sp``, 5 ps step
   * - ``clkbuf``
     - ``ph0`` to first ``clkb`` edge (ps)
     - 213
     - 297
     - 154
     - ``benches/clkbuf_reset.sp``, 5 ps step
   * - ``clkbuf``
     - first ``clkb`` edge, divider started low and high (ps apart)
     - 0.001
     - 0.003
     - 0
     - ``benches/clkbuf_reset.sp``
   * - ``ctlreg``
     - output spread on one edge (ps)
     - 5.9
     - 12.1
     - 4.1
     - ``benches/ctlreg_skew.sp``
   * - ``ctlreg``
     - pad current held in reset, from an enabled start (uA)
     - 0.42
     - not run
     - not run
     - ``benches/ctlreg_reset.py``
   * - ``retimer``
     - smallest setup and hold of ``n`` to its slot at the serializer pins
       (ps), 2.0 Gb/s
     - 741 / 700
     - 630 / 787
     - 817 / 644
     - ``benches/datapath.py``, 144 bits
   * - ``retimer``
     - the same at 2.5 Gb/s (ps)
     - 541 / 600
     - 434 / 688
     - 617 / 544
     - ``benches/datapath.py``, 144 bits
   * - ``retimer``
     - supply current at 2.5 Gb/s (mA)
     - 0.213
     - 0.202
     - 0.227
     - ``benches/datapath.py``, 144 bits
   * - ``serializer``, extracted
     - smallest setup and hold of the complement nibble at its slot
       branches (ps), 2.0 Gb/s
     - 639 / 774
     - 479 / 896
     - 746 / 696
     - ``benches/datapath.py``, 144 bits
   * - ``serializer``, extracted
     - the same at 2.5 Gb/s (ps)
     - 438 / 674
     - 281 / 797
     - 546 / 596
     - ``benches/datapath.py``, 144 bits
   * - ``serializer``, extracted
     - with the retimer in front: narrowest bit on ``q`` (UI), ``q``/``qb``
       skew (ps), 2.0 Gb/s
     - 0.987, 4.7
     - 0.978, 8.6
     - 0.987, 5.6
     - ``benches/datapath.py``, 144 bits
   * - ``serializer``, extracted
     - the same at 2.5 Gb/s
     - 0.982, 5.2
     - 0.956, 9.8
     - 0.983, 5.7
     - ``benches/datapath.py``, 144 bits
   * - ``serializer``, extracted
     - with 5 ps of quadrature and 2 % of duty error, worst of four sign
       combinations: narrowest bit on ``q`` and ``qb`` (UI), ``q``/``qb``
       skew (ps), mean rising less falling crossing (ps)
     - 0.976, 5.4, 1.01
     - 0.964, 9.3, 1.23
     - 0.974, 6.2, 0.63
     - ``serializer`` bench of ``signoff/serializer.toml``, 254 bits a run
       (section 10)
   * - ``serializer``, extracted
     - the same at 2.5 Gb/s
     - 0.967, 6.0, 1.00
     - 0.939, 10.4, 1.48
     - 0.968, 6.4, 0.61
     - ``serializer`` bench of ``signoff/serializer.toml``, 254 bits a run
   * - ``segment``
     - half resistance at code 7, pull-up / pull-down (ohm)
     - 606.2 / 603.1
     - 684.5 / 683.3
     - 537.3 / 541.1
     - ``benches/segment_codes.py``
   * - ``segment``
     - calibrated code, pull-up / pull-down
     - 7 / 7
     - 10 / 10
     - 4 / 4
     - ``benches/segment_codes.py``
   * - ``segment``
     - rppd share of a leg, lowest
     - 0.913
     - 0.895
     - 0.924
     - ``benches/segment_codes.py``
   * - driver
     - output impedance a side at the codes found (ohm)
     - 50.67 to 50.91
     - 51.48 to 51.53
     - 51.24 to 51.62
     - ``driver`` bench (section 8)
   * - driver
     - pad rise / fall, 20 to 80 % (ps)
     - 39.6 / 48.8
     - 43.5 / 52.7
     - not run
     - ``benches/driver_check.py``
   * - driver
     - de-emphasis with four post segments (dB)
     - 9.53
     - 9.53
     - 9.54
     - ``driver`` bench (section 8)
   * - ``pad``
     - capacitance at 1 GHz and VDD/2 (fF)
     - 204.8
     - 222.9
     - 186.8
     - ``benches/pad_cap.sp``
   * - ``comparator``
     - offset sigma, mismatch (mV)
     - 1.61 (10 samples, narrow select gates)
     - 1.74 (10 samples)
     - not run
     - ``benches/comparator_offset.py``
   * - ``comparator``
     - decision time at 1 mV (ns)
     - not run
     - 1.87
     - not run
     - ``benches/comparator_offset.py``
   * - ``comparator``
     - offset sigma, decision time at 1 mV, with ``rep_en`` gating (mV, ns)
     - not run
     - 1.64 (20 samples), 1.62
     - not run
     - ``benches/comparator_offset.py``, gated cells
   * - ``calref``
     - divider mismatch sigma (%)
     - 0.061
     - 0.061
     - not run
     - ``benches/comparator_offset.py``, 40 instances
   * - ``calref``
     - divider with its ``rep_en`` switches: ratio, mismatch sigma (%),
       current (uA)
     - 0.49998, 0.069, 119
     - 0.50001, 0.069, 101
     - 0.50017, 0.069, 140
     - ``benches/comparator_offset.py``, 40 instances, gated cells
   * - ``replica``, ``calref``, ``comparator``
     - current with ``rep_en`` low, DC (nA)
     - 7.5, 1.4, 1.2
     - 56, 15.3, 6.6
     - 7.3, 1.8, 1.8
     - operating point of each cell, gated cells
   * - ``decap``
     - capacitance at 1 MHz (pF), series resistance at 400 MHz (ohm)
     - 792.2, 0.220
     - 759.1, 0.237
     - 820.1, 0.204
     - ``decap`` bench (``benches/decap.sp``)
   * - ``decap``
     - gate leakage (uA), peak impedance behind the package (ohm)
     - 5.2, 0.879
     - 2.0, 0.879
     - 12.0, 0.886
     - ``decap`` bench (``benches/decap.sp``)

The pad's capacitance follows the kit's capacitor corner, because its pad
metal is a ``cparasitic`` load. The specification holds it at the typical
corner only.

The retimer captures each byte on the falling edge of ``clkb`` and its upper
nibble on the next rising edge. Each nibble bit passes a 2:1 mux into a latch
that is transparent while ph(i+2) is high, so the bit is handed over as the
latch opens, 2 UI before its serializer slot, and held through the slot. Each
mux has a select of its own, ``clkb`` passed along four flops clocked on
successive rising phase edges, and it switches one UI before its latch opens.
The retimer's timing therefore follows the phases and holds at 2.0 and
2.5 Gb/s alike. At 2.5 Gb/s and the slow corner the narrowest margin is the
mux input of bit 0, which settles 5 ps before its latch opens. A later input
would only delay ``n0`` by the shortfall, because the latch stays transparent
for 2 UI. The byte must be stable at ``d[7:0]`` at the falling edge of
``clkb``, as before.

The serializer alone holds its narrowest bit at 2.5 Gb/s with the phase
errors, 0.939 UI at slow. Its ``q``/``qb`` skew there is 10.4 ps, over the
10 ps sizing rule, in the runs with 2 % more duty. No locked row holds the
skew, and it stands in ``signoff/pending`` until the serializer is redrawn.

4. Impedance trim
-----------------

Each half of a segment is a base leg of 18 units and trim legs of 1, 2, 4 and
8 units, each leg a MOSFET in series with one rppd bar sized to its weight.
The half-weight leg (``hpu``, ``hpd``) is half a unit and serves the replicas
during a search. One LSB is about 4 % of the segment's conductance at code 7.
Each half gates the data by its trim code ahead of the gate drivers. The
base leg and the legs of weight 4 and 8 take the inverted data through a
gating gate and an inverter each, and the legs of weight 1 and 2 and the half
leg take one small gate from the true data. A disabled leg and the half leg
therefore keep their drivers still and put one small gate on the data, and the
gate drivers are sized for gate edges near 100 ps rather than 60 ps. The leg
that turns on overlaps the leg that lets go by about 20 ps on a rising pad at
typical, so a switching segment keeps its conductance and the pad stays
linear in the number of segments on each stream.

The twelve segments abut in a column at a 26.7 um pitch. Each output leaves
its segment on a 10 um TopMetal2 strap that runs the column's height and ends
about 30 um from the driver's pins, and each segment takes ``vddo`` and
``vss`` from two 4 um TopMetal1 straps across it. The supply grid must drop
onto both straps of every segment, at their middle or nearer the trunks. The
resistance outside the cells is placed in the driver deck
(``circuits/driver_wires.sp``) at the kit's high-end sheet resistance, with
each segment on its own tap of the straps and behind its own stack and
supply feeds. It adds about 0.4 ohm to the impedance at 25 C, which the
calibration does not see because the replica stands alone.

The following table gives the half resistance against code from
``benches/segment_codes.py``, with the pad held at 3/4 VDD for the pull-up
and 1/4 VDD for the pull-down. The legs and bars are those of the first
segment, so these figures stand for the lighter segment too.

.. list-table::
   :header-rows: 1

   * - Code
     - Typical pull-up
     - Typical pull-down
     - Slow pull-up
     - Slow pull-down
     - Fast pull-up
     - Fast pull-down
   * - 0
     - 841.9
     - 837.6
     - 947.8
     - 946.1
     - 748.4
     - 753.7
   * - 4
     - 688.8
     - 685.3
     - 776.8
     - 775.3
     - 611.4
     - 615.7
   * - 7
     - 606.2
     - 603.1
     - 684.5
     - 683.3
     - 537.3
     - 541.1
   * - 10
     - 541.4
     - 538.6
     - 611.6
     - 610.5
     - 479.7
     - 483.0
   * - 12
     - 505.3
     - 502.7
     - 570.9
     - 569.8
     - 447.6
     - 450.8
   * - 15
     - 459.4
     - 457.0
     - 519.5
     - 518.5
     - 406.6
     - 409.5

The calibrated code, nearest to 604 ohm, is 7 at typical, 10 at slow and 4 at
fast, and 7 and 8 at the typical process at -40 C and 125 C. The slow corner
sits at about code 10.4, so a calibration error of 4 % moves it to about 11.5,
still inside the window of codes 2 to 12. The LSB is 3.5 % of the segment at
slow and 4.4 % at fast, so the fast corner's quantisation is budgeted at
4.4 %, which still closes the pull-down budget (9.6 % with the 0.7 % offset of
the 50.3 ohm centre).

5. Lane
-------

The lane cell ``tx`` contains the clock buffers, two retimers, two
serializers, ``ctlreg``, the driver, both replicas, ``calref``, the
comparator, three pads and the decoupling cell ``decap``. The ``lane`` bench
(``benches/transmitter.py lane``) first finds the codes and trains the tap as
the ``driver`` and ``model`` benches do, then builds the corner's whole
transistor deck. Its four phases come through kit ``sg13g2_buf_4`` cells
with 50 ps edges, ``rstb`` holds the divider and ``ctlreg`` until 2.5 ns, and
the bytes and codes are launched from kit ``sg13g2_dfrbp_1`` flip-flops on
``clkb``. Both codes take one live step of one LSB at byte 10, a word
boundary, in the direction that flips the most bits within codes 1 to 14. The
replicas sit at the applied codes with ``rep_en`` and ``cmp_clk`` low, as the
logic holds them between searches, and at k = 0 the post byte is held at zero
as the logic holds it. Every supply group of ``tx`` reaches the on-die rail
through a zero-volt source of its own. The
IP's ``vdd`` and ``vss`` each reach the bench's source through 0.1 nH and
50 mohm, which stand for the bumps, the package planes and their own
decoupling, while the channel, the far end and the bench's own cells stay on
the bench ground and a supply of their own, so the energy figure counts the
IP alone. The far end is 200 fF a pad and 2 x 50 ohm to a centre tap held by
10 pF, and Rext is 604 ohm on the calibration pad.

The transient runs on the merged view of the driver (``driver_merged``),
two weighted copies of the segment: 12 - n on the main data and n on
``post0``, with n = max(k, 1) set by the lane deck, so at k = 0 both copies
carry the main data. Identical segments on the same nets carry the same
currents in a run with no mismatch, and the tap is static in a lane run, so
a post segment that is off is one more main segment. Both copies sit behind
the column's resistance of section 4 taken as one tap
(``driver_column_lumped``). The first merged view,
eight main segments as one beside the four post segments, gave the
twelve-segment driver's eye, energy and edge figures within 0.01 %, and the
two copies give that view's figures within 0.002 % at typical. The
step is capped at 20 ps with ``reltol=2e-3``, ``vntol=1e-5`` and
``abstol=1e-10``, which holds the eye within 0.7 % of a 10 ps run at both
rates. The four recorded attempts are in ``signoff/attempts``.

The following table gives the figures of the ``lane`` bench on the extracted
serializer and segment and the other blocks' schematics, from the whole CI
run of commit 6e6ecdb, on the segment with its legs at 0.9 of their first
widths and its outputs on TopMetal2 straps. The model's crossing
offset is measured by the lane's own rule on the model waveform of the same bits. The energy is composed as in
section 5.2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - codes found, step at byte 10
     - 7 / 7 to 8 / 8
     - 11 / 11 to 12 / 12
     - 4 / 4 to 3 / 3
   * - trained tap (post segments)
     - 0
     - 0
     - 0
   * - PRBS7 errors / bits compared
     - 0 / 128
     - 0 / 129
     - 0 / 129
   * - far-end eye height (mV)
     - 563.2
     - 535.4
     - 580.2
   * - far-end eye width (UI)
     - 0.953
     - 0.935
     - 0.974
   * - model eye height over the lane's, same bits: found codes alone, with
       the code step, with the code step and the rail
     - 1.029, 1.029, 1.012
     - 1.032, 1.033, 1.007
     - 1.048, 1.025, 1.013
   * - AMI eye height over the lane's, same bits
     - 1.031
     - 1.032
     - 1.049
   * - energy per bit (pJ)
     - 6.85
     - 6.39
     - 7.20
   * - pad common mode, peak to peak (mV)
     - 65.2
     - 70.2
     - 37.7
   * - narrowest one-bit run at the pads (UI)
     - 0.982
     - 0.963
     - 0.988
   * - mean rising less falling far-end crossing (ps)
     - 1.93
     - 1.64
     - 1.15
   * - the same on the model waveform (ps)
     - 0.09
     - 0.76
     - 0.14
   * - on-die rail, ``vdd`` less ``vss``, peak to peak (mV)
     - 15.5
     - 14.0
     - 16.8
   * - current in the package's ``vdd``, peak to peak (mA)
     - 25.4
     - 23.2
     - 27.0
   * - eye at 1e-12 with the lane's rail, height (mV) / width (UI)
     - 471.7 / 0.745
     - 440.3 / 0.716
     - 502.5 / 0.766
   * - smallest nibble setup / hold to its mux slot, true and complement
       (ps)
     - 636.3 / 700.0
     - 476.2 / 787.4
     - 743.6 / 643.3
   * - lane transient, ngspice CPU (s)
     - 455
     - 477
     - 505

The CPU times include the load of the whole check around the lane. The run is noiseless and
short, so it shows that the lane carries data but proves no error rate. Every
built row of the specification holds at every corner. The model follows the
lane's crossing offset within 1.8 ps at every corner. On the schematic
segment (commit 359f5a5) the eye was 571.0, 529.8 and 585.4 mV and the
energy 5.99, 5.41 and 6.36 pJ a bit. The extraction's diffusion and wire
capacitance and the gate drivers resized to it raise the pre-driver energy
by about 0.65 pJ a bit at typical, the balanced pre-driver added 0.06 pJ
more, and the legs at 0.9 of their first widths took 0.13 pJ off again. The pads' common mode is taken over the compared bits, the code step
included, and the narrowest pad bit over the one-bit runs of the same bits
(rows ``pad_common_mode`` and ``narrowest_pad_bit``).

The eye plots in ``doc/figures`` were drawn by ``benches/eye_figure.py`` from
the slow and typical runs of the whole CI run of commit 930bffc, on the
segment before the balanced pre-driver, with the model's eye of the same run
drawn over them.

.. image:: figures/eye_slow.png

5.1 Supply and decoupling
~~~~~~~~~~~~~~~~~~~~~~~~~

The first segment's pre-drivers drew about 4 pC at every data edge, in spikes
of 46 to 78 mA for about 100 ps, between 8 and 13 mA of steady current, and
the decoupling was sized against them. With the lighter segment the package's
``vdd`` current swings 20.0 mA peak to peak at typical in the lane, against
26.8 mA before, so the cell now has margin and could be made smaller. The ``decap`` cell
holds the rail against them. It is a PMOS gate capacitor of 64,000 um2 (10
um by 1 um, two fingers, m = 6400) in inversion between ``vdd`` and an inner
plate, and 150 rppd bars in parallel (0.22 ohm) from the plate to ``vss``.
Its gate area and resistor body take about 0.067 mm2 before spacing. With the
0.2 nH loop of the package the cell resonates near 400 MHz at a
characteristic impedance of 0.50 ohm, and the damping takes the resonance's
Q from about 5 to 1.6, so the rail sees at most 0.88 ohm (section 3). A
damping of 0.5 ohm would flatten the peak to about 0.5 ohm, but the edge
spikes flow through the damping resistance, and replays of the lane's supply
current into the package and cell gave 30 / 22 / 36.5 mV of rail with it.
By estimate, the pattern that excites the resonance most changes every five
bits, and its 4 pC edges then carry about 3 mA at 400 MHz, about 6 mV peak to
peak across 0.88 ohm.

The table below gives the lane's margins before and after the package, the
decoupling and the two-polarity serializer. The figures before are those of
the whole CI run of commit 97478f4, on the ideal supply with the single-mux
serializer. The figures after are ``lane`` runs of commit 8e61643, with the
first segment at k = 1, before the energy work of section 5.2. The
eye at 1e-12 is the model's statistical eye of section 7.4, which before held
no supply term and now takes it from the lane's own rail.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical, before / after
     - Slow, before / after
     - Fast, before / after
   * - far-end eye height at 0 V (mV)
     - 588.8 / 586.5
     - 544.4 / 544.2
     - 602.3 / 600.6
   * - far-end eye width at 0 V (UI)
     - 0.944 / 0.960
     - 0.949 / 0.972
     - 0.984 / 0.976
   * - model eye height at 1e-12 (mV)
     - 487.2 / 484.7
     - 453.6 / 448.5
     - 516.2 / 513.6
   * - model eye width at 1e-12 (UI)
     - 0.776 / 0.754
     - 0.785 / 0.731
     - 0.813 / 0.774
   * - on-die rail, peak to peak (mV)
     - ideal supply / 21.1
     - ideal supply / 17.9
     - ideal supply / 23.9
   * - mean rising less falling far-end crossing (ps)
     - -20.3 / 1.87
     - -17.2 / 1.70
     - -3.4 / 1.21

The two-polarity serializer removed the crossing offset, which widened the
eye at 0 V by 0.016 and 0.023 UI at typical and slow. In lane runs of an
earlier sizing of the serializer's schematic with and without the package,
the package cost 0.012 / 0.007 / 0.010 UI of width and 3.4 mV of height at
most. The eye at 1e-12 is narrower after,
because its budget now carries the supply term below, which outweighs the
offset that the serializer removed.

The ``supply`` bench (``benches/transmitter.py supply``) gives the integrator
the shift of the pad crossings for a 10 mV step on the IP's ``vdd``, from two
runs of the characterisation deck at the found codes and k = 0, the bench's
clock sources and the load staying at their own supply. The following table
gives it from ``signoff sim signoff/kazel.toml supply --corner CORNER`` on
commit 359f5a5, beside the rail's peak-to-peak current from the lane of the
table above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - pad crossing shift, rising / falling (ps/mV)
     - -1.44 / -1.46
     - -2.22 / -2.26
     - -0.91 / -0.93
   * - current in the package's ``vdd``, peak to peak (mA)
     - 20.0
     - 18.8
     - 21.3
   * - ``supply`` bench CPU, two runs of one period (s)
     - 67
     - 57
     - 55

A higher supply makes the edges earlier. The shift is that of the whole path
from the phase inputs to the pads. The ``lane`` bench measures the same shift
with a step run of its own beside its edge runs and puts the statistical
eye's supply term at the larger of the two kinds times half its own rail's
peak to peak, +/-9.2 / 11.9 / 6.2 ps. That is an upper bound, because the
rail's ripple is faster than the path. In the runs with and without the
package at slow, the package took 3.7 ps of eye width, against the 36 ps peak
to peak that the static shift gives for a rail of 17.9 mV.

5.2 Energy
~~~~~~~~~~

Every group of blocks in ``tx`` has a supply pin of its own, and the lane
deck meters each one, so the ``lane`` bench prints the energy of each group
beside the total from the package. The bench stops if the groups sum to more
than 1 % off the total. The lane runs with ``rep_en`` low, as the logic holds
it between searches. The search window is a transistor run of its own in the
same bench (``kazel/search.py``). It holds the replicas, ``calref``, the
comparator and the calibration pad at the found codes, raises ``rep_en``,
strobes the comparator 14 times (two strobes in the 16-word lead and the
twelve of the shortest search in operation, two decisions and the
half-weight decision) and drops ``rep_en`` 113 words after it rose, as the
logic does. Its energy above the cells' leakage is spread over the 16,384
bits sent between two searches at the default CAL_INTERVAL of 1,024 words.
The bench prints both parts and gives their sum as the figure of rows
``energy`` and ``energy_budget``, as a composed figure.

The following table gives the split from the ``lane`` runs of section 5 (the
whole CI run of commit 6e6ecdb), at the trained tap (k = 0) at every corner.

.. list-table::
   :header-rows: 1

   * - Group (pJ a bit)
     - Typical
     - Slow
     - Fast
   * - output legs and output pads (``vddo``)
     - 3.390
     - 3.102
     - 3.653
   * - pre-drivers and gate drivers (``vdd_predriver``)
     - 2.367
     - 2.306
     - 2.352
   * - serializers (``vdd_serializer``)
     - 0.357
     - 0.321
     - 0.399
   * - retimers (``vdd_retimer``)
     - 0.172
     - 0.154
     - 0.192
   * - clock buffers and divider (``vdd_clock``)
     - 0.397
     - 0.365
     - 0.434
   * - ``ctlreg`` (``vdd_register``)
     - 0.035
     - 0.033
     - 0.044
   * - replicas, divider and comparator with ``rep_en`` low
       (``vdd_calibration``)
     - 0.000
     - 0.000
     - 0.000
   * - decoupling (``vdd_decap``)
     - -0.010
     - -0.015
     - -0.027
   * - lane, replicas off
     - 6.706
     - 6.266
     - 7.047
   * - search window above leakage (nJ), 113 words
     - 2.287
     - 2.081
     - 2.521
   * - search window a bit at 1,024 words
     - 0.140
     - 0.127
     - 0.154
   * - composed energy a bit (rows ``energy`` and ``energy_budget``)
     - 6.846
     - 6.393
     - 7.200
   * - search window, ngspice CPU (s)
     - 55
     - 55
     - 53

The stretch row ``energy_budget`` (6.5 pJ a bit at typical) is missed by
0.35 pJ, most of it in the extraction's wire on the pre-drivers' lines. The decoupling's small negative share is the charge it gives back
over a window that does not end exactly where it began. The serializers,
retimers, clocks and ``ctlreg`` take 0.96 pJ a bit at k = 0, where the post
slice's bytes are held and only its clocks switch. The three cells draw 7.5,
1.4 and 1.2 nA with ``rep_en`` low at typical (section 3). In the window the
replicas draw about 2 mA and the divider 120 uA, and ``vref`` and ``vin``
have settled by the second strobe of the lead, 96 ns after ``rep_en`` rose,
at every corner and at slow and -40 C.

Before this work the lane drew 9.50 pJ a bit at typical at k = 1. A lane run
at typical on the circuits of commit deee3fe, with only the supply groups
brought out and metered in the same way, split it as 3.93 pJ in the output legs, 3.24 in the pre-drivers and gate
drivers, 1.28 in the replicas, divider and comparator biased all the time,
0.49 in the serializers, 0.16 in the retimers, 0.39 in the clocks and 0.04 in
``ctlreg``. The replicas around searches took 1.14 pJ off it, the lighter
segment 1.52 pJ, and training at k = 0 0.67 pJ in the legs and 0.18 pJ in the
post slice (table below).

The tap rule trades nothing of the eye at 1e-12. The following table gives the
model's statistical eye of every tap (section 7.4, no supply term) from the
``model`` bench, and the lane's figures at k = 0 and at k = 1, the tap that
the old rule of the tallest eye at 0 V took at every corner. The lane at k = 1
is ``benches/lane_taps.py`` on the folders of the ``lane`` runs above.

.. list-table::
   :header-rows: 1

   * - Figure, k = 0 / k = 1
     - Typical
     - Slow
     - Fast
   * - model eye at 1e-12, height (mV)
     - 490.2 / 487.7
     - 454.6 / 454.4
     - 517.0 / 515.9
   * - model eye at 1e-12, width (UI)
     - 0.796 / 0.805
     - 0.784 / 0.794
     - 0.802 / 0.812
   * - lane eye at 0 V, height (mV)
     - 571.0 / 583.6
     - 529.8 / 542.1
     - 585.4 / 598.8
   * - lane eye at 0 V, width (UI)
     - 0.957 / 0.971
     - 0.939 / 0.972
     - 0.967 / 0.974
   * - lane output legs (pJ a bit)
     - 3.246 / 3.915
     - 2.875 / 3.432
     - 3.519 / 4.208
   * - lane serializers and retimers (pJ a bit)
     - 0.458 / 0.643
     - 0.414 / 0.583
     - 0.511 / 0.714
   * - composed energy (pJ a bit)
     - 5.99 / 6.84
     - 5.41 / 6.14
     - 6.36 / 7.25

At k = 1 the typical lane would draw 6.84 pJ a bit, over the 6.5 pJ of row
``energy_budget``.

5.3 Lane at 2.5 Gb/s
~~~~~~~~~~~~~~~~~~~~

The ``lane_2g5`` bench (``benches/transmitter.py lane_2g5``) runs the same
deck with 625 MHz phases, so the byte clock is 312.5 MHz and the word clock
156.25 MHz. Its calibration is the same, the model is characterised and
trained on edge runs at 2.5 Gb/s, the code step stays at byte 10 and the
search window runs at the 156.25 MHz word clock, with the calibration
interval still 1,024 words. The bench and its deck take the same start-up
times in unit intervals, and the same 10 ns of settling before the first
compared bit. The IBIS-AMI kit holds the 2.0 Gb/s edges, and the bench
compares the AMI model built on its own 2.5 Gb/s edges with the lane.

The following table gives the figures of the ``lane_2g5`` bench on the
segment before the balanced pre-driver, from the whole CI run of commit
930bffc. The rows at k = 1 come from ``python3
benches/lane_taps.py`` on that run's folders, with the search window of the
same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - trained tap, PRBS7 errors / bits compared
     - 0, 0 / 129
     - 0, 0 / 128
     - 0, 0 / 128
   * - far-end eye height (mV) / width (UI) at k = 0
     - 517.1 / 0.933
     - 428.4 / 0.718
     - 529.3 / 0.954
   * - far-end eye height (mV) / width (UI) at k = 1
     - 532.7 / 0.953
     - 448.4 / 0.764
     - 543.9 / 0.971
   * - eye at 1e-12 with the lane's rail, height (mV) / width (UI), k = 0
     - 399.7 / 0.661
     - 362.5 / 0.625
     - 431.0 / 0.693
   * - model eyes at 1e-12, k = 0 and k = 1, height (mV) / width (UI)
     - 421.6 / 0.730, 436.4 / 0.758
     - 389.2 / 0.713, 403.1 / 0.745
     - 445.5 / 0.738, 458.8 / 0.766
   * - model eye height over the lane's, same bits
     - 1.033
     - 1.164
     - 1.056
   * - smallest nibble setup / hold at the slot branches and pins (ps)
     - 435.4 / 599.5
     - 277.4 / 687.0
     - 544.7 / 544.1
   * - mean rising less falling far-end crossing, lane / model (ps)
     - 0.02 / 0.22
     - -1.42 / -0.76
     - 0.01 / 0.19
   * - on-die rail, peak to peak (mV)
     - 16.4
     - 13.5
     - 17.6
   * - energy per bit, composed, k = 0 (pJ)
     - 6.35
     - 5.66
     - 6.67
   * - energy per bit, composed, k = 1 (pJ)
     - 7.06
     - 6.28
     - 7.42
   * - output legs, pre-drivers, serializers, retimers, clocks, ``ctlreg``
       (pJ a bit, replicas off, k = 0)
     - 2.90, 2.36, 0.35, 0.17, 0.40, 0.04
     - 2.58, 2.08, 0.32, 0.15, 0.37, 0.03
     - 3.11, 2.36, 0.39, 0.19, 0.43, 0.04
   * - search window (nJ), its share a bit at 1,024 words (pJ)
     - 1.83, 0.112
     - 1.63, 0.099
     - 2.02, 0.123
   * - lane transient, ngspice CPU (s)
     - 503
     - 528
     - 588

The next table gives the same bench on the segment with lighter legs and
TopMetal2 output straps, from the whole CI run of commit 6e6ecdb. The
trained tap is 0 at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - PRBS7 errors / bits compared
     - 0 / 129
     - 0 / 128
     - 0 / 128
   * - far-end eye height (mV) / width (UI)
     - 511.9 / 0.930
     - 478.6 / 0.845
     - 528.5 / 0.961
   * - eye at 1e-12 with the lane's rail, height (mV) / width (UI)
     - 398.2 / 0.661
     - 364.3 / 0.617
     - 430.7 / 0.694
   * - narrowest one-bit run at the pads (UI)
     - 0.963
     - 0.887
     - 0.973
   * - pads' common mode, peak to peak (mV)
     - 68.6
     - 85.2
     - 38.3
   * - model eye height over the lane's: found codes alone, with the code
       step, with the code step and the rail
     - 1.034, 1.034, 1.002
     - 1.051, 1.055, 1.009
     - 1.051, 1.028, 1.009
   * - AMI eye height over the lane's
     - 1.034
     - 1.052
     - 1.052
   * - mean rising less falling far-end crossing, lane / model (ps)
     - 0.33 / 0.39
     - -1.04 / 1.76
     - 0.14 / 0.21
   * - on-die rail, peak to peak (mV)
     - 17.5
     - 15.6
     - 18.0
   * - energy per bit, composed (pJ)
     - 6.30
     - 5.91
     - 6.59
   * - output legs, pre-drivers, serializers, retimers, clocks, ``ctlreg``
       (pJ a bit, replicas off)
     - 2.87, 2.34, 0.35, 0.17, 0.40, 0.04
     - 2.64, 2.27, 0.32, 0.15, 0.37, 0.03
     - 3.08, 2.32, 0.40, 0.19, 0.43, 0.04
   * - smallest nibble setup / hold at the slot branches and pins (ps)
     - 435.3 / 599.6
     - 278.2 / 687.5
     - 543.5 / 543.9

At slow the narrowest pad bit misses its 0.9 UI row, and the row stands in
the pending list with its three recorded attempts.

Every ``rate_2g5`` row holds at every corner. The output legs take less
energy a bit than at 2.0 Gb/s, because their static current flows for a
shorter bit, while the switched charge of the pre-drivers stays. The stretch
row ``rate_2g5_energy_budget`` is printed unmet at 6.30 pJ against 5.5 pJ.
At the slow corner the pads of a single bit reach only about 0.85 V of their
0.95 V level before the next edge, because the segment's edge takes about
216 ps from 20 to 80 % there. The far-end crossings then spread by 0.26 UI,
and the lane's eye is 0.718 UI wide against the model's 0.942. The model
superposes whole pad edges and does not see the shortened pulse, so its
height is 1.164 times the lane's there, within the row's 1.2. At k = 1, the
tap of the tallest model eye at 1e-12 at every corner, the slow lane's eye
opens to 448.4 mV and 0.764 UI for 0.62 pJ a bit more. Training keeps k = 0,
because the model puts its eye at 1e-12 within 5 % of k = 1 in height and in
width at every corner.

6. Logic
--------

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file:
``kazel_logic`` (top), ``clocks``, ``prbs``, ``ser16to8``, ``regs``,
``zcal``, ``sequencer`` and ``synchroniser``. It runs on the word clock,
which is ``clkb`` from the lane divided by two (125 MHz at 2.0 Gb/s and
156.25 MHz at 2.5 Gb/s), and hands the lane a main byte and a post byte on
every rising ``clkb`` edge (250 or 312.5 MHz). Bit 0 of a
byte is sent first, and the post byte is the main stream one bit later
(``p[i] = m[i-1]``, with ``p[0]`` from bit 7 of the previous main byte).
While the tap is 0 the post byte is held at zero, so the post slice idles.
Because the tap register changes one word before ``post``, the post byte is
again exact two bytes before ``ctlreg`` turns a post segment on, and it is
held only from the byte at which ``ctlreg`` turns the last one off.

6.1 Ports
~~~~~~~~~

The top level has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 18 8 50

   * - Port
     - Dir
     - Function
   * - ``clkb``, ``rstb``
     - in
     - byte clock from ``clkbuf``, asynchronous active-low reset
   * - ``word[15:0]``
     - in
     - external data word, used when CTRL selects the word input
   * - ``reg_addr[2:0]``, ``reg_wdata[15:0]``, ``reg_we``, ``reg_rdata[15:0]``
     - in, out
     - register port on the word clock; ``reg_rdata`` is registered on the
       word clock edge after ``reg_addr`` is presented (one word of read
       latency) and is 0 in reset
   * - ``cmp_out``
     - in
     - comparator decision, through a two-flop synchroniser
   * - ``word_clk``
     - out
     - word clock for the word source and the register host
   * - ``dm[7:0]``, ``dp[7:0]``
     - out
     - main and post bytes to the two retimers
   * - ``pu[3:0]``, ``pd[3:0]``, ``post[3:0]``, ``en``
     - out
     - applied codes, tap as a thermometer on segments 8 to 11, driver enable,
       all to ``ctlreg``
   * - ``apu[3:0]``, ``ahalf``, ``bpu[3:0]``, ``bpd[3:0]``, ``bhalf``
     - out
     - replica codes and half-weight legs (``bpu`` is always the applied
       pull-up code)
   * - ``calsel``, ``cmp_clk``
     - out
     - comparator input select (high selects ``calmid``), strobe at the word
       clock divided by 8 while ``rep_en`` is high, low otherwise
   * - ``rep_en``
     - out
     - bias enable of both replicas, the divider and the comparator
   * - ``cal_timeout``
     - out
     - OR of the two time-out flags

6.2 Registers
~~~~~~~~~~~~~

The registers are 16 bits wide and are written on the word clock. Reads
have one word of latency, and the read data is taken from the registers as
they stood before that edge, so a read in the word of a write returns the old
value.

.. list-table::
   :header-rows: 1
   :widths: 6 12 10 40 10 8

   * - Addr
     - Register
     - Bits
     - Field
     - Reset
     - Access
   * - 0
     - CTRL
     - 0
     - driver enable request
     - 1
     - RW
   * - 0
     - CTRL
     - 1
     - data source (0 PRBS, 1 word input)
     - 0
     - RW
   * - 0
     - CTRL
     - 2
     - PRBS length (0 PRBS7, 1 PRBS31)
     - 0
     - RW
   * - 0
     - CTRL
     - 5:3
     - tap setting, 0 to 4 post segments (5 to 7 store 4)
     - 0
     - RW
   * - 0
     - CTRL
     - 6
     - calibration enable
     - 1
     - RW
   * - 0
     - CTRL
     - 7
     - background calibration enable
     - 1
     - RW
   * - 1
     - CODES
     - 3:0, 7:4, 11:8, 15:12
     - applied pull-up, applied pull-down, replica A pull-up, replica B
       pull-down
     - 7 each
     - RO
   * - 2
     - STATUS
     - 2:0
     - state (0 idle, 1 pull-up search, 2 pull-up apply, 3 pull-down search,
       4 pull-down apply, 5 run, 6 fault)
     - 0
     - RO
   * - 2
     - STATUS
     - 3, 4, 5, 6
     - done, ``cal_timeout``, pull-up flag, pull-down flag
     - 0
     - RO
   * - 3
     - TIMEOUT
     - 6:0
     - decisions allowed without a flip
     - 64
     - RW
   * - 4
     - CAL_INTERVAL
     - 15:0
     - words between search starts in operation
     - 1024
     - RW

Addresses 5 to 7 read as zero and ignore writes.

6.3 Calibration sequence
~~~~~~~~~~~~~~~~~~~~~~~~

Calibration starts by itself when reset is released. The sequencer searches
replica A's pull-up with the driver disabled and steps the applied pull-up
code to the result, one LSB a word. It then searches replica B's pull-down,
whose pull-up always carries the applied pull-up code, and steps the applied
pull-down code to that result. ``en`` is asserted only in the run state, which
is reached when both applied codes equal their results. With calibration
disabled, the driver is enabled at codes 7 and 7.

A search starts from the applied code and steps its replica one LSB a
decision. The pull-up steps down while ``calpad`` is above ``vref`` and the
pull-down steps up while ``calmid`` is above it, so the two searches move in
opposite senses. A decision is the majority of four ``cmp_clk`` strobes, and
a 2 to 2 split counts as strong. When the decision flips between codes c and
c + 1, one more decision is taken at code c with the half-weight leg on, and
the search reports whichever code lies nearer the target.

In the run state the searches repeat, alternating between the halves, one
every CAL_INTERVAL words. An applied code moves one LSB toward its result on
a word boundary, and only after two successive searches of that half agree,
so a target on a code boundary cannot make the applied code dither.

The replicas, the divider and the comparator are biased only while
``rep_en`` is high, and ``cmp_clk`` runs only then. ``rep_en`` rises on the
first word after reset and stays high through both searches and their apply
phases until the run state is reached. In the run state with calibration
and background calibration enabled, a search starts on a strobe tick (the
last word of a ``cmp_clk`` period). ``rep_en`` rises on a tick at least
CAL_INTERVAL less 16 words after the previous start, and the search starts
on the second tick after it, exactly 16 words later. ``rep_en`` falls on the
word after the search ends. The first search in the run state is due
CAL_INTERVAL words after the run state is reached. At the default interval
the starts are exactly 1024 words apart. An interval that is not a multiple
of 8 rounds up to the next tick, and one shorter than a search gives one
search after another with ``rep_en`` low for 7 words between them. A search
under way runs to its end with the replicas biased when background
calibration is switched off, and a start not yet begun is dropped. With
either enable off, ``rep_en`` stays low in the run state. The controls are launched on a
rising ``clkb`` edge and ``ctlreg`` captures them on the next one, so every
driver control changes on one edge.

A search that would step past code 0 or 15, reports 0 or 15, or takes the
TIMEOUT limit of decisions without a flip sets that half's time-out flag, so
the usable codes are 1 to 14. Each flag is cleared only by a flip in its own
half's search. Both applied codes are frozen while the pull-up flag is set,
and the pull-down code also while its own flag is set. A time-out at bring-up
leaves the driver disabled and the sequencer in its fault state, which only
reset leaves. An open Rext drives the pull-up search to code 0 and a shorted
one to code 15, and both end in ``cal_timeout`` with the codes frozen at 7.

6.4 Logic bench
~~~~~~~~~~~~~~~

The ``logic`` bench (``benches/logic.py``) runs 22 cocotb cases on Icarus and
a reset test. Every case runs the RTL and the bit-by-bit Python model
(``kazel/logic_model.py``) side by side and compares them on every word, with
a plant of replica and comparator built from the replica DC runs
(``kazel/replica.py``) at the typical, slow and fast corners, and at five
temperatures at the typical corner. The reset test fails on any unknown output
after reset.

The table below gives the cases and their results from ``signoff sim
signoff/kazel.toml logic`` on commit 0e87821, which printed ``failures = 0``,
``tests = 23`` and ``reset_unknowns = 0``.

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - Case
     - Result
   * - PRBS7 and PRBS31 words, both byte streams
     - equal to the model and to the recurrences, PRBS7 equal to the lane
       bench's pattern
   * - bring-up on the typical, slow and fast plants
     - codes 7/7, 10/10 and 4/4 (unrounded targets 7.15/6.89, 10.46/9.99,
       4.30/4.17), ``en`` only at equal codes
   * - comparator offset of plus and minus 7.5 mV (3 sigma)
     - codes 8/7 and 7/8, impedance error 2.79 % and 3.28 %
   * - -40 to 125 C ramp on the typical plant, background calibration at an
       interval of 64 words
     - 7/7 to 8/8 in two steps of one LSB on word boundaries, 27 searches at
       125 C
   * - default interval and replica enable on the typical plant
     - starts 1024 words apart, ``rep_en`` up 16 words before each start and
       down on the word after its end, ``cmp_clk`` quiet while it is low
   * - plant on a code boundary
     - reports alternate 8 and 7, applied code stays at 7
   * - open and shorted Rext, at bring-up and in operation
     - ``cal_timeout``, codes frozen at 7 while good pull-down searches ask
       for 9
   * - plant targets of 14.3, 0.7 and 14.7
     - codes 14, 1 and a time-out
   * - register writes and reads, tap change on a word boundary, post byte
       held at tap 0
     - equal to the model, read data one word after its address, the old
       value in the word of a write
   * - bring-up and the -40 to 125 C ramp at the 2.5 Gb/s word clock
       (6.4 ns)
     - codes 7/7 in 211 words, 7/7 to 8/8 with a worst impedance error of
       2.84 %, 27 searches at 125 C

The -40 to 125 C ramp is compressed into 24,000 words after the interval is
written to 64 words through the register port, and 125 C is held for 3,200
words (50 intervals). The comparator clock and the decision limit keep their
hardware values.

6.5 Routed logic
~~~~~~~~~~~~~~~~

``flow/flow.sh`` takes ``kazel_logic`` through the stock OpenROAD flow on
the IHP SG13G2 platform with the slow and fast Liberty corners, a fixed
placement seed and two cores. ``flow/kazel_logic.sdc`` sets the constraints
below, and a 5 % on-chip variation derate (0.95 early, 1.05 late) applies to
cells and nets at both corners.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Ports
     - Constraint
   * - ``clkb``
     - 312.5 MHz byte clock of the 2.5 Gb/s rate; the 156.25 MHz word clock
       is generated by the divider in ``clocks``. The 2.0 Gb/s clocks are
       slower, so they are held too
   * - ``dm``, ``dp``
     - output delay of 0.4 ns against the falling ``clkb`` edge that the
       retimers capture on, so insertion delay and clock-to-output stay
       under 1.2 ns; -0.1 ns for the retimer hold
   * - ``pu``, ``pd``, ``post``, ``en``, ``rep_en``, replica codes and selects
     - output delay of 0.3 ns (setup) and -0.2 ns (hold) against the next
       rising ``clkb`` edge, where ``ctlreg`` captures them
   * - host word and register ports
     - 3.0 ns against the word clock at each end; the read data is
       registered, so each path keeps 3.4 ns of the 6.4 ns word

The ``flow`` bench (``benches/flow.py``) runs the flow and reads the
figures below from its reports, timing each corner in its own session. The
figures are those of the whole CI run of commit fc0d836, with the read data
registered and the floorplan at 38 % utilisation (design notes, section
1.12). The worst setup path is the byte output ``dm[7]`` at slow, 0.644 ns
of insertion delay and clock-to-output against its 1.2 ns.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow
     - Fast
   * - setup slack (ns)
     - 0.456
     - 0.828
   * - hold slack (ns)
     - 0.115
     - 0.055
   * - detailed-route and antenna violations
     - 0
     -
   * - cells, without fill
     - 1240
     -
   * - cell area / die area (um2)
     - 22,950 / 70,225
     -
   * - flow time on two cores, wall / CPU (s)
     - 163 / 219
     -

7. Lane model
-------------

The lane model (``kazel/model.py``) predicts the far-end eye from transistor
edges, trains the tap and gives a statistical eye at an error rate of 1e-12.
It is built again in every ``model`` and ``lane`` bench at the bench's own
corner and codes.

7.1 Edges
~~~~~~~~~

The characterisation deck (``kazel/characterise.py``) holds one main segment
of weight 12 - k and one post segment of weight k, driven by the two
serializers from kit flip-flops and the ``clkbuf`` phases, with the codes
applied through ``ctlreg``. The weight is a parameter of every device in the
segment, because ngspice ignores an ``m`` on a subcircuit instance. Each pad
drives the characterisation load of 50 ohm to VDD/2 and 200 fF through the
``pad`` cell.

The ``model`` and ``lane`` benches run the deck at the found codes at k = 0
and k = 4, in parallel workers, with a 10 ps step cap. Each run sends three
high and four low bits four times from bit 8 and lasts 19.75 ns. The period
of 7 bits is 3 modulo 4, so a rising and a falling pad edge fall in each of
the four serializer slots. The rising edge of each pad belongs to the
pull-up code and the falling edge to the pull-down code. Each record keeps
its slot and its own fractional delay after the bit boundary, and the model
places every transition of a bit stream with the record of that bit's slot
and kind (bit b leaves in slot b mod 4, as in the lane). The rise and
fall asymmetry and the differences between slots therefore reach the eye.

The record windows, 0.6 UI before and 2.0 UI after the pad crossing, are
placed by the crossings of the run at k = 0 at every tap. Each record is kept
in volts from its level before, not scaled to its step, so a pad whose post
tap takes it back to where it started still gives a record. A record that
moves less than 10 mV, the far-end noise of the statistical eye, is refused.

Taps 1 to 3 are composed linearly in k between the records at k = 0 and
k = 4, because the SST pad is, to first order, linear in the share of
segments that pull up. The ``edges`` bench holds the composition to direct
runs (section 7.5).

7.2 Channel, superposition and training
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The edges are converted to source edges with the driver impedance read from
their settled levels, and the far-end response of each edge comes from an AC
run of the channel netlist between the pads and the far-end model (200 fF
pads, 2 x 50 ohm to a centre tap held by 10 pF). Any bit stream is the sum of
shifted far-end rising and falling edges, each taken from its bit's slot.
Each tap's statistical eye (section 7.4) is taken on three periods of PRBS7,
the first discarded. Every post segment draws current on repeated bits, so
training takes the smallest k whose eye at 1e-12 is within 5 % of the best
height and of the best width over taps 0 to 4. Where the best height and the
best width lie too far apart for any tap to hold both, or where every eye is
closed, it takes the tallest, so the bench still prints the eye figures.

7.3 Eye
~~~~~~~

The lane, the model and the AMI comparison use one eye measurement
(``kazel.measure.eye``). The sampling phase is the midpoint between the two
clusters of interpolated 0 V differential crossings that bound the eye. Eye
width is the unit interval less the peak-to-peak spread of those crossings.
Eye height is the weakest one less the strongest zero at the sampling phase.

7.4 Statistical eye and bathtub
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The statistical eye (``kazel/stateye.py``) is an estimate weighted by 4-bit
patterns, after "Complex functional blocks of multi-rate serial-channel
transceivers for CMOS system-on-chip VLSI" (dissertation abstract, chapter 2,
equations 1 to 8). At each phase, the rate of a sent bit is the Gaussian tail
of its sample against the noise, averaged over the sampling-time
distribution of the jitter budget. Each pattern takes the worst rate of its
occurrences, and the patterns are weighted by how often they occur, counted
at every bit rather than in blocks of four. The model waveform of the
training pattern is weighed, 251 or 252 bits.

The following table gives the budget.

.. list-table::
   :header-rows: 1

   * - Term
     - Value
     - Form
   * - random jitter
     - 5 ps rms
     - Gaussian
   * - phase quadrature error
     - 5 ps
     - bounded, a dual-Dirac at plus and minus 5 ps
   * - supply
     - 0 in the ``model`` bench; in the ``lane`` bench the pad crossing
       shift for a supply step times half the lane's rail, peak to peak
     - bounded, added to the phase term
   * - far-end noise
     - 10 mV rms
     - Gaussian, differential

The bounded term is taken as a dual-Dirac rather than a uniform spread,
because a static phase error holds each slot's edges at one place, and for
one bound the dual-Dirac has the heavier tail. The edges' own duty and slot
errors are already in the waveform, built from the records per slot, so they
enter through the pattern weighting and not through the budget.

The eye width at 1e-12 is the span of phases around the lowest rate where
the rate is at most 1e-12. The eye height at 1e-12 is taken at that best
phase, between the ones' and the zeros' 1e-12 contours. The bench also
prints the rate at the sampling phase of section 7.3 (``ber_log10_estimate``),
with its budget and the bits weighed. A tail far below 1e-15 is no statement
about a link, so the margins at 1e-12 carry the meaning, and no row holds
either figure. Each ``model`` bench writes ``model/bathtub.json`` in its run
folder and each ``lane`` bench ``lane/bathtub.json`` with its supply term,
and ``benches/bathtub_figure.py`` draws the bathtubs. The figure below is the
slow corner of the ``lane`` run of section 5, with the supply term.

.. image:: figures/bathtub_slow.png

7.5 Edge table of every code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``edges`` bench (``benches/transmitter.py edges``, also ``make edges``)
stores the records of every code at every tap. Two stepped runs, at k = 0
and k = 4, take both codes through 0 to 15 on ``ctlreg``, one byte a code,
at a 20 ps step cap, and taps 1 to 3 are composed between them as in
section 7.1. Beside them run the five direct runs at the found codes at taps
0 to 4 at the 10 ps cap, against which the composed taps are checked, and
the full-driver run of the equivalence check. The direct runs at k = 0 and
k = 4 send four periods of the fixed pattern, a rising and a falling edge in
every slot. Taps 1 to 3 serve only the two checks and send one period, a
rising edge in slot 0 and a falling edge in slot 3, and the composition is
checked on those records. The bench fails if a composed record stands more
than 1 % of the swing off its direct run at any point, or the equivalence
exceeds 2 %. Row ``edge_table`` holds the number of codes whose rising and falling
edges of both pads the table holds at every tap. No planted fault reruns
this bench.

The equivalence check holds the deck against the twelve-segment ``driver``
at the found codes and k = 1, the tap whose thermometer a post segment on the
wrong bit moves most.
The full driver runs at the 10 ps cap over one period of the pattern, and its
weighted side is the direct run at k = 1, which sends the same period. The
figure ``equivalence_pct`` is the largest pad difference over a rising and a
falling edge, in percent of the swing, at the full run's own
time points. At a 20 ps cap the weighted deck led the full driver by about
1.2 ps on every edge, 2.1 % of the swing at fast, and at 5 ps in both runs
the difference fell to 0.01 %, so the lead was the two netlists' time steps
and not the weighting.

The table below gives the ``edges`` bench of the whole CI run of commit
c9fd84f, on the extracted segment.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - codes stored at every tap (row ``edge_table``, at least 16)
     - 16
     - 16
     - 16
   * - composed taps 1 to 3 against direct runs, worst (% of swing)
     - 0.59, tap 2
     - 0.65, tap 2
     - 0.35, tap 2
   * - equivalence to the twelve placed extractions at k = 1 (% of swing)
     - 0.28
     - 0.33
     - 0.22
   * - two stepped runs, ngspice CPU (s)
     - 411
     - 385
     - 467
   * - edge table step of the bench, CPU (s)
     - 926
     - 877
     - 967

The stepped runs stay within the 10 CPU minutes a corner that the plan
allows the table beyond the runs at the found codes.

7.6 Results
~~~~~~~~~~~

The table below gives the model at each corner from the ``model`` bench of
the whole CI run of commit c9fd84f, on the extracted serializer and segment,
at the codes the logic found. Its statistical eye holds no supply term, which
the ``lane`` bench adds from its own rail (section 5.1). The training figure
below plots the eyes at 1e-12 by tap, with a star on the tap taken.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - codes, pull-up / pull-down
     - 7 / 7
     - 10 / 10
     - 4 / 4
   * - eye height at k = 0, 1, 2, 3, 4 (mV)
     - 583.3, 594.4, 504.5, 379.6, 253.3
     - 547.8, 558.6, 477.6, 359.1, 239.3
     - 610.8, 622.3, 527.8, 397.2, 265.0
   * - eye height at 1e-12 at k = 0, 1, 2, 3, 4 (mV)
     - 488.9, 487.9, 368.5, 244.4, 118.8
     - 453.4, 454.0, 341.0, 223.1, 104.2
     - 513.8, 515.4, 391.5, 261.6, 130.3
   * - eye width at 1e-12 at k = 0, 1, 2, 3, 4 (UI)
     - 0.793, 0.803, 0.778, 0.747, 0.708
     - 0.784, 0.793, 0.764, 0.729, 0.681
     - 0.799, 0.809, 0.786, 0.758, 0.724
   * - trained tap k
     - 0
     - 0
     - 0
   * - model eye height (mV)
     - 583.3
     - 547.8
     - 610.8
   * - model eye width (UI)
     - 0.9733
     - 0.9692
     - 0.9763
   * - eye height at 1e-12, no supply term (mV)
     - 488.9
     - 453.4
     - 513.8
   * - eye width at 1e-12, no supply term (UI)
     - 0.7931
     - 0.7838
     - 0.799
   * - best phase from the sampling phase (UI)
     - +0.125
     - +0.130
     - +0.115
   * - rate at the sampling phase, log10 (bits weighed)
     - -175.5 (251)
     - -155.3 (252)
     - -191 (252)
   * - impedance error through the -40 to 125 C ramp (%)
     - 3.19
     - 2.33
     - 4.51
   * - characterisation and model, ngspice CPU (s)
     - 175
     - 166
     - 179

At every corner k = 1 has the best width at 1e-12, and k = 0 gives up at most
1.3 % of it and at most 0.6 mV of the height. The ramp runs the Python model of the
logic, which the logic bench holds bit for bit against the RTL, on the
corner's plant at five temperatures, with CAL_INTERVAL written to 64 words,
so that the hot end is held for more than eight intervals.

.. image:: figures/training_taps.png

8. Driver at the calibrated codes
---------------------------------

The ``driver`` bench runs the replica and comparator at the corner, the RTL
bring-up in Icarus on that plant, and then the twelve-segment driver with its
pads at the codes found. Impedance is the slope of each pad's voltage between
two load points around VDD/2 into 50 ohm, pulling high and pulling low.
De-emphasis is the ratio of the settled differential levels with all twelve
segments driving one way and with eight against four, into the
characterisation load. Return loss is the worst single-ended value up to
1 GHz against 50 ohm, and the pad capacitance is that of the ``pad`` cell
alone at 1 GHz and VDD/2. The bench also reads the linearity of the trims
from the replica sweeps (section 8.1).

The table below gives the bench's figures at the corners, both temperature
ends and the crossed corner of row ``impedance_crossed`` (fast process at
1.14 V and 125 C), from the ``driver`` bench of the whole CI run of commit
6e6ecdb, with the segment extracted in all twelve places and both replicas.
The extraction adds capacitance and no resistance, and the driver deck adds
the column's resistance of section 4. Away from a corner's own supply and
temperature the bench measures the impedance and the DNL alone.

.. list-table::
   :header-rows: 1

   * - Run
     - Codes
     - Impedance (ohm)
     - De-emphasis (dB)
     - Return loss (dB)
     - Pad (fF)
     - Trim DNL (steps)
   * - typical, 25 C
     - 7 / 7
     - 51.05 to 51.32
     - 9.51
     - 15.96
     - 204.7
     - 0.013
   * - typical, -40 C
     - 7 / 7
     - 50.35 to 50.59
     -
     -
     -
     - 0.025
   * - typical, 125 C
     - 8 / 8
     - 50.56 to 50.88
     -
     -
     -
     - 0.018
   * - slow, 125 C
     - 11 / 11
     - 50.43
     - 9.48
     - 16.14
     - 222.2
     - 0.032
   * - slow, -40 C
     - 10 / 10
     - 49.65 to 50.08
     -
     -
     -
     - 0.009
   * - fast, -40 C
     - 4 / 4
     - 51.44 to 51.84
     - 9.52
     - 15.65
     - 187.5
     - 0.044
   * - fast, 125 C
     - 5 / 6
     - 49.98 to 50.86
     -
     -
     -
     - 0.011
   * - fast, 1.14 V, 125 C
     - 5 / 6
     - 50.71 to 51.36
     -
     -
     -
     - 0.013

The row ``impedance_mismatch`` runs the whole bench in ten mismatch samples
at the typical corner, replica, comparator and driver alike, with the
comparator left untrimmed. The ten samples of the whole CI run of commit
6e6ecdb gave 49.37 to 51.75 ohm over the 40 impedances. The pad capacitance follows the kit's
capacitor corner. The specification holds it at the typical corner only.

8.1 Trim linearity
~~~~~~~~~~~~~~~~~~

Calibration absorbs an error in the half-weight leg, so no impedance row can
see one. Row ``trim_linearity`` holds the trims themselves. The figure
``trim_dnl_steps`` is the largest magnitude of the differential
nonlinearity of the pull-up and the pull-down trim over their 32 settings
(code x 2 + half leg), in mean steps, and must be at most 0.5 at every
corner. It is read from the replica DC sweeps that calibration already
makes, at a pad voltage of VDD/2 and at the bench's temperature. Currents
are compared rather than conductances, because the legs of a half are
parallel branches into one node, and their currents add exactly at one node
voltage.

The following table gives the row's figures in the CI run, and those of the
planted slip ``half_leg_unit_bar`` (the half-unit bar drawn at the unit
length) from the fault stage of the same run.

.. list-table::
   :header-rows: 1

   * - Run
     - Typical
     - Slow
     - Fast
     - Limit
   * - trim DNL, clean (steps)
     - 0.015
     - 0.037
     - 0.047
     - at most 0.5
   * - trim DNL, ``half_leg_unit_bar`` (steps)
     - 0.853
     - 0.808
     - 0.921
     - fails
   * - impedance with the slip (ohm)
     - 50.67 to 50.91
     - 51.48 to 51.53
     - 51.24 to 51.62
     -

The slip moves only the pull-up trim, at the step from a setting with the
half leg on to the next code, and leaves every impedance as it was. Its DNL
stays a little under 1, because the half leg's transistor is still half the
unit width. The ten mismatch samples of the CI run printed 0.058 to 0.354
steps at typical. The row itself draws no samples.

9. Crossed corners
------------------

The specification's ranges allow four crossings beyond the locked corners:
slow and cold (ss, 1.14 V, -40 C), fast and hot at low supply (ff, 1.14 V,
125 C), and transistors against opposite passives (ss with bcs resistors and
capacitors, ff with wcs, each at its locked corner's supply and
temperature). The first two take their process corner's passives. The table
below shows where each crossing is covered.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Driver impedance after calibration
     - Other blocks
   * - slow and cold
     - sign-off row ``impedance`` at the slow corner and -40 C: codes 10 / 10,
       49.30 to 49.72 ohm
     - ``make crossed``
   * - fast and hot, 1.14 V
     - sign-off row ``impedance_crossed``: codes 5 / 6, 50.01 to 50.82 ohm
     - ``make crossed``
   * - ss, bcs passives
     - ``make crossed`` (segment targets and replica plant)
     - ``make crossed``
   * - ff, wcs passives
     - ``make crossed`` (segment targets and replica plant)
     - ``make crossed``

The driver figures are those of the whole CI run. ``make crossed``
(``benches/crossed.py``) runs each block's shortest bench once at all four
crossings, outside sign-off. The table below gives the main figure of each
block at each crossing from its runs.

.. list-table::
   :header-rows: 1

   * - Block
     - Rule
     - Slow, cold
     - Fast, hot, 1.14 V
     - ss, bcs passives
     - ff, wcs passives
   * - ``clkbuf``
     - phase skew under 10 ps
     - 0.59 ps
     - 0.13 ps
     - 0.22 ps
     - 0.22 ps
   * - ``ctlreg``
     - spread within 20 ps
     - 11.0 ps
     - 5.5 ps
     - 8.6 ps
     - 5.8 ps
   * - ``ctlreg``
     - pads off in reset (held current)
     - 0.28 uA
     - 5.95 uA
     - 0.41 uA
     - 0.54 uA
   * - ``retimer``
     - setup and hold at least 100 ps
     - 169 / 764 ps
     - 483 / 673 ps
     - 184 / 762 ps
     - 572 / 640 ps
   * - ``serializer``
     - narrowest bit at least 0.9 UI
     - 0.960 UI
     - 0.931 UI
     - 0.955 UI
     - 0.965 UI
   * - ``segment``
     - unrounded target 1.0 to 14.0, pull-up / pull-down
     - 9.45 / 9.20
     - 5.01 / 5.63
     - 6.01 / 5.97
     - 8.45 / 8.60
   * - replica plant
     - bring-up target, pull-up / pull-down
     - 9.53 / 9.78
     - 5.06 / 5.64
     - 6.13 / 6.02
     - 8.48 / 8.17
   * - ``comparator``
     - offset sigma at most 2.5 mV, 10 samples
     - 1.48 mV
     - 2.14 mV
     - 1.73 mV
     - 1.53 mV
   * - ``comparator``
     - decision within 2 ns at 1 mV
     - 1.51 ns
     - 1.15 ns
     - 1.66 ns
     - 0.77 ns

Every block works at every crossing. The first run at slow and cold gave an
offset sigma of 2.72 mV and a decision run that did not finish, because the
``calref`` select gates measured 24 kohm at VDD/2 there and ``vin`` did not
settle on its 1.5 pF within a strobe. The select gates were made six times
wider, and the slow and cold figures above are from the run after that
change. The other crossings' comparator figures are from the run before it.
The two driver crossings are held by sign-off rows, and the rest stays with
``make crossed`` and this record, so the crossed corners are no longer an
item of ``signoff/pending``.

10. Drawn serializer
--------------------

The serializer is the one drawn block. It holds two identical 4:1 muxes, one
of the nibble and one of its complement, four slot-closing inverters on the
phases, four inverters that make the complement nibble, and for each output
three inverting stages with cross-coupled gain and output stages. Slot i
opens on the rising edge of ``ph(i)`` and closes on the rising edge of
``ph(i+1)`` through the closing inverter, so the phases' duty error leaves
the bit widths. ``q`` comes from the complement mux and ``qb`` from the true
one, so every differential edge pairs a slot opening in one mux with a slot
closing in the other, and the difference of their delays is common to both
outputs.

``layout/serializer.py`` draws the cell with gdstk as one row, mirrored
about the cross-coupled stages at its centre. From the centre outwards each
half holds its cross-coupled inverters, a group of four inverters (the closing
inverters in the true half, the complement inverters in the other), four
identical slot branches, four identical NAND4 stacks whose input rotation
comes from the track each gate's via lands on, and its own three-stage path.
The complement half is drawn by the same code as the true half and mirrored.
The slot nets lie lowest in the channel between the rows, with ``vss``
shields between the pairs, and the phases and closing phases run above them
on tracks of one length. The script reads every width and finger count from
``circuits/serializer.sp`` and stops with the device's name when a size does
not fit the drawn rows. ``make layout`` writes the GDS into ``build/``, and
``make picture`` draws the figure below with KLayout.

.. image:: figures/serializer_layout.png
   :width: 100%

The table below gives the cell's figures from ``signoff run
signoff/serializer.toml`` on commit d57101e, which checks the layout with the
PDK's KLayout DRC deck, compares it with ``circuits/serializer.sp`` (Magic
and netgen), extracts its wiring capacitance and runs the ``serializer``
bench on the extracted netlist at the three corners. The run ended in
SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 102.4 um by 19.65 um, 2012.2 um2
   * - DRC
     - no violation (density and antenna rules not run)
   * - LVS
     - 124 devices and 12 ports match
   * - extracted wiring capacitance
     - 300.2 fF in all
   * - wiring of the slot nets, true / complement mux
     - 12.30 to 12.39 fF / 12.30 to 12.39 fF
   * - wiring of the mux outputs, ``q`` / ``qb``
     - 10.15 / 10.15 fF, 15.32 / 15.33 fF
   * - wiring of ``ph0`` to ``ph3``, of the closing phases
     - 16.4 fF, 15.7 to 15.8 fF
   * - planted layout fault (stack rotation reversed)
     - caught by LVS

The ``serializer`` bench drives the cell at 2.0 Gb/s with PRBS7 data and
compares 254 bits a run. Its phases come from ``clkbuf``, fed by the PDK's
``sg13g2_buf_4`` cells with ``rstb`` released between ``ck0`` edges, as in
the lane. It loads the cell as the lane does: each phase carries the 30 fF
phase wire of the lane parent and a second serializer, the post one, and
``q`` and ``qb`` each carry the 10 fF route to the driver, the 25 fF data
trunk and the main-input NAND2 of twelve segments. Four runs put 5 ps of
quadrature error on ``ck90`` and 2 % of duty error (40 ps of high time) on
all four clocks, one run for each combination of signs, and the figures are
the worst of the four. The crossing offset is the mean rising less falling
crossing of ``q`` less ``qb`` on its bit grid, the lane's own rule. The
table below gives the figures of that run, and of the same bench on the
schematic, which carries no wiring.

.. list-table::
   :header-rows: 1

   * - Figure, worst of the four runs
     - Typical
     - Slow
     - Fast
     - Limit
   * - narrowest bit, extracted (UI)
     - 0.977
     - 0.967
     - 0.975
     - at least 0.9
   * - narrowest bit, schematic (UI)
     - 0.967
     - 0.951
     - 0.967
     -
   * - ``q``/``qb`` skew, extracted (ps)
     - 5.1
     - 7.6
     - 5.8
     - under 10 (plan)
   * - ``q``/``qb`` skew, schematic (ps)
     - 11.7
     - 17.3
     - 10.2
     -
   * - crossing offset, extracted (ps)
     - 0.93
     - 1.23
     - 0.61
     - within 3 (plan)
   * - bit errors / bits
     - 0 / 1016
     - 0 / 1016
     - 0 / 1016
     - 0
   * - bench CPU, four runs (s)
     - 331
     - 324
     - 356
     -

The narrowest bit falls in the run with ``ck90`` early and the duty high at
every corner, and the largest offset in the run with ``ck90`` early and the
duty low. The duty error still moves the widths by about 0.006 UI, probably
because the falling edges of the phases come within 40 ps of the rising
edges that bound the slots. The cell is sized for its drawn wiring, about 14 fF on each
closing phase, 12 fF on each slot net and 10 fF on each mux output, so the
schematic alone shows 10 to 17 ps of skew (section 1.4 of the design notes).
The extracted cell holds every figure with its wiring. The half-unit
complement inverter drives 8.1 fF of wiring across the cell, so the
complement nibble reaches its slot branches later than the true nibble its
pins. With the retimer handing every bit over 2 UI ahead of its slot, the
smallest setup of either nibble in the slow lane is 476.5 ps at 2.0 Gb/s and
277.4 ps at 2.5 Gb/s (whole CI run of commit 930bffc), against the
retimer's 100 ps (design notes, section 1.4).

11. Views
---------

11.1 IBIS
~~~~~~~~~

``views/ibis.py`` writes ``build/views/kazel.ibs`` (``make ibis``) from the
``model`` bench runs of a whole sign-off, one column a corner: typical,
minimum from the slow corner and maximum from the fast corner. The file holds
one 3-state model of the calibrated driver on the pins ``txp`` and ``txn``
with a [Diff Pin] pair. Each ``model`` bench adds its column with two short
runs of its own.

The file follows IBIS 7.1, the version that the AMI_Version of the kit's .ami
file names. Its header gives [IBIS Ver], [File Name], [File Rev] 1.0 (the
revision class of pre-silicon data from simulation), [Date] as the day it was
written, [Source] and [Notes], and every line stays within 80 characters.

The [Rising Waveform] and [Falling Waveform] tables are ``txp`` edges of the
bench's characterisation run at the found codes and k = 0, into the
characterisation fixture (V_fixture = VDD/2, R_fixture = 50 ohm, C_fixture =
200 fF). The AMI model applies the
tap, so the waveforms carry none. Each table is the first clean rising or
falling pad edge after the pads leave high impedance, whatever the pattern,
and runs from the steady pad before the edge to where the next opposite
crossing begins or the run ends. [Ramp] is read from them between 20 and
80 %. [Pullup] and [Pulldown] come from a DC sweep of one side of the
twelve-segment driver at the found codes from -VDD to 2 VDD, with the clamp
currents of the disabled pad taken out, and [GND Clamp] and [POWER Clamp]
from the same sweep with the driver disabled. C_comp is taken at VDD/2 and
100 MHz as the mean of the driven-high and driven-low states.

IBIS asks C_comp's min and max columns for its smallest and largest values,
so C_comp alone does not follow the corners. Its typ column is the typical
corner, and [Notes] names the corner that gave each of its three values,
together with the found codes and the trained tap of every corner.

The package values are not known, so [Package] holds zeros for a bare die
pad, and the file says so.

11.2 IBIS-AMI
~~~~~~~~~~~~~

``views/ami/kazel_tx.cpp`` is the transmitter's AMI model, built with g++
(``make ami``) into ``build/views/ami/kazel_tx.so``. Its one parameter,
``post_segments`` (0 to 4), sets the FFE weights 1 - k/12 on the cursor and
-k/12 one UI later. AMI_Init applies them to the impulse response and
AMI_GetWave to a waveform, carrying the last UI across calls.
``kazel/ami.py`` loads it through pyibis-ami's ``AMIModel``.

The library must load on the Linux hosts of channel simulators from glibc
2.28 on, so it needs no glibc symbol newer than GLIBC_2.28 and no libstdc++
symbol newer than GLIBCXX_3.4.25. ``make ami`` reads the built library's
dynamic symbol table with ``objdump -T`` (``views/ami/symbols.py``), prints
the versions it needs, and removes the library if any is newer. The same
check holds CXXABI at 1.3.11 and libgcc at GCC_7.0.0, the versions of the
GCC release that brought GLIBCXX_3.4.25. The tap is parsed by a plain loop,
because g++ on a newer glibc maps ``strtol`` to ``__isoc23_strtol``
(GLIBC_2.38). libstdc++ is linked as a shared library, because its static
archive carries the build machine's newer glibc symbols. Built by ``make
ami`` with g++ 12.4 on glibc 2.41 (uncommitted tree of this change), the
library needs GLIBC_2.3, GLIBCXX_3.4.21, CXXABI_1.3.9 and GCC_3.0 at most.

``make ibis`` writes the IBIS file, ``kazel_tx.ami`` and ``kazel_tx.so`` side
by side in ``build/views``, as one IBIS-AMI kit. The [Model] holds the
section below, which names the library and its parameter file beside the
IBIS file.

.. code-block:: text

   [Algorithmic Model]
   Executable Linux_gcc_64 kazel_tx.so kazel_tx.ami
   [End Algorithmic Model]

The kit's .ami file is written from ``views/ami/kazel_tx.ami``. Its
description states the bit rate of the characterisation (2.0 Gb/s), and
``post_segments`` takes the tap trained at the typical corner as its default,
which its description repeats. The library takes its own default when a
simulator leaves the parameter out, and ``make ibis`` fails unless that value
equals the .ami default, so a change of the trained tap must be carried into
``views/ami/kazel_tx.cpp``.

The .ami file declares ``Tx_DCD`` as ``(Usage Info) (Type Float) (Format
Corner typ min max)``. Each value is half the magnitude of the lane's mean
rising less falling far-end crossing at that corner, because the IBIS jitter
model moves alternate edges by plus and minus Tx_DCD.

The writer reads the kit back as a user would, and CI fails if any step
fails: pyibis-ami's ``IBISModel`` on the .ibs alone must give the library
and the parameter file as ``dll_file`` and ``ami_file``, [IBIS Ver] must
equal AMI_Version, ``Tx_DCD`` must hold the lanes' values, ``AMIModel`` must
load the library, and the library's default must equal the .ami default.
``tests/test_ibis.py`` (``test_kit_opens_as_a_user_opens_it``) opens a kit
the same way and runs AMI_Init at every tap and with the tap left out.

The ``lane`` bench compares the AMI model with the transistor lane at every
corner. The AMI model at the trained tap processes the bits that the lane
sent, and the result goes through the k = 0 edges of the same corner's
characterisation and the same channel transfer as the lane model. The eye
height is measured by the lane's own rule over the same bits. The ratios of
the CI run are 1.015, 1.035 and 1.037 at typical, slow and fast, against the
stretch row's 0.9 to 1.1.

11.3 Kit figures
~~~~~~~~~~~~~~~~

``views/tables.py`` writes the tables of this section from the kit's own
``kazel.ibs`` and ``kazel_tx.ami``, and ``make ibis`` runs it after the kit
is written, so the tables cannot drift from the kit. Their first paragraph
names the runs that the kit was written from.

.. include:: views_tables.rst

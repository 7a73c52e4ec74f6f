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

2. Pins of the lane
-------------------

The lane cell ``tx`` has the following pins. Logic levels are full CMOS swing
on ``vdd``.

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
     - active-low reset of the byte-clock divider, released while ``ck0`` is low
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
   * - ``cmp_clk``
     - in
     - comparator strobe, word clock divided by 8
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

3. Blocks
---------

Each block is one SPICE subcircuit in ``circuits/``, sized from the tables in
``sizing/``. The table below gives each block's main figures and the bench
that measured them. All figures come from transistor schematics with
estimated wire loads and no mismatch, unless the row says otherwise.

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
     - 2.2
     - 7.9
     - 1.8
     - ``benches/ctlreg_skew.sp``
   * - ``retimer``
     - smallest setup and hold of ``n`` to its slot (ps)
     - 409 / 688
     - 167 / 772
     - 581 / 635
     - ``benches/datapath.py``, 144 bits
   * - ``serializer``
     - narrowest bit on ``q`` (UI), ``q``/``qb`` skew (ps)
     - 0.983, 1.5
     - 0.966, 4.3
     - 0.978, 2.5
     - ``benches/datapath.py``, 144 bits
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
     - output impedance a side at the calibrated code (ohm)
     - 50.4 to 50.7
     - 51.2
     - not run
     - ``benches/driver_check.py``
   * - driver
     - pad rise / fall, 20 to 80 % (ps)
     - 39.6 / 48.8
     - 43.5 / 52.7
     - not run
     - ``benches/driver_check.py``
   * - driver
     - de-emphasis with four post segments (dB)
     - 9.51
     - 9.50
     - not run
     - ``benches/driver_check.py``
   * - ``pad``
     - capacitance at 1 GHz and VDD/2 (fF)
     - 204.8
     - 222.9
     - 186.8
     - ``benches/pad_cap.sp``
   * - ``comparator``
     - offset sigma, mismatch (mV)
     - 1.61 (10 samples)
     - 1.58 (20 samples)
     - not run
     - ``benches/comparator_offset.py``
   * - ``comparator``
     - decision time at 1 mV (ns)
     - not run
     - 1.87
     - not run
     - ``benches/comparator_offset.py``
   * - ``calref``
     - divider mismatch sigma (%)
     - 0.061
     - 0.061
     - not run
     - ``benches/comparator_offset.py``, 40 instances

The pad's capacitance follows the kit's capacitor corner, because its pad
metal is a ``cparasitic`` load. The specification holds it at the typical
corner only.

4. Impedance trim
-----------------

Each half of a segment is a base leg of 18 units and trim legs of 1, 2, 4 and
8 units, each leg a MOSFET in series with one rppd bar sized to its weight.
The half-weight leg (``hpu``, ``hpd``) is half a unit and serves the replicas
during a search. One LSB is about 4 % of the segment's conductance at code 7.
The following table gives the half resistance against code from
``benches/segment_codes.py``, with the pad held at 3/4 VDD for the pull-up
and 1/4 VDD for the pull-down.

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
comparator and three pads. The lane bench (``benches/lane.py``) builds the
corner's whole transistor deck. Its four phases come through kit
``sg13g2_buf_4`` cells with 50 ps edges, ``rstb`` holds the divider until
6 ns, and the bytes and codes are launched from kit ``sg13g2_dfrbp_1``
flip-flops on ``clkb``. The bench's own cells sit on a supply of their own,
so the energy figure counts the IP alone. The far end is 200 fF a pad and
2 x 50 ohm to a centre tap held by 10 pF, and Rext is 604 ohm on the
calibration pad.

The following table gives the figures of the sign-off run
(``signoff run signoff/kazel.toml``, bench ``lane``). The tap is fixed at
two post segments, and both codes step from 7 to 8 mid-pattern at every
corner. Each run takes 32 to 35 CPU minutes in ngspice with KLU and a 10 ps
largest step, for 88 ns of simulated time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - PRBS7 errors / bits compared
     - 0 / 137
     - 0 / 136
     - 0 / 137
   * - far-end eye height (mV)
     - 505.7
     - 461.1
     - 549.4
   * - far-end eye width (UI)
     - 0.969
     - 0.969
     - 0.969
   * - energy per bit (pJ)
     - 9.78
     - 8.28
     - 11.47
   * - first ``clkb`` edge after reset (ns)
     - 7.422
     - 7.582
     - 7.315

The run is noiseless and short, so it shows that the lane carries data but
proves no error rate. The eye figures of the slow corner are on the
serializer's schematic with the fixed tap. The specification holds them with
the trained tap and the extracted serializer, which are not built yet. The
eye plots in ``doc/figures`` were drawn by ``kazel.lane.plot`` from the
waveforms of this run.

.. image:: figures/eye_typical.png

6. Logic
--------

The logic is not built yet. It will hold the word clock, the PRBS7 and PRBS31
generators, the 16:8 stage, the register block, the impedance calibration
(``zcal``), the bring-up sequencer and a two-flop synchroniser for
``cmp_out``. Its design must keep the following rules, which came from the
second review of the plan.

* Bring-up applies the calibrated codes before the driver is enabled. With
  ``en`` low, the applied pull-up code is stepped to the pull-up search
  result before the pull-down search starts, and the applied pull-down code
  is then stepped to its result. ``en`` is asserted only when both applied
  codes equal their results.
* Each half has its own time-out flag, which only a flip in that half's own
  search clears. ``cal_timeout`` is the OR of the two flags, and both applied
  codes are frozen while the pull-up flag is set, so an open Rext stays
  flagged while pull-down searches succeed.
* ``ctlreg`` captures on the rising edge of ``clkb`` that follows the launch
  of a control. The SDC constrains every control port for setup and hold
  against that edge, as it does the byte ports.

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

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file:
``kazel_logic`` (top), ``clocks``, ``prbs``, ``ser16to8``, ``regs``,
``zcal``, ``sequencer`` and ``synchroniser``. It runs on the word clock,
which is ``clkb`` from the lane divided by two (125 MHz), and hands the lane a
main byte and a post byte on every rising ``clkb`` edge (250 MHz). Bit 0 of a
byte is sent first, and the post byte is the main stream one bit later
(``p[i] = m[i-1]``, with ``p[0]`` from bit 7 of the previous main byte).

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
   * - ``reg_addr[1:0]``, ``reg_wdata[15:0]``, ``reg_we``, ``reg_rdata[15:0]``
     - in, out
     - register port on the word clock, reads combinational from the address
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
       clock divided by 8
   * - ``cal_timeout``
     - out
     - OR of the two time-out flags

6.2 Registers
~~~~~~~~~~~~~

The registers are 16 bits wide and are written on the word clock.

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

In the run state the searches repeat, alternating between the halves. An
applied code moves one LSB toward its result on a word boundary, and only
after two successive searches of that half agree, so a target on a code
boundary cannot make the applied code dither. The controls are launched on a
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

The ``logic`` bench (``benches/logic.py``) runs 19 cocotb cases on Icarus and
a reset test. Every case runs the RTL and the bit-by-bit Python model
(``kazel/logic_model.py``) side by side and compares them on every word, with
a plant of replica and comparator built from the replica DC runs
(``kazel/replica.py``) at the typical, slow and fast corners, and at five
temperatures at the typical corner. The reset test fails on any unknown output
after reset.

The table below gives the cases and their results from ``signoff sim
signoff/kazel.toml logic``, which printed ``failures = 0``, ``tests = 20`` and
``reset_unknowns = 0``.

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
   * - -40 to 125 C ramp on the typical plant, background calibration
     - 7/7 to 8/8 in two steps of one LSB on word boundaries
   * - plant on a code boundary
     - reports alternate 8 and 7, applied code stays at 7
   * - open and shorted Rext, at bring-up and in operation
     - ``cal_timeout``, codes frozen at 7 while good pull-down searches ask
       for 9
   * - plant targets of 14.3, 0.7 and 14.7
     - codes 14, 1 and a time-out
   * - register writes and reads, tap change on a word boundary
     - equal to the model

The -40 to 125 C ramp is compressed into 3000 comparator strobes, and the
comparator clock and the decision limit keep their hardware values.


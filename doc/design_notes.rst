.. ============================================================================
.. design_notes.rst        Design failures met and their fixes
.. ============================================================================

KAZEL design notes
==================

1. Design failures
------------------

Each failure below was met in a simulation of this project and is kept with
its cause and its fix. The bench that showed it is named in parentheses.

1.1 Channel
~~~~~~~~~~~

Internal inductance (``channel/rlgc.py``)
   Fitting the skin-effect blocks to R = Rdc + Rs sqrt(f) from 10 MHz put
   0.45 nH/mm into the lowest block, more than the trace's own inductance,
   and left some blocks with no resistance. The target is now
   sqrt(Rdc^2 + Rs^2 f) - Rdc, and empty blocks are dropped.

Trace geometry (``benches/channel.sp``)
   At 8 um by 5 um the loss target needed a skin factor of 4.5 over smooth
   copper, which is not physical. A 5 um by 3 um line needs 2.2. Most of the
   1 GHz loss is then DC resistance (57 ohm a side), which lowers the far-end
   DC amplitude below the plan's lossless figure.

FFT scaling and timing (``tests/test_channel.py``)
   Zero-padding with an extra gain made the FFT step four times too large,
   and a plain running sum of the impulse response led by half a sample. The
   gain was removed and a trapezoid sum is used, which brings the transient
   step and the FFT step within 0.11 % of each other.

1.2 Sizing tables
~~~~~~~~~~~~~~~~~

Gate capacitance (``sizing/tables.py``)
   The PSP operating-point ``cgg`` leaves out the overlap capacitance
   (0.52 fF against 1.79 fF from an AC run), which overstated fT by 3.4
   times. Cgg is now cgg + cgsol + cgdol, checked against a 100 MHz AC run
   on every corner.

1.3 Clock buffers and control register
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Slow divider (``benches/clkbuf_reset.sp``)
   A divider that forced q low through a NOR and two buffer stages gave
   330 ps from ph0 to clkb at typical. It now forces q_bar high with a NAND,
   ph0 drives the pass gates directly and one inverter drives clkb, which
   gives 213 ps at typical and 297 ps at slow.

Control rise and fall (``benches/ctlreg_skew.sp``)
   Rising outputs of ``ctlreg`` came 60 ps after falling ones, because the
   stage after the slave latch had its threshold far from mid-rail. Its PMOS
   was widened, and the spread is now under 8 ps at every corner.

Mismatch skew (``benches/clkbuf_reset.sp``, seeds 1 to 4)
   Phase buffers with a 1 um first stage reached 7.1 ps of phase skew and
   15 ps of control spread under mismatch. The buffers were widened and the
   slave path of ``ctlreg`` doubled.

Negative values in ``compose`` (``benches/clkbuf_reset.sp``)
   ngspice's ``compose`` read a negative value as a subtraction, so the worst
   skew printed as 0.71 ps where it was 5.9 ps. The worst is now taken in a
   ``foreach`` loop with ``abs()``.

1.4 Retimer and serializer
~~~~~~~~~~~~~~~~~~~~~~~~~~

Pass gate pin order (``benches/datapath.py``)
   The always-on pass gate of the q and qb split had its gate on the data
   node, which gave 17 errors in 144 bits and 86 ps of skew. The gates are
   tied to the supplies.

Latched split (``benches/datapath.py``)
   A cross-coupled pair on the first split stage, driven by the weak NAND4,
   held its state. Only the gain and output stages keep weak pairs.

Slot spread (``benches/datapath.py``)
   One four-high NAND4 stack gave 40 ps of spread between slots, because its
   inner nodes charge differently for each input. Four stacks with rotated
   inputs put every slot in the same stack position.

Short bits (``benches/datapath.py``)
   Bits were 0.87 to 0.91 UI wide because turn-on and turn-off delays of the
   branches differed. The branch and NAND4 devices were resized, and bits are
   0.95 to 0.98 UI wide.

Bit 2 setup at the slow corner (``benches/datapath.py``, slow)
   The select of bits 2 and 3 went through the flip-flop clock buffer on top
   of the divider delay, and n2 still moved inside its slot (setup -59 ps).
   The select is taken from the ``clkb`` pin, and the setup is 167 ps.

1.5 Segment and driver
~~~~~~~~~~~~~~~~~~~~~~

Parallel unit bars (``benches/driver_check.py``)
   Legs built from parallel copies of one 0.5 um by 27 um rppd bar put about
   188 fF on each segment output, 2.25 pF a side, and the pad edges took 106
   and 122 ps. Each leg now has one bar sized to its weight, short and wide
   for the heavy legs, and the edges take 40 and 56 ps.

Weak data buffer (``benches/driver_check.py``)
   The last data buffer of the segment (3 um and 6 um) drove about 96 fF, so
   the spine edge took 97 ps. It is now 8 um and 16 um with a larger first
   stage, and the edge takes 48 ps.

Late pull-up release (``benches/driver_check.py``)
   With 0.36 um of NAND PMOS a unit, the pull-up legs turned off 17 ps after
   the pull-down legs turned on, so the fall took 56 ps against a 40 ps rise.
   At 0.7 um a unit the fall takes 49 ps.

Pad strap outside the sign-off's devices (``signoff run``)
   The pad joined ``core`` to ``pad`` with the kit's ``Rparasitic`` wire
   model, which the sign-off does not take as a kit device, so every lane run
   stopped before simulation. The strap is now a kit ``rsil`` bar, 40 um by
   0.5 um (0.3 ohm), and the pad metal load was cut to 146 fF to keep the
   cell at 204.7 fF (``benches/pad_cap.sp``, typical).

1.6 Lane
~~~~~~~~

Lane run time (``benches/lane.py``, typical)
   The first transistor lane deck used a 2 ps largest step and the default
   sparse solver. It holds about 4000 PSP MOSFETs, at about 11 us an
   evaluation, and 3 ns took 9 minutes, so a 140 ns run would have taken
   hours. KLU cut the matrix factor time from 35 ms to 2 ms an iteration, a
   10 ps largest step cut the time points by four, and the run stops after
   137 compared bits (88 ns). The typical lane now takes 36 CPU minutes.

Off-chip parts on kit resistors (``benches/lane.py``)
   The first lane deck made Rext and the far-end termination from kit rppd
   bars, which move by 10 % with the resistor corner. Rext is an off-chip
   1 % part and the termination belongs to the receiver model, so both are
   plain resistors of 604 and 50 ohm.

Stand-in node names (``tests/test_lane_standins.py``)
   In the XSPICE stand-ins of the kit cells, inner nodes named ``a``, ``x``
   and ``q`` merged with the pins ``A``, ``X`` and ``Q``, because ngspice node
   names are not case sensitive. The outputs sat undefined and ``clkb``
   never toggled. Inner nodes no longer repeat a pin name.

Sampling point off centre (``tests/test_measure.py``)
   Taking the first phase of largest eye height put the sampling point
   0.3 UI off centre, because a de-emphasised eye has a flat top. The
   sampling point is now the middle of the phases within 1 % of the best
   height.

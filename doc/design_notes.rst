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

Reset skew in ``ctlreg`` (``benches/ctlreg_skew.sp``)
   The first reset of ``ctlreg`` put NAND and NOR gates on ``slave_out``.
   Their two 6.2 um series PMOS slowed the rise of q by 40 ps, and the
   controls spread by 42.6 ps. A small reset device on the slave storage node
   now overrides only the weak keeper, and the spread is 5.9 ps.

Pads driving after an enabled start (``benches/ctlreg_reset.py``)
   From an enabled start the pads drive for about 1.4 ns from the start of
   reset, because ``qen`` drives the ``en`` pins of all twelve segments and
   falls slowly. This was accepted. The window in which the bench requires
   the pads to be released starts at 3 ns.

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

Pass-gate ties along the split (``serializer`` bench, extracted)
   On the first drawn serializer qb lagged q by 9.2 ps at typical and 11.3 ps
   at slow, against under 1.5 ps on the schematic. The vdd tie of the always-on
   pass gate ran about 9.5 um of Metal1 beside the ``ca`` strap, and the vss
   tie did the same from the far side, so ``ca`` carried 5.9 fF against 2.9 fF
   on ``ta`` and ``xi4`` switched 13 to 29 ps later than ``xi3``. Each tie now
   takes the channel track next to its own rail, which leaves 3.9 fF on
   ``ca`` and 0.5 to 1.4 ps of skew at the three corners with no size changed.

Slot-net wiring (``lane`` bench, slow, extracted serializer)
   The drawn slot nets carry about 12.5 fF each, which the schematic did not
   estimate, so a slot net rises more slowly through its 0.7 um pull-ups. In
   the ``serializer`` bench with the lane's loads the narrowest bit fell from
   0.976 to 0.964 UI at slow, and in the lane the mean rising less falling
   far-end crossing moved from 5.9 to -17.2 ps and the eye width from 0.975
   to 0.949 UI. Every row still holds with a wide margin, and the pull-ups
   are left as drawn.

Serializer bench loads (``serializer`` bench)
   The first bench loaded ``q`` and ``qb`` with the segment inputs and the
   data trunk only, and drove each phase into this one cell. The lane also
   hangs the 10 fF route to the driver on each output and the 30 fF phase
   wire and the post serializer on each phase. With those loads the
   narrowest bit came out 0.015 UI wider at typical and slow and the skew
   0.5 ps larger at slow, so the bench now carries them.

Coupling between slot nets (``layout/serializer.py``)
   With y0 to y3 on neighbouring tracks 0.5 um apart, neighbouring slots
   coupled by about 6.5 fF and slots 3 and 0 by under 1 fF. One y rises as
   the next falls, so the slots differed. The tracks are ordered y0, y2 and
   y1, y3 with supply shields around the pairs.

Closing path sized on the schematic (``serializer`` bench, extracted)
   The two-polarity serializer was first balanced on its schematic, with
   the closing PMOS at 0.9 um and slot-closing inverters of one unit. On the
   first drawing of it the closing path carried about 14 fF on each
   closing-phase net, 12 fF on each slot net and 10 fF on each merge output,
   and with the phase errors the narrowest bit fell to 0.910 UI at slow and
   the ``q``/``qb`` skew rose to 19 to 33 ps. A run with ideal phases gave
   almost the same skew, so the drawing's loads and not the phase errors set
   it. The closing inverters were doubled (two fingers of 1 um and 2 um) and
   the closing PMOS widened to 1 um, which gives 0.967 UI and 7.6 ps at
   slow. On the schematic alone the skew is now 10 to 17 ps, because the
   sizes expect the drawn wiring.

Slot-closing phases through the layout (``layout/serializer.py``)
   Running the phases and the closing phases to both muxes more than tripled
   the wiring on each phase (16.4 fF against 5.2 fF) and put 15.7 fF on each
   closing phase. The complement half is drawn by the same code as the true
   half and mirrored about the cross-coupled stages, so the slot nets of the
   two muxes differ by under 0.02 fF and ``q`` and ``qb`` by 0.02 fF.

Complement nibble late in the lane (lane deck with probes, slow)
   A copy of the slow lane deck of commit 8e61643 that saves the nibbles and
   the phases gave the main and post nibbles 277 ps of setup to their slots
   at the pins, but the complement nibbles inside the cell only 132 ps, with
   at least 780 ps of hold on both. The half-unit complement inverter drives
   the complement branches across the mirrored cell, 8.1 fF of wiring on
   ``nb1`` and up to 1.9 fF of it to the neighbouring ``nb`` net, so it takes
   about 145 ps of the setup. That still clears the 100 ps that the retimer
   row asks at the pins, and the lane's offset and eye hold, but it is the
   thinnest timing margin of the data path. A unit inverter, or a route that
   keeps the ``nb`` nets apart, would return about half of it. The cell is
   left as drawn and signed off.

Bits selected by ``clkb`` at 2.5 Gb/s (``benches/datapath.py --rate 2g5``)
   Bits 2 and 3 of the retimer were selected by ``clkb`` itself, and bit 0
   by a select that moved on the ph2 edge that also opens its latch. These
   bits settled a fixed time after a phase edge while their slots open 2 UI
   after it, 200 ps sooner at 2.5 Gb/s. At the slow corner the complement
   bit 2 moved 79 ps inside its slot at the serializer's slot branch, and the
   narrowest bit on q was 0.816 UI. Each bit's mux now has its own select,
   ``clkb`` passed along four flops clocked one phase apart, so it switches a
   UI before its latch opens and every bit is handed over on its latch's
   opening edge. The complement nibble then keeps 281 ps of setup at slow.

Serializer skew at 2.5 Gb/s (``serializer`` bench)
   With the phase errors at the slow corner the serializer's ``q``/``qb``
   skew is 10.4 ps at 2.5 Gb/s (9.3 ps at 2.0 Gb/s), in the runs with 2 %
   more duty, over its 10 ps sizing rule. The cause is not found yet, and
   the figure stands in ``signoff/pending``.

Ideal-phase run of the serializer bench (``serializer`` bench)
   The bench first ran the ideal phases beside the four sign combinations of
   quadrature and duty error. That fifth run never set a worst figure and
   took a fifth of the bench's CPU time, so it was dropped.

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

Composed taps off the direct runs with the lighter segment (``edges`` bench, fast)
   The first lighter segment turned each leg off faster than on, to cut the
   through-current, so the pull-down let go 44 ps before the pull-up arrived
   on a rising pad. The conductance of a switching segment then dipped, the
   pad was no longer linear in the number of segments on each stream, and
   taps composed from the runs at k = 0 and 4 stood 1.06 % of the swing off
   the direct runs at fast, against the plan's 1 %. The gate drivers now let
   the arriving leg overlap the leaving one by about 20 ps, and the
   composition stands at 0.41 % at fast in the segment's own runs.

Pad strap outside the sign-off's devices (``signoff run``)
   The pad joined ``core`` to ``pad`` with the kit's ``Rparasitic`` wire
   model, which the sign-off does not take as a kit device, so every lane run
   stopped before simulation. The strap is now a kit ``rsil`` bar, 40 um by
   0.5 um (0.3 ohm), and the pad metal load was cut to 146 fF to keep the
   cell at 204.7 fF (``benches/pad_cap.sp``, typical).

Sign-off netlist without ``segment_core`` (``signoff run``)
   The sign-off's cell netlist keeps only the listed cell and the
   subcircuits it instantiates. A ``segment`` written flat beside
   ``segment_core`` therefore left ``driver.sp`` with an unknown subcircuit.
   ``segment`` is now built from ``segment_gate`` and ``segment_core``, so
   the netlist carries both.

Drawn segment slower than its schematic (``edges`` bench, typical, extraction)
   The extraction put 6 to 18 fF of wire on every leg line, gating output
   and spine, where the gate drivers had been sized for the schematic's 1 to
   8 fF. Data to pad took 581 to 601 ps against 342 ps, the light legs'
   gates switched about 200 ps after the base leg's, and taps composed from
   k = 0 and 4 stood 1.46 % of the swing off the direct runs (limit 1 %).
   The spine inverters, gating gates, gate drivers and code gating were
   resized to the extraction's loads at FO5 to FO7: composition 0.714 %.
   A code carry then still took about 400 ps to reach the legs, and in the
   stepped runs the 7-to-8 carry swung the pad 25 mV into the next rising
   record. The stepped runs now take the codes in Gray order, one leg moving
   a step.

Crossing offset from an unmirrored channel (``lane`` bench, slow, extraction)
   The lane's far-end crossing offset was 13.65 ps at slow against the
   limit of 5 ps. A segment of weight 12 on 50 ohm loads gave 10.8 ps at
   code 10 with the tap off and nothing from the schematic. In the drawn
   cell the two sides took different channel levels and trunk places, so the
   pull-up gating output of the N side ran beside a net switching with it
   (2.7 fF to ``a3``) and the P side's beside a still one (2 fF to ``a2``).
   The P side's pull-up then turned on 27 ps behind the N side's while both
   pull-downs kept pace, which no common delay cancels. The logic rows now
   place the N side's gates, levels, trunks and risers as the mirror image
   of the P side's, with the code gating centred between them, and the same
   deck gives -0.09 ps at slow.

Composition at slow on the drawn segment (``edges`` bench, slow, extraction)
   With the sides mirrored, taps composed from k = 0 and 4 still stood
   1.07 % of the swing off the direct run at tap 2 (code 10, rising records).
   The main edge's crossing moved 3.1 ps a tap on a rising pad and 1.1 ps on
   a falling one. At slow the pull-down base leg let go about 25 ps before
   the pull-up base leg turned on, and in that gap the post segments alone
   held the pad and pulled it up by an amount that is not linear in k. The
   NMOS of the pull-down base leg's gate driver went from 1.1 to 0.6 um, so
   the leg lets go after the pull-up leg arrives. ``signoff sim
   signoff/kazel.toml edges`` on the tree of commit c9fd84f gave 0.654 % at
   slow and 0.345 % at fast.

Code move inside a stepped record (``edges`` bench, slow, extraction)
   The stepped run at tap 4 then stopped on the rising record of code 10,
   which was not steady at its start (1.07 % of the swing, limit 1 %). The
   move from code 14 to 10 turned the pull-up leg of weight 4 off 100 ps
   before the pull-down leg at slow, because the pull-down code line rose
   through a 0.8 um PMOS. The pad dipped 14 mV and came within 3 mV of its
   new level 770 ps after the move, inside the record. With the PMOS at
   1.6 um a segment deck of weight 12 gave a 2 mV overshoot, settled after
   566 ps, and the bench stored all 16 codes at slow and fast.

Narrow legs against the rppd share at the crossed corner (``benches/crossed.py --block segment``)
   To cut the pre-drivers' energy, the leg transistors were narrowed to two
   thirds of their widths, so that each took 13 % of its leg at typical, and
   the bars were shortened to keep every leg's resistance. Every lane and
   driver row held and the lane at typical saved 0.46 pJ a bit, but with
   slow transistors against fast resistors at 125 C the bars carried only
   81 % of a leg, below the 85 % of the rule, because there the transistor's
   share grows to about 1.45 times its typical value. The legs are now at
   0.9 of their first widths (9.6 % of the pull-up leg and 9.3 % of the
   pull-down leg at typical), which keeps 86.2 % at that crossing, and the
   pre-driver was scaled back toward its first sizes with the weight-8
   pull-down gating and driver widened, so every trim leg crosses within
   38 ps of its base leg at slow. At typical the lane then takes 6.820 pJ a
   bit at 2.0 Gb/s and 6.276 pJ at 2.5 Gb/s against 6.947 and 6.403, and
   the pre-drivers 2.357 pJ against 2.441 (``lane`` and ``lane_2g5``
   benches, typical). The details are in ``signoff/attempts/energy-legs-1.md``
   and ``energy-legs-2.md``.

Column resistance outside every simulation (``driver`` bench)
   The segment carried ``outp`` and ``outn`` as 2 um Metal3 strips over its
   height, so the twelve abutted segments formed a 320 um output bus on each
   side, about 16 ohm end to end, and the driver's pins lay about 30 um past
   the column's end. The extraction holds capacitance only, the driver deck
   joined the twelve outputs at one node and the replica has no bus, so the
   bus's share of the impedance was in no simulation and no calibration.
   With every segment on its own tap of that bus, behind the jog and its own
   supply feeds, the bench read 56.95 to 57.22 ohm at typical and 25 C,
   58.82 ohm at 125 C, up to 57.65 ohm over the mismatch samples, 54.19 to
   58.37 ohm at slow and 56.01 to 59.31 ohm at fast over both temperature
   ends and the crossed corner (``driver`` bench by ``signoff sim`` at each
   corner, commit 319eac8), against 55. Each output now
   runs on a 10 um TopMetal2 strap over the bus and the bars, tied to the bus
   by 220 Via3, 220 Via4, 31 TopVia1 and 13 TopVia2 a side, and the legs
   take their supplies from two 4 um TopMetal1 straps a segment, onto which
   the grid drops. The column then adds about 0.4 ohm at 25 C, and the
   bench reads 49.65 to 51.84 ohm over every corner and temperature end and
   49.37 to 51.75 ohm over the mismatch samples (whole CI run of commit
   6e6ecdb). The strap adds about 8.5 fF to each segment output, so the
   return loss at typical fell from 16.78 to 15.96 dB and C_comp rose from
   0.934 to 1.032 pF.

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

Eye gap inside the crossing cluster (``tests/test_measure.py``)
   With more than 0.5 UI of jitter, the widest gap between crossings lay
   inside the crossing cluster, and the eye taken there counted 48 errors.
   The gap is now chosen around the delay found by correlation with the sent
   bits.

Step cap of 20 ps (``kazel/lane.py``, typical)
   On the first lane deck, with the default tolerances, a 20 ps largest step
   moved the far-end crossings by 1.5 to 7.4 ps against the 10 ps reference
   and widened the eye by 1.06 %, so the lane ran at 16 ps. On the merged
   driver with the looser tolerances the 20 ps cap gives eye heights 0.23 %
   and 0.53 % and widths 0.28 % and 0.64 % over the 10 ps runs at 2.0 and
   2.5 Gb/s, crossing offsets within 0.13 ps, and takes 36 % and 34 % less
   ngspice CPU (``signoff sim`` of ``lane`` and ``lane_2g5`` at typical on
   commits e4ea16a and 00d58dc, the cap edited for the other runs), so the
   lane runs at 20 ps.

Sine phase sources (``kazel/lane.py``, typical)
   Sine sources in place of the pulse sources ahead of the phase buffers set
   no breakpoints and removed about 700 time points. They also changed the
   edges into the phase buffers, which moved the eye width by -2.9 % and the
   offset between rising and falling far-end crossings by 18 ps, so they
   were dropped.

Decoupling damped for the edge spikes (``lane`` bench and replays, every corner)
   The plan sized the decoupling for about 0.5 ohm through the resonance
   with the 0.2 nH package loop, about 800 pF damped near that impedance.
   The pre-driver edges draw 46 to 78 mA, not 40, and their spikes flow
   through the damping resistance. Replays of the lane's supply current into
   the package and the cell gave 30 / 22 / 36.5 mV of rail with 0.5 ohm of
   damping, over the 30 mV row at fast. With 0.22 ohm the resonance peaks at
   0.88 ohm (Q about 1.6) and the lanes gave 21.1 / 17.9 / 23.9 mV. The
   replays stood within 1 mV above the full lanes on the same serializer.
   1200 pF with 0.3 ohm would peak at 0.54 ohm and gave 20 / 14 / 24 mV in
   replay, at 1.5 times the area.

Narrow eye at slow and 2.5 Gb/s (``lane_2g5`` bench, slow)
   At the slow corner and 2.5 Gb/s the first drawn segment left the lane's
   eye 0.718 UI wide and 427 mV high at k = 0 (``signoff sim
   signoff/kazel.toml lane_2g5 --corner slow`` on commit 23998a5). The
   early far-end crossings are exactly those that end a one-bit run: the
   pre-driver shortened every one-bit pulse, and the pads held the shortest
   for only 0.75 UI, while runs of two bits or more kept their widths within
   10 ps. A stage whose output has not settled when its input turns back
   starts late on the pulse's first edge and on time on its second, so the
   losses add along the chain. ``sizing/pulse_widths.py`` runs the extracted
   segment at a weight of 12 behind the two extracted serializers into the
   characterisation load and times one-bit highs and lows, one in every
   slot, at every node of the chain. The table below gives the narrowest
   one-bit high and low at code 10, slow and 2.5 Gb/s (UI 400 ps), in ps,
   for the first drawn cell and the balanced one that replaced it
   (``build/predriver/landed_slow_2g5`` and ``v12_slow_2g5``).

   .. list-table::
      :header-rows: 1
      :widths: 30 35 35

      * - Node
        - First drawn cell (high / low)
        - Balanced cell (high / low)
      * - serializer output ``m``
        - 384 / 382
        - 384 / 382
      * - select output ``s3``
        - 351 / 363
        - 370 / 379
      * - spine ``datab``
        - 364 / 344
        - 365 / 382
      * - pull-up base gate ``gb``
        - 296 / 330
        - 384 / 335
      * - pull-down base gate ``gb``
        - 208 / 442
        - 306 / 425
      * - pads
        - 323 / 324 (0.807 UI)
        - 363 / 363 (0.907 UI)

   The pull-down base leg's driver pulled down through a 0.6 um NMOS to let
   the leg go late, and its slow ramp took 180 ps of a one-bit pulse. The
   select NAND2s and the pull-up gating NOR2s, at FO7 to FO12 with
   unbalanced stacks, took most of the rest. Every gate is now balanced at
   slow, the select gates take a wide NMOS on their static input, and the
   base legs' overlap comes from the gating gates' off-devices with fast
   edges at the leg gates. In the lanes the narrowest pad bit is 0.870 UI
   at slow and 2.5 Gb/s and the eye 459 mV and 0.848 UI, 0.960 UI at slow
   and 2.0 Gb/s, 0.981 at typical and 2.0 Gb/s and 0.974 at fast and
   2.5 Gb/s. The lane reads about 0.03 UI below the pulse bench, because
   its narrowest runs follow runs of two and three bits. The row at 2.5 Gb/s
   is still missed at slow (three attempts under ``signoff/attempts/``):
   the serializer's outputs lose 14 to 18 ps, the chain about 18 ps more,
   and each 3 ps gained in the select pair and gating gates costs about 1 %
   of the pre-drivers' energy. With the legs at 0.9 of their first widths, whose
   lighter leg lines let the gate drivers shrink, the narrowest pad bit is
   0.886 UI at slow and 2.5 Gb/s and the eye 483 mV and 0.845 UI, with
   0.963 UI at slow and 2.0 Gb/s (whole CI run of commit 15ada01). Its
   stage losses were not timed again.

One chain for every leg (``sizing/pulse_widths.py``, slow, 2.5 Gb/s)
   A gating gate and an inverter for every leg, with ``xb2`` removed, gave
   0.799 UI, 153 mV of common mode and 30 % more pre-driver energy. The
   spine then drove twice the wire (28.6 fF against 14.4) and 20 fF of
   pull-up NOR2 inputs. The landed topology was kept, and the legs were
   aligned by size instead: the weight-8 legs cross within 12 ps of their
   half's base leg at slow, the light legs within 40 ps. The pads' common
   mode across the step from code 7 to 8 fell from 160 to 85 mV in the
   bench at typical and 2.0 Gb/s.

Unbalanced select gate (``sizing/pulse_widths.py``, slow, 2.5 Gb/s)
   A 1.2 um select NMOS with a 0.4 um PMOS put 40 ps between the rising and
   falling delays at ``s3`` and 185 mV of common mode at the pads. The
   select gate is 0.8 um and 0.5 um.

1.7 Logic
~~~~~~~~~

Reset test with every output unknown (``tests/logic/reset_bench.sv``)
   A ``rstb`` set low in its declaration raises no edge in Icarus, so the
   logic was never reset and every output of the reset test was unknown. The
   testbench now drives ``rstb`` low in an initial block.

Boundary plant without dither (``boundary_no_dither``)
   The first made-up plant on a code boundary flipped its comparator offset
   at every half-weight decision of either replica. The pull-up reports did
   not alternate, so the case could not show that the applied code holds.
   The offset now changes sign at each new half-weight decision of replica A
   only.

RTL and model a word apart (``registers``)
   Register reads taken right after reset crossed the first word edge, so the
   RTL and the Python model were compared one word apart. Reads now fall
   between word edges.

Register read at the 2.5 Gb/s word clock (``flow/kazel_logic.sdc``)
   The read went straight from ``reg_addr`` through the read mux to
   ``reg_rdata``. With 3.0 ns of input and 3.0 ns of output delay on the
   word clock it had 0.558 ns of slack at 8 ns and would have had -1.04 ns
   at 6.4 ns. The read data is registered on the word clock, which adds one
   word of read latency. At 156.25 MHz and the slow corner the address keeps
   1.98 ns of slack to the read flops and the flops 2.31 ns to the port.

Word value of the flow's clocks (``benches/flow.py``)
   The bench printed its figures to four digits, so a word clock of
   156.25 MHz read as 156.2, under its own row. It prints six.

Reserved word (``rtl/zcal.sv``)
   A signal named ``weak`` does not compile, because ``weak`` is a reserved
   word in SystemVerilog. The decision signals are ``sample_weak`` and
   ``too_weak``.

1.8 Replica plant and calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Leg sum check under mismatch (``kazel/replica.py``)
   The plant checks that the summed legs of a half equal the all-on segment
   within 0.2 %. The legs were read from seven segments, one a setting, and
   under mismatch each segment is its own draw, so the sum missed by up to
   2.9 % and a trim leg read as a difference of two segments carried the base
   leg's mismatch. A segment a code (32 segments) was tried next and failed in
   three of ten samples, because the half-weight leg is smaller than the
   mismatch between two segments. The plant now sweeps one segment at every
   setting in turn, so its legs are those of one replica and sum within
   0.2 % under mismatch too, in 9 CPU s a temperature.

Plant run time (``benches/logic.py``)
   The replica plant at five temperatures takes 70 CPU s. Most of it goes to
   netlist expansion and to gmin stepping at the first sweep point, not to
   the sweep.

``calref`` select gates at slow and cold (``benches/crossed.py``, ss, 1.14 V, -40 C)
   Both halves of a select gate sit near threshold at VDD/2 there, and at
   2 um and 4 um the gate was 24 kohm. ``vin`` did not settle on its 1.5 pF
   within a strobe, so the offset sigma came to 2.72 mV against 2.5 mV and
   the decision run did not finish. The gates are six times wider (about
   4 kohm), which gives 1.48 mV and a decision in 1.5 ns.

Comparator latch left balanced while disabled (``kazel/search.py``, typical and fast)
   The first ``rep_en`` gating held the comparator's clock low and gated its
   output. With the tail off, the SR latch's NAND inputs then sat at a
   balanced DC point and drew 29 uA at typical and 54 uA at fast. The
   ``held_bar`` NAND of the latch now takes ``rep_en`` as a third input, so the
   latch is held reset and ``cmp_out`` low, and the ``held`` NAND has a third
   input tied high to keep both halves' stacks alike. The comparator draws
   1.2 to 1.8 nA while disabled.

Offset ramp stalled at one mismatch sample (``benches/comparator_offset.py``, slow)
   With the switched divider and the gated comparator clock, the slow offset
   ramp stopped with "Timestep too small" at one or two of 60 mismatch seeds,
   against none for the ungated cells. A 0.2 ns step cap, another
   ``reltol`` or trapezoidal integration each got through the same sample,
   so the stall is numerical. That one error now reruns the same ramp once at
   a 0.2 ns cap, announced on a comment line of the log. A second stall or
   any other error still fails the bench.

1.9 Model and characterisation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Deck size (``kazel/characterise.py``)
   The first characterisation deck carried the retimers and nine byte flops,
   2,210 devices, and took 186 CPU s for 20 ns. Nibble flops, each clocked by
   the phase before its slot (ph(i-1)), launch the serializer nibbles
   instead, and the deck holds about 1,200 devices.

Code 0 without a clean byte (``kazel/characterise.py``)
   The pads leave high impedance during the first byte of a stepped run, so
   code 0 had no clean byte. Code 0 is now held for two bytes.

Code carry inside an edge record (``kazel/model.py``, slow)
   At the slow corner a code carry moved the pad by 0.30 to 0.34 V for
   0.7 ns, inside records cut at bit boundaries. The records are now cut
   around each pad edge, 0.6 UI before and 2.0 UI after, and the codes change
   between them.

Equivalence by interpolation (``kazel/model.py``)
   The equivalence with the full driver came to 3.4 % of the swing, because
   the full run's 16 ps steps were interpolated linearly onto the record
   grid. It is now taken at the full run's own time points and gives 1.75 %
   at typical.

Stepped run of every code (``model`` bench)
   A run stepping through every code cost 19 to 27 CPU minutes a corner,
   twice the budget. The ``model`` and ``lane`` benches characterise the
   found codes in short runs, and the table of every code went to a bench of
   its own (``edges``), which no planted fault reruns.

Planted model faults (``signoff run``)
   Four slips were planted to move a model row before one was caught.
   Swapping the data pairs of the two sides makes replica A pull down, so
   calibration stops. Swapping the P side's main and post inputs leaves a pad
   unsettled at the end of its edge records, so the edge extraction stops.
   The sign-off counts a stopped bench as no catch. A half-unit bar drawn at
   the unit length moves the temperature ramp from 4.80 to 5.83 % at fast,
   but that row is a stretch row, which gates nothing. A post segment of
   ``driver.sp`` on the wrong thermometer bit moves the equivalence from 0.49
   to 8.58 % at typical, which no row holds. The records are in
   ``signoff/attempts/fault-model-1.md`` to ``-4.md``. Calibration absorbs
   the half-unit bar, so no impedance row sees it, and the slip is now
   caught by the trim linearity row of the ``driver`` bench.

Model refused a weak driver (``kazel/model.py``)
   The fifth slip, the segment's weight not passed to its core, leaves the
   weighted deck with one main and one post core: 600 ohm a pad at k = 0,
   and at k = 1 to 4 a post core as strong as the main one. The model
   stopped on it ("pad delays spread 0.01 to 0.52 UI"), because it scaled
   each record to its step, refused steps under 50 mV and placed each tap's
   records by that run's own pad crossings, which a pad that comes back one
   bit later does not give. A model that refuses every bad driver cannot
   judge one. Records are now kept in volts, refused only under the 10 mV
   far-end noise of the estimate, and placed by the crossings of the run at
   k = 0. The clean typical figures moved by under 0.2 mV, and the slip gave
   model eyes of 84.9, 79.6 and 88.5 mV at typical, slow and fast in that
   whole run (``signoff/attempts/fault-model-5.md``). With the records per
   slot it gives 115.3, 108.3 and 120.0 mV in the fault stage of the last
   whole CI run.

Equivalence limited by the time step (``model`` bench, fast)
   The weighted deck led the full driver by about 1.2 ps on every edge, 2.09 %
   of the swing at fast against the plan's 2 %. At a 5 ps step cap in both
   runs the lead fell under 0.2 ps and the difference to 0.01 %, so it came
   from the two netlists taking different steps under the 20 ps cap, not
   from the weighting. The bench now runs both sides of the equivalence at a
   10 ps cap and one byte shorter (13 ns), which gave 0.85 % at fast for
   about the CPU time of the old single full-driver run. The pair has since
   moved to the ``edges`` bench, and the runs at the found codes take the
   same 10 ps cap (see the composition note below).

Crossing offset from rounded delays (``lane`` bench)
   The model's mean rising less falling far-end crossing was -17.9, -12.4
   and -1.8 ps at typical, slow and fast, against the lane's -20.3, -17.2
   and -3.4 ps. Each record's delay was rounded to the 5 ps grid of the
   records, and the rising edges came from one serializer slot and the
   falling edges from another, so neither the fractional delay nor the
   difference between slots reached the eye. The runs at the found codes now
   send 1110000 four times from bit 8, so a rising and a falling pad edge
   fall in each of the four slots. Each record keeps its slot and its
   fractional delay, and every transition of a bit stream takes the record
   of its bit's slot and kind. In the whole CI run the model gave -20.08,
   -13.59 and -3.16 ps against the lane's -20.31, -17.23 and -3.43 ps, so
   typical and fast now agree within 0.3 ps, and slow is still 3.6 ps off.

Slow crossing offset against the lane (``model`` bench, slow)
   The lane's nibbles come from the 8:4 retimers, while the characterisation
   deck launches each serializer input from its own kit flop one UI ahead of
   its slot. At slow the lane's pads show slot 2's rises and slot 0's falls
   3 to 4.5 ps late, and the records put all four slots within 0.7 ps. A
   deck with the two retimers wired as in ``tx`` and the bytes launched on
   ``clkb`` gave the lane's slot pattern and moved the slow model from
   -13.59 to -14.26 ps, still 3.0 ps off, while typical and fast moved 0.3
   and 0.1 ps further from the lane. It raised the CPU of every edge run by
   about 55 %, so it was not kept. Split at its code step, the slow lane
   gives -16.4 ps at codes 10/10 and -18.4 ps at codes 9/9, so about 0.8 ps
   of the 3.6 ps comes from the step, which the model, built at the found
   codes alone, does not see. The rest is a common offset of rising against
   falling edges at the pads (-15.7 ps in the model with the retimers
   against -17.2 ps in the lane), which remains open in
   ``signoff/pending`` (``model-crossing-offset``).

Composition at the 20 ps step cap (``edges`` bench, typical)
   Taps 1 to 3 are composed linearly between the runs at k = 0 and k = 4. The
   first check against direct runs at the found codes put the composition
   2.38 % of the swing off at typical, against 1 %. The difference was not
   in the composition. At a 20 ps cap a pad edge sits on time steps up to
   2 % of the swing off its own waveform, and the direct and composed records
   took their steps at different places. The runs at the found codes now take
   a 10 ps cap, and the whole CI run gave 0.63, 0.81 and 0.44 % at typical,
   slow and fast, worst at tap 2. The stepped runs of every code keep the
   20 ps cap, which holds the table within its CPU budget.

Characterisation nibbles late for the complement mux (``lane`` bench, slow)
   With the two-polarity serializer the model's mean rising less falling
   crossing at slow came out at 13.3 ps against the lane's 1.7 ps, and its
   eye width at 0.943 against 0.972 UI, while typical and fast agreed within
   1.1 ps. In the characterisation deck each nibble came from a kit
   ``sg13g2_dfrbp_1`` clocked one UI ahead of its slot and loaded by both
   serializers, and at slow its edge took 216 ps from 20 to 80 %. The data
   crossed mid-rail only 93 ps before its slot opened, and the complement
   inverter then settled ``nb1`` 164 ps after the slot had opened, so the
   complement mux's rising edges followed the data and not the phase. The
   lane's retimers hand the nibble over about 170 ps ahead at slow with
   one serializer a retimer. The nibble flops are now clocked two UI ahead
   of their slot, with flops of their own for the post stream, and the model
   follows the lane's offset within 1.8 ps at every corner.

Latency room in bits at 2.5 Gb/s (``lane_2g5`` bench)
   A characterisation run left 3.5 UI of room for the pad's delay after its
   bit boundary. At 2.5 Gb/s and the slow corner the pads crossed 4.12 UI
   (1.65 ns) after their boundary, and the model refused the run. The delay
   is set by gates, not bits, so the room is 1.75 ns at every rate, which is
   3.5 UI at 2.0 Gb/s as before.

1.10 Driver bench
~~~~~~~~~~~~~~~~~

Cold operating point (``kazel/driver.py``)
   The driver deck's operating point took 318 Newton iterations with gmin
   stepping. KLU with ``gminsteps=0``, which leaves source stepping, brings
   it to 85 iterations and the deck from 86 s to 36 s. Continuation from one
   data state to the next failed, so each state has its own operating point.

1.11 Views
~~~~~~~~~~

IBIS waveforms at the trained tap (``views/ibis.py``)
   The [Rising Waveform] and [Falling Waveform] tables were the edges of the
   characterisation run at the trained tap, so an AMI model that applies the
   tap again would count it twice. Ending the last edge of a one-byte run
   also took three rules in turn before every corner gave whole records. The
   tables are now taken at k = 0 from the first clean rising and the first
   clean falling pad edge after the pads leave high impedance, whatever the
   pattern. Each ends where the next opposite crossing begins or at the end
   of the run, so a run's last edge needs no rule of its own.

Platform name of the executable (``views/ibis.py``)
   The first [Algorithmic Model] named the library for ``Linux_gcc_x86_64``.
   pyibis-ami 10.1 takes only 32 or 64 as the last field of the platform
   name, so it dropped the section with a warning, and the parsed model gave
   an empty ``dll_file`` and ``ami_file``. The line now reads
   ``Executable Linux_gcc_64 kazel_tx.so kazel_tx.ami``, and a test opens the
   kit from the .ibs alone, as a user would.

1.12 Whole CI run
~~~~~~~~~~~~~~~~~

Thirty minutes with the model fault (``.ci/run``)
   Planting the segment-weight slip added three ``model`` benches to the
   sign-off's fault stage, and the whole run on a clean clone took 2173 s
   against 1800. The fault stage runs each fault at two corners at a time,
   so the model fault came in two waves, each as long as one ``model``
   bench, whose equivalence pair ran after its five edge runs. Five changes
   brought it back, none to a circuit or a limit: the equivalence pair runs
   beside the edge runs, at k = 1 in place of the trained tap, which is 1 at
   every corner; the replica sweeps run one worker a
   temperature beside the comparator run; the edge runs are one byte long
   (records within 0.03 mV of the longer runs); the tests run beside the
   sign-off at a lower priority; and every run of the ``lane`` bench, not
   only its transient, runs at the lane's priority. A first try that lowered
   the priority of the ``driver`` and ``model`` benches as a whole starved
   a full-driver equivalence run past its 10-minute limit, and the runs'
   wall limit is now 20 minutes. The one-byte edge runs were held against
   the 17 ns runs of the same deck at typical, k = 0 and 1, cut by the
   model at the same delays: every record within 0.03 mV. The whole run then
   took 1388 s, and 1555 s in the last run before this note (fault stage
   539 s); wall and CPU times move with the machine's load. With the edge
   table of every code in a bench of its own and the half-leg slip moved to
   the ``driver`` bench, the whole run took 1296 s (fault stage 252 s), and
   1383 s and 9321 CPU s in the run after it.

CPU of the two-polarity serializer and the supply runs (``.ci/run``)
   The complement mux, the serializer bench's four runs with phase errors and
   the supply runs added about 2,100 CPU s to a whole run that had taken
   9,122 s (commit 417d65d), by the sums of the benches' own laps, past the
   180 CPU minutes that a run may take. The serializer bench lost a fifth run with ideal
   phases, the supply runs were cut to one period of the fixed pattern, the
   equivalence check takes the direct run at its tap as its weighted side in
   place of a run of its own, and the statistical eye's supply term moved
   from the ``model`` bench, which the model fault repeats at three corners,
   to the ``lane`` bench. The sign-off runs one bench a core at once, and
   each bench started five ngspice workers of its own. Sixteen runs of one
   deck at once on eight cores took 61 to 66 CPU s each against 50 to 54 s
   for eight at once and 55 s alone, so in the sign-off run each bench now
   takes a quarter of the cores as workers (two on eight cores).

CI time with the 2.5 Gb/s lanes (``.ci/run``)
   The three ``lane_2g5`` benches and the serializer's four runs a corner
   at 2.5 Gb/s took the whole run on a clean clone of commit 930bffc to
   2595 s and 244 CPU minutes, against 30 minutes and 180. Three trims went
   in first, each with its figures held: the lane's step cap from 16 to
   20 ps, the ``edges`` bench's found-code runs at one period, and fewer
   Newton iterations in the ``driver`` deck and the replica sweeps. Each
   bench then ran its ngspice runs one after another, to keep the machine
   near one run a core. That did not hold: the six lanes, two ``driver``
   runs, the serializer's four workers and four test workers ran together,
   the load average read 16.8 midway, and the same runs cost a fifth to a
   third more CPU than on a quiet machine. The sign-off starts its runs in
   the order of the locked rows, so the three ``edges`` runs came last and
   ran alone, one worker each, for ten minutes. Four changes followed,
   none to a circuit or a limit:

   * Every ngspice run of a whole check first takes one of the machine's
     cores, a lock file each (``kazel/cores.py``). The lane's runs take the
     first core that frees; every other run waits its turn in a queue. Each
     bench may then start up to five workers, which wait for a core rather
     than crowd one and fill the cores once the lanes end.
   * A run of the same deck on the same inputs is made once in a whole check
     and copied to the next run folder that asks (``kazel/runstore.py``).
     Its key is the deck with every file it names replaced by that file's
     contents, comment lines aside, down the include lines, with the files
     of its folder and the simulator. This takes in the calibration's
     replica and comparator runs, which every transistor bench at a corner
     starts with, and the edge runs at the found codes at taps 0 and 4,
     which the ``lane``, ``model`` and ``edges`` benches all take. The
     ``edges`` bench takes those at four periods again, as the model does,
     which left its composition figures as they were, and every transistor
     bench takes the same cells, so that the decks are the same to the byte.
     A fault that patches a cell changes the key, so its runs are its own.
   * The logic's floorplan went from 40 to 38 % utilisation. At 40 % the
     detailed router spent 260 of its 405 CPU s on three passes over two
     Metal3 spacing violations between the ``clkb`` pin and a VDD via stack
     of the core ring; at 38 % it ends clean after its third pass, in 130
     CPU s in the whole run of commit fc0d836.
   * The transmitter's sign-off takes a multiple of three slots, nine on
     eight cores, as its fault stage shares them among three faults; the
     model fault then runs its three corners at once rather than two and then
     one.

   With the first three the whole run of commit 089243e took 1827 s and 193
   CPU minutes. Its lanes ended 11 to 16 minutes in; one ``edges`` run asked
   for at 16 minutes got a core at 20 and ran alone to 25, and the model
   fault took 322 s in two waves. The queue and the slots answer those two
   tails: the whole run of commit fc0d836 took 1373 s and 164 CPU minutes,
   the spec group 1219 s and the fault stage 139 s, with every figure as
   before but the CPU times and the logic flow's. The same work costs more or
   less CPU with the machine's own speed: the ``edges`` bench's stepped runs
   took 20 to 26 % more CPU in the run of commit 089243e than in that of
   commit e56beed, and the lane transient at typical 463 CPU s in that run,
   398 in the run of commit fc0d836 and 419 alone on a quiet machine. The
   load of the check itself is not the cause: eight copies of a 12 ns cut of
   the lane deck at once took 76 to 83 CPU s each against 76 s alone, and in
   a mix of eight different decks the lane and serializer decks took what
   they did alone within 4 %.

Two cores (``.ci/run`` under ``taskset -c 0,1``)
   On a machine whose ``nproc`` reads 2, the whole run on a clean clone of
   commit 60b92f4 exited 2 after 4213 s. The drawn cells' sign-off ran
   beside the transmitter's with one slot of its own (``-j 1``, a quarter
   of the cores rounded down to one). The sign-off starts its DRC, LVS,
   extraction and bench checks side by side, and each tool run takes one of
   its ``-j`` slots before it starts. The serializer bench took the only
   slot, and its ngspice runs waited in the shared core queue behind the
   lanes until its 20-minute wall limit ran out. The DRC's three KLayout
   runs waited for that slot, so the DRC took 2085 s, where alone on two
   cores it takes 8 s (``signoff run signoff/serializer.toml --only drc``
   under ``taskset -c 0,1`` on an idle machine). The fix is in the order of
   the steps and not in the checks. On fewer than four cores the tests, the
   transmitter's sign-off and the drawn cells' sign-off run one after
   another with every core, the transmitter's sign-off takes one slot a
   core, and every bench starts one ngspice worker
   (``KAZEL_MODEL_WORKERS``, ``KAZEL_SERIALIZER_WORKERS``), so that a
   bench's time-out covers its own simulation. On four cores or more the
   steps stay side by side as before, and the drawn cells take at least two
   slots. On two cores the DRC still waited 340 s behind two corners of its
   bench in the run of commit ec2581f, within its limit.

Benches with runs of their own (``signoff run signoff/kazel.toml``)
   With the store of runs removed, every bench makes each calibration and
   each edge run at the found codes that it uses. The transmitter's sign-off
   alone then took 11,303 CPU s (188 CPU minutes) on commit 7216d50, run
   with three slots and one worker a bench on an otherwise lightly loaded
   machine: ``lane`` 2832 s, ``lane_2g5`` 2676, ``edges`` 2419, ``driver``
   1150 in 20 runs, ``model`` 800, ``flow`` 248, ``logic`` 74, and the
   fault stage 1085. Each lane bench spends about 27 CPU s on calibration,
   290 on its edge and supply runs and 600 on the lane and the search
   window. Three trims followed, each with its figures held:

   * The ``edges`` bench runs one period of the fixed pattern at every tap
     at the found codes, since the composition is checked only on the slots
     that the taps between reach. Composition read 0.5895 % at typical with
     one period and with four.
   * Away from its corner's own supply and temperature, and under mismatch,
     the ``driver`` deck holds the two transition states alone, which give
     the impedance, because no other row reads those runs. The deck took
     16.6 CPU s against 30.0 at typical.
   * The weighted segment copy joins the extraction's parallel fingers (the
     same nodes, model and sizes, a MOSFET also with drain and source
     exchanged) into one device of summed m, 282 devices against 410. An
     edge run at tap 4 took 98 CPU s against 111 with the pads within
     10 pV, and the lane at typical and 2.0 Gb/s gave every printed figure
     to its last digit; at 2.5 Gb/s the eye moved 0.02 %.

   A 25 ps step cap in the lanes took 23 and 31 % less CPU at typical, but
   the pads' common mode read 2.2 and 2.9 % lower than at 20 ps, because the
   coarser step misses its narrow peaks, so it was not kept.

   With the three trims and the balanced pre-driver, the whole CI run of
   commit e2e47c5 took 1530 s and 194 CPU minutes on 8 cores, over the
   180 CPU minutes of the plan. The lane benches took 834 to 879 CPU s a
   corner by their laps (calibration about 25, edge and supply runs 249 to
   303, lane and search window 452 to 568).

   With the edge table whole at slow again, the replica on weighted copies
   in the lane and the lighter legs, the whole CI run of commit 15ada01 took
   1468 s and 186 CPU minutes on 8 cores, and those of commits bdfc39e
   and c184602, the same work, 1320 s and 167 and 1489 s and 182. By the laps of the first ``lane``
   took 2052 CPU s, ``lane_2g5`` 1784, ``edges`` 2250 (705 at slow),
   ``driver`` 943 in 20 runs, ``model`` 763 and the fault stage 947, and the
   serializer bench 1332. Looser Newton tolerances (``reltol=2e-3``, as in
   the lanes) on an edge run at tap 4 took 89 CPU s, as the default did, so
   they were not taken into the characterisation decks.

   With the column's straps and resistance, the whole CI run of commit
   6e6ecdb took 1762 s and 216 CPU minutes (``lane`` 2344 CPU s by its laps,
   ``lane_2g5`` 2057, ``edges`` 2737, ``model`` 807, ``driver`` 1043). The
   change does not account for the rise. The typical lane deck of commit
   35584b3, before the straps, and that of the straps' lane run, run side by
   side on this machine, took 484.5 and 473 CPU s for 19,066 and 19,088
   Newton iterations, against 400 s for the former in the run of commit
   15ada01.

Replica on weighted copies in the lane (``lane`` bench, typical)
   The replica's two segments were the extraction's own, 722 of the lane's
   2,660 transistors, although the lane carries no mismatch and the replicas
   are off outside the search window. The lane and search-window runs now
   place them as the weighted copy at weight 1, the segment with its
   parallel fingers joined (516 transistors). Run side by side on the same
   inputs at typical, the lane deck took 439 against 472 CPU s with its
   waves within 0.4 uV, and the search-window deck 55 against 76. The lane
   bench then printed every figure of the whole CI run of commit b753fde to
   its last digit but the search's input error, which stays below 10 fV.

Stepped edge runs at slow behind the balanced pre-driver (``edges`` bench, slow)
   A record was refused when ctlreg's outputs moved inside it, although a
   code passes the segment's code gating and its legs' gates before it
   reaches the pads. Behind the balanced pre-driver the data edges reach
   the pads sooner than before, and at slow ctlreg then moved 40 ps before
   every falling record ended. With the byte one bit earlier the move from
   code 14 to 10 reached the pads 0.2 ns into the next rising record, whose
   start moved 6.4 mV against the 5.7 mV allowed. No whole-bit placement
   served both, so the ``edges`` bench stopped at slow. The records are now
   checked against the code lines of each segment copy, behind its code
   gating, which the weighted deck writes. A line passes at most three gates
   to its legs and the data five from the mux output, so a record spans the
   lines from its lead before the mux output's crossing to its end at the
   pads. At slow the lines move 117 to 292 ps after ctlreg, 125 ps after the
   falling record ends and 302 ps before the next rising record's span
   (table run at tap 0 of the ``edges`` bench, slow). Every corner holds all
   16 codes, with the composition and equivalence figures of the whole CI run
   of commit e2e47c5 (0.725 and 0.287 % at slow).


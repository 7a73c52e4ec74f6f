.. ============================================================================
.. design_review.rst       KAZEL design review findings and coverage
.. ============================================================================

KAZEL design review
===================

1. Findings
-----------

The plan was checked against the specification before design work, by
working concrete cases through it by hand. A second reading of the plan and
the specification added five cases (R2-1 to R2-5). Each finding is listed below
with its failing case, its severity, the fix and the test or run that covers
it. A finding whose covering part is not built yet says so, and its case
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The pull-down search stepped the same way as the pull-up, which is
       positive feedback through ``calmid``. The slow corner ran to code 0
       and left 62 ohm.
     - fatal
     - The two searches step in opposite directions.
     - Not built yet: the ``zcal`` logic, its cocotb case on a plant from the
       replica DC runs, and the ``driver`` bench's impedance row.
   * - DR-2
     - With 70 % rppd legs the slow corner needed code 13.7 to 16, outside
       the window, and the search could time out at 62 to 67 ohm.
     - fatal
     - Legs of at least 85 % rppd, calibrated codes within 2 to 12 at the
       locked corners and 1 to 14 at the crossed corners.
     - ``benches/segment_codes.py`` at the three corners and both
       temperature ends (section 2). The ``driver`` bench is not built yet.
   * - DR-3
     - A search that stops at the first flip lands up to one LSB past the
       target, and the budget summed to 55.1 ohm.
     - serious
     - Half-weight leg in each replica half, comparator offset sigma at most
       2.5 mV, separate pull-up and pull-down budgets.
     - Half-weight legs are in ``segment`` (``hpu``, ``hpd``). The rows
       ``impedance`` and ``impedance_mismatch`` need the ``driver`` bench,
       which is not built yet.
   * - DR-4
     - A target between codes 7 and 8 dithered the applied code, and a carry
       could pass through 0000 or 1111 for about 100 ps.
     - serious
     - Two agreeing searches before a step, and ``ctlreg`` retimes every
       driver control on one ``clkb`` edge.
     - The lane run steps both codes 7 to 8 at a byte boundary mid-pattern
       with ``prbs7_typical`` holding. The logic case is not built yet.
   * - DR-5
     - An open or shorted Rext let replica B and the pull-down walk off.
     - serious
     - End code or 64 decisions without a flip sets ``cal_timeout`` and
       freezes the applied codes. Replica B takes the applied pull-up code.
     - Replica B's pull-up is wired to the applied code (``replica``). The
       logic cases are not built yet.
   * - DR-6
     - The byte-clock divider had no reset, so the PRBS passed or failed by
       the start-up state.
     - serious
     - ``clkbuf`` has ``rstb``, held at start, and the bench launches bytes
       from kit flip-flops on ``clkb``.
     - ``benches/clkbuf_reset.sp`` starts the divider from both states
       (section 2), and the lane runs.
   * - DR-7
     - The energy table left out the opposing post segments and the biased
       replicas.
     - minor
     - Corrected energy budget.
     - Row ``energy`` in the lane run, typical corner.
   * - DR-8
     - Two stretch rows had no bench.
     - minor
     - The ramp goes to the ``model`` bench and the AMI comparison to the
       ``lane`` bench.
     - Not built yet.
   * - R2-1
     - Bring-up could enable the driver at the reset codes, because an
       applied code moves one LSB per two agreeing searches.
     - serious
     - With the driver off, the applied pull-up is stepped to its result
       before the pull-down search, then the pull-down. The driver is
       enabled only when both applied codes equal their results.
     - Rule in the logic description (section 3). Not built yet.
   * - R2-2
     - A good pull-down search cleared the time-out of an open Rext.
     - serious
     - One time-out flag per half, cleared only by a flip in that half's
       search. ``cal_timeout`` is their OR, and both applied codes freeze
       while the pull-up flag is set.
     - Rule in the logic description (section 3). Not built yet.
   * - R2-3
     - A comparator built to 4 mV offset sigma broke the 2.5 mV budget.
     - serious
     - The comparator's rule is an offset sigma of at most 2.5 mV. Its input
       pair is 40 um by 0.6 um and its latch devices 8 um by 0.5 um, which
       gives 1.58 mV at the slow corner.
     - ``benches/comparator_offset.py``, 20 mismatch samples at the slow
       corner (section 2).
   * - R2-4
     - With typical at code 7 and a 4 % LSB, the slow corner was estimated to
       need code 14 or more and time out on a healthy die.
     - none
     - No change. The estimate assumed a larger transistor share than the
       legs have (8 to 10.5 %). The slow corner calibrates at code 10 (about
       10.4), and 11.5 with a 4 % calibration error. The fast corner's LSB of
       4.4 % is budgeted.
     - ``benches/segment_codes.py`` at the three corners and at -40 C and
       125 C (section 2).
   * - R2-5
     - The capture edge of ``ctlreg`` was undefined, and the control ports
       had no input timing.
     - serious
     - ``ctlreg`` captures on the rising edge of ``clkb`` that follows the
       launch. The control ports get setup and hold constraints against that
       edge in the SDC.
     - The lane run launches codes on one ``clkb`` rising edge and captures
       on the next. The SDC is not built yet.

2. Covering runs
----------------

The following table gives the runs that cover the findings so far, with
their figures. Every run is on transistor schematics with estimated wire
loads.

.. list-table::
   :header-rows: 1
   :widths: 12 38 50

   * - Finding
     - Run
     - Result
   * - DR-6
     - ``benches/clkbuf_reset.sp`` at typical, slow and fast, divider
       started low and high with ``rstb`` held until 6 ns
     - The first ``clkb`` edge comes at the same time from both starts
       (0.001, 0.003 and 0 ps apart). Without reset the two starts are
       2000 ps apart, so the start state does take hold.
   * - DR-2, R2-4
     - ``benches/segment_codes.py`` at typical, slow and fast, and at the
       typical process at -40 C and 125 C
     - Calibrated codes 7, 10 and 4, and 7 and 8. Every leg keeps at least
       89.5 % of its resistance in rppd.
   * - R2-3
     - ``benches/comparator_offset.py --corner slow --samples 20``
     - Offset sigma 1.58 mV and mean 0.31 mV at the slow corner. At
       typical, 1.61 mV over 10 samples.
   * - DR-4, DR-7
     - ``benches/lane.py`` under ``signoff run``, typical corner
     - No errors in 137 bits at typical (136 and 137 at slow and fast), with
       both codes stepping 7 to 8 through a carry mid-pattern. Energy
       9.78 pJ/bit at typical with both replicas biased.

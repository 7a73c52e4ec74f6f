.. ============================================================================
.. design_review.rst       KAZEL design review findings and coverage
.. ============================================================================

KAZEL design review
===================

1. Findings
-----------

The plan was checked against the specification before design work, by
working concrete cases through it by hand (DR-1 to DR-8). A second reading of
the plan and the specification added five cases (R2-1 to R2-5). The first
transistor lane was then reviewed with its netlists, its bench and the
waveforms of one whole sign-off run, and the changed plan was read once more
(R3-1 to R3-10). The crossed-corner runs of the block benches found one more
fault (R4-1), and the first extraction of the drawn serializer one more
(R5-1).

Each finding is listed below with its failing case, its severity, the fix and
the test or run that covers it. Test names are those of ``tests/test_*.py``
and of the cocotb cases in ``tests/logic/logic_cases.py``. A case whose
covering part is not built yet stands in ``signoff/pending``.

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
     - The ``logic`` bench cases ``bring_up_typical``, ``bring_up_slow`` and
       ``bring_up_fast`` on plants from the replica DC runs, and the
       ``driver`` bench's ``impedance`` row at every corner and both
       temperature ends. The planted fault
       ``tests/faults/logic_pulldown_sense.patch`` is caught by the
       ``logic`` bench.
   * - DR-2
     - With 70 % rppd legs the slow corner needed code 13.7 to 16, outside
       the window, and the search could time out at 62 to 67 ohm.
     - fatal
     - Legs of at least 85 % rppd, calibrated codes within 2 to 12 at the
       locked corners and 1 to 14 at the crossed corners.
     - ``benches/segment_codes.py``, the codes printed by the ``driver``
       bench at every corner and temperature end, and the crossed-corner
       runs of ``benches/crossed.py``, which state the window on the
       unrounded target (1.0 to 14.0).
   * - DR-3
     - A search that stops at the first flip lands up to one LSB past the
       target, and the budget summed to 55.1 ohm.
     - serious
     - Half-weight leg in each replica half, comparator offset sigma at most
       2.5 mV, separate pull-up and pull-down budgets.
     - The ``driver`` bench's ``impedance`` row at every corner and both
       temperature ends, which catches the planted fault
       ``tests/faults/driver_trim_bits_swapped.patch``. The row
       ``impedance_mismatch`` (ten mismatch samples with the untrimmed
       comparator) gave 48.92 to 51.41 ohm.
   * - DR-4
     - A target between codes 7 and 8 dithered the applied code, and a carry
       could pass through 0000 or 1111 for about 100 ps.
     - serious
     - Two agreeing searches before a step, and ``ctlreg`` retimes every
       driver control on one ``clkb`` edge.
     - The ``logic`` bench cases ``boundary_no_dither`` and
       ``temperature_ramp`` (one LSB a step, on word boundaries only), and
       the ``lane`` bench at each corner, which steps both codes one LSB at
       byte 10 under the PRBS rows.
   * - DR-5
     - An open or shorted Rext let replica B and the pull-down walk off.
     - serious
     - An end code or 64 decisions without a flip sets ``cal_timeout`` and
       freezes the applied codes. Replica B takes the applied pull-up code.
     - The ``logic`` bench cases ``open_rext_bring_up``,
       ``short_rext_bring_up``, ``open_rext_in_operation``,
       ``short_rext_in_operation`` and ``decision_limit``.
   * - DR-6
     - The byte-clock divider had no reset, so the PRBS passed or failed by
       the start-up state.
     - serious
     - ``clkbuf`` has ``rstb``, held at start, and the bench launches bytes
       from kit flip-flops on ``clkb``.
     - ``benches/clkbuf_reset.sp`` starts the divider from both states, and
       the PRBS rows of the ``lane`` bench at each corner.
   * - DR-7
     - The energy table left out the opposing post segments and the biased
       replicas.
     - minor
     - Corrected energy budget.
     - Row ``energy`` of the ``lane`` bench at typical, with the found codes,
       the trained tap and both replicas biased at the applied codes.
   * - DR-8
     - Two stretch rows had no bench.
     - minor
     - The ramp goes to the ``model`` bench and the AMI comparison to the
       ``lane`` bench.
     - The ``model`` bench prints ``ramp_impedance_error_pct`` (row
       ``impedance_ramp``) and the ``lane`` bench ``ami_eye_ratio`` (row
       ``ami_agreement``).
   * - R2-1
     - Bring-up could enable the driver at the reset codes, because an
       applied code moves one LSB per two agreeing searches.
     - serious
     - With the driver off, the applied pull-up is stepped to its result
       before the pull-down search, then the pull-down. The driver is
       enabled only when both applied codes equal their results.
     - Rule in section 6.3 of KAZEL 2.0 Gb/s SST transmitter. The
       ``logic`` bench cases ``bring_up_typical``, ``bring_up_slow`` and
       ``bring_up_fast`` check that ``en`` rises only at equal codes.
   * - R2-2
     - A good pull-down search cleared the time-out of an open Rext.
     - serious
     - One time-out flag per half, cleared only by a flip in that half's
       search. ``cal_timeout`` is their OR, and both applied codes freeze
       while the pull-up flag is set.
     - Rule in section 6.3 of KAZEL 2.0 Gb/s SST transmitter. The
       ``logic`` bench cases ``open_rext_in_operation`` and
       ``short_rext_in_operation``.
   * - R2-3
     - A comparator built to 4 mV offset sigma broke the 2.5 mV budget.
     - serious
     - The comparator's rule is an offset sigma of at most 2.5 mV. Its input
       pair is 40 um by 0.6 um and its latch devices 8 um by 0.5 um.
     - ``benches/comparator_offset.py`` at the slow corner, and at the
       crossed corners through ``benches/crossed.py`` (see R4-1).
   * - R2-4
     - With typical at code 7 and a 4 % LSB, the slow corner was estimated to
       need code 14 or more and time out on a healthy die.
     - none
     - No change. The estimate assumed a larger transistor share than the
       legs have (8 to 10.5 %). The slow corner calibrates at code 10, and
       11.5 with a 4 % calibration error. The fast corner's LSB of 4.4 % is
       budgeted.
     - ``benches/segment_codes.py`` at the three corners and at -40 C and
       125 C, the ``driver`` bench's codes, and the crossed-corner runs.
   * - R2-5
     - The capture edge of ``ctlreg`` was undefined, and the control ports
       had no input timing.
     - serious
     - ``ctlreg`` captures on the rising edge of ``clkb`` that follows the
       launch. The control ports get setup and hold constraints against that
       edge in the SDC.
     - The ``lane`` bench launches codes on one ``clkb`` rising edge and
       captures on the next. ``flow/kazel_logic.sdc`` holds every control
       port to a 0.3 ns output delay (setup) and -0.2 ns (hold) against the
       next rising ``clkb`` edge, and the ``flow`` bench times the routed
       logic at the slow and fast corners with a 5 % derate.
   * - R3-1
     - The eye width counted phases at any threshold, not at 0 V, so a lane
       with a 100 mV offset or unequal edges still printed nearly 1 UI.
     - serious
     - Width from interpolated zero crossings around the sampling phase,
       which lies between the crossing clusters (``kazel/measure.py``,
       ``eye``).
     - ``test_offset_narrows_the_width`` and
       ``test_unequal_rising_and_falling_crossings``, each in both orders,
       and ``test_late_edge_moves_the_sampling_phase_its_way``.
   * - R3-2
     - The lane took 1,645 to 1,805 CPU s a corner, and CI 33 to 40 minutes
       against 30.
     - serious
     - The lane transient at most 15 CPU minutes a corner with its figures
       within 1 % of a 10 ps reference. A 16 ps step cap, looser Newton
       tolerances and the merged view of the driver
       (``circuits/driver_merged.sp``).
     - The ``lane`` bench prints ``lane_ngspice_cpu_s`` at every corner. The
       comparison with the 10 ps run is recorded in
       ``signoff/attempts/lane-cpu-1.md`` to ``lane-cpu-4.md``, and
       ``test_merged_driver_holds_the_full_driver_levels`` holds the merged
       view to the twelve segments.
   * - R3-3
     - Eighty full-driver runs a corner took over an hour, repeated by three
       benches.
     - serious
     - A characterisation deck of one main segment of weight 12 - k and one
       post segment of weight k (``kazel/characterise.py``), checked against
       the full driver.
     - The equivalence check printed by the ``model`` bench at every corner
       (``equivalence_pct``), and ``test_weights_follow_the_tap`` and
       ``test_no_post_segment_at_tap_zero``.
   * - R3-4
     - The lane ran codes 7 then 8 at every corner, so the slow eye belonged
       to a driver at 57 ohm a side.
     - serious
     - The lane takes the codes that the logic finds at its corner and the
       tap that the model trains.
     - The ``lane`` bench at each corner prints the codes, the step byte and
       the tap it used, beside the ``prbs7_errors``, ``eye_height`` and
       ``eye_width`` rows.
   * - R3-5
     - ``make lane`` wrote its own corner header.
     - minor
     - The main job runs the bench through the sign-off.
     - ``make lane``, which runs ``signoff sim signoff/kazel.toml lane
       --corner $(CORNER)``.
   * - R3-6
     - The pad common mode moved 83 to 89 mV with no figure.
     - minor
     - The lane bench prints the peak-to-peak pad common mode and the mean
       offset between rising and falling far-end crossings.
     - ``pad_common_mode_pp_mv`` and ``crossing_offset_ps`` from the ``lane``
       bench at each corner (no limit), and
       ``test_common_mode_swing_known_answer`` and
       ``test_edge_offset_sign_and_size``.
   * - R3-7
     - The model's sampling phase was the first point of a height plateau,
       one grid step from the last crossing.
     - serious
     - The sampling phase is the midpoint between the two crossing clusters,
       in one piece of code for the lane and the model.
     - ``test_height_plateau_off_the_crossing_midpoint``.
   * - R3-8
     - The characterisation cost twice its budget, three times a corner.
     - serious
     - The benches characterise the found codes at all five taps in short
       runs. The table of every code is a make target (``make edges``).
     - The CPU time that each bench prints (section 2).
   * - R3-9
     - A pull-down target of 14.3 timed out, and a target of 14.7 reported
       15 with no flag.
     - minor
     - A search that would step past 0 or 15, or reports 0 or 15, sets the
       flag. The usable codes are 1 to 14, and the crossed-corner window is
       stated on the unrounded target, 1.0 to 14.0.
     - The ``logic`` bench cases ``target_14p3``, ``target_0p7`` and
       ``target_14p7``, and the crossed-corner runs of
       ``benches/crossed.py``.
   * - R3-10
     - ``ctlreg`` had no reset, so the pads could drive an unknown code
       during reset.
     - minor
     - ``ctlreg`` takes ``rstb``, clears ``en`` and holds both codes at 0111
       while it is low (``circuits/ctlreg.sp``).
     - ``benches/ctlreg_reset.py`` from both states of ``en``, and
       ``test_pads_high_impedance_until_en`` and
       ``test_forced_start_took_hold``.
   * - R4-1
     - At ss, 1.14 V and -40 C the select gates of ``calref`` were 24 kohm,
       so ``vin`` did not settle within a strobe. The offset sigma was
       2.72 mV and the decision run did not finish.
     - serious
     - The select gates are six times wider (about 4 kohm).
     - ``benches/comparator_offset.py`` at the four crossed corners,
       run by ``benches/crossed.py`` (``make crossed``) with ten mismatch
       samples and a decision within 2 ns at 1 mV.
   * - R5-1
     - On the first drawn serializer the extracted ``qb`` lagged ``q`` by
       9.2 ps at typical and 11.3 ps at slow, over the plan's 10 ps, because
       both pass-gate ties ran beside the ``ca`` strap (5.9 fF on ``ca``
       against 2.9 fF on ``ta``).
     - minor
     - Each tie takes the channel track next to its own rail. No size
       changed.
     - The ``serializer`` bench of ``signoff run signoff/serializer.toml``
       on the extracted netlist (skew 0.48, 1.91 and 1.07 ps), and the
       ``lane`` bench on the extracted serializer.

2. Covering runs
----------------

Every run below is on transistor schematics with estimated wire loads, or on
the RTL in Icarus. The following table gives the runs that cover the
findings, with their figures.

.. list-table::
   :header-rows: 1
   :widths: 12 38 50

   * - Finding
     - Run
     - Result
   * - DR-1, DR-4, DR-5, R2-1, R2-2, R3-9
     - ``signoff sim signoff/kazel.toml logic``, 19 cocotb cases and the
       reset test
     - ``failures = 0``, ``tests = 20``, ``reset_unknowns = 0``. Bring-up
       on the typical, slow and fast plants gives codes 7/7, 10/10 and
       4/4. Open and shorted Rext end in ``cal_timeout`` with the codes
       frozen at 7 while good pull-down searches ask for 9. Targets of 14.3
       and 0.7 give codes 14 and 1, and 14.7 times out. The boundary plant
       does not dither, and the -40 to 125 C ramp steps 7/7 to 8/8 one LSB
       at a time on word boundaries.
   * - DR-1
     - ``logic`` bench with ``tests/faults/logic_pulldown_sense.patch``
       (pull-down search with the pull-up sense)
     - Caught, 11 cases fail.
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
   * - DR-1, DR-2, DR-3
     - ``driver`` bench (``benches/transmitter.py driver``): replica and
       comparator runs, the RTL bring-up in Icarus on the replica plant,
       then the twelve-segment driver at the found codes
     - Codes and impedance at every corner and temperature end as in the
       table below. De-emphasis 9.53 dB at k = 4, return loss 17.1 to
       17.6 dB, pad capacitance 204.7 fF at typical.
   * - DR-3
     - ``driver`` bench with ``tests/faults/driver_trim_bits_swapped.patch``
       (N side pull-up trim bits 2 and 3 swapped), typical
     - Caught by the ``impedance`` row, with the N pad pulling high at
       43.9 ohm.
   * - DR-2, R2-3, R2-4, R3-9, R4-1
     - ``benches/crossed.py``, the shortest bench of each block at ss,
       1.14 V, -40 C, at ff, 1.14 V, 125 C, at ss with bcs passives and at
       ff with wcs passives
     - Unrounded targets, pull-up over pull-down, 9.45/9.20, 5.01/5.63,
       6.01/5.97 and 8.45/8.60, all within 1.0 to 14.0. At ss and -40 C the
       comparator offset sigma was 2.72 mV and its decision run did not
       finish. With the wider select gates it is 1.48 mV, and the decision
       takes 1.5 ns.
   * - R2-3
     - ``benches/comparator_offset.py --corner slow --samples 20``
     - Offset sigma 1.58 mV and mean 0.31 mV at the slow corner. At
       typical, 1.61 mV over 10 samples.
   * - DR-4, DR-6, DR-7, R2-5, R3-4, R3-6
     - ``lane`` bench (``benches/transmitter.py lane``) at each corner, at
       the codes that the logic finds and the tap that the model trains,
       with both codes stepped one LSB at byte 10 (7 to 8, a carry, at
       typical)
     - The PRBS, eye and energy rows, the codes and tap used, the pad common
       mode and the crossing offset, as printed by the bench at each corner.
   * - R3-2
     - Lane transient at typical, 16 ps step cap, ``.option reltol=2e-3
       vntol=1e-5 abstol=1e-10``, on ``circuits/driver_merged.sp`` (the
       eight main segments as one of weight 8)
     - 741 CPU s against 970 s for the twelve-segment driver over 77 ns,
       every figure within 0.01 % of it and within 1 % of the 10 ps
       reference. The bench runs 78 ns.
   * - R3-3, R3-8
     - ``model`` bench (``benches/transmitter.py model``), the found codes
       characterised at all five taps in short runs
     - 527, 505 and 590 CPU s at typical, slow and fast for the five edge
       runs and the equivalence pair beside them, in the whole run of the
       README. Equivalence with the full driver at k = 1 0.49, 0.02 and
       1.25 % of the swing. Tap 1, eye 597.7 mV and 0.955 UI at typical. A
       stepped run of every code took 19 to 27 CPU minutes a corner, so it
       is left to ``make edges``.
   * - R3-10
     - ``benches/ctlreg_reset.py`` at typical, ``ctlreg`` started enabled
       and disabled
     - From an enabled start the pads pass 18.4 mA at t = 0 and are
       released within 1.43 ns, then hold 0.42 uA until ``en`` is captured.
       From a disabled start they hold 0.34 uA. The codes are held at 0111.
   * - DR-8
     - ``model`` bench, -40 to 125 C ramp under background calibration
     - ``ramp_impedance_error_pct`` 3.48, 2.40 and 4.80 % at typical, slow and fast.

The next table gives the codes and the single-ended impedance, both sides
high and low, that the ``driver`` bench found at each corner.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Corner
     - Codes, pull-up / pull-down
     - Impedance (ohm)
   * - typical, 25 C
     - 7 / 7
     - 50.67 to 50.91
   * - typical, -40 C
     - 7 / 7
     - 50.09 to 50.30
   * - typical, 125 C
     - 8 / 8
     - 49.99 to 50.26
   * - slow
     - 10 / 10
     - 51.48 to 51.53
   * - slow, -40 C
     - 10 / 10
     - 49.30 to 49.72
   * - fast
     - 4 / 4
     - 51.24 to 51.62
   * - fast, 125 C
     - 5 / 6
     - 49.38 to 50.38

The ``impedance_mismatch`` row ran ten mismatch samples at the typical corner
(``signoff sim signoff/kazel.toml driver --samples 10``), with 48.92 to
51.41 ohm over the 40 impedances. In the whole sign-off run by ``bash
.ci/run`` the AMI comparison of DR-8 gave 1.016, 1.035 and 1.037 at typical,
slow and fast, and the ``flow`` bench timed the SDC of R2-5 with a worst
setup slack of 0.699 ns and a worst hold slack of 0.062 ns.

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
(R5-1). The whole specification was then reviewed against the built design,
with its netlists, benches, model and logic, the waveforms of one whole
clean-clone sign-off run and two 40 ns typical lane runs made for it, one with
a supply for each block and one with a package on the supply (R6-1 to R6-8,
and three findings without a number, listed here as R6 half leg, R6 crossed
corner and R6 IBIS kit). The plan changed after that review was read once more
by hand against the specification, the measured figures and the netlists
(R7-1 to R7-5). The built design was reviewed once more, with the waveforms
of one clean-clone run, the IBIS-AMI kit and a what-if of the serializer and
retimer at 2.5 Gb/s (R8-1 to R8-11), and the plan changed after it was read
again (R9-1 to R9-7). A whole run on a machine of two cores found one more
fault (R10-8). The drawn segment and the 2.5 Gb/s rate were reviewed with the
waveforms of a clean-clone run and the slow 2.5 Gb/s lane probed stage by
stage (R10-1 to R10-7), and the changed plan was read once more (R11-1 to
R11-5). A DC run of the drawn column with its wire resistance found one more
fault (R12-1).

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
     - The equivalence check printed by the ``edges`` bench at every corner
       (``equivalence_pct``, at most 2 % or the bench fails), and
       ``test_weights_follow_the_tap`` and ``test_no_post_segment_at_tap_zero``.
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
     - The ``model`` and ``lane`` benches characterise the found codes in
       short runs. The table of every code is the ``edges`` bench (see R7-4).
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
   * - R6-1
     - The lane runs on an ideal supply and the IP has no decoupling. With
       0.5 nH and 0.2 ohm a rail and 100 pF at 1 ohm on the die, the rail
       moved 114 mV peak to peak and the typical eye width fell from 0.947
       to 0.834 UI.
     - serious
     - A package model of 0.1 nH and 50 mOhm on each rail in the lane, a
       damped on-die ``decap`` cell and the rail held within 30 mV (row
       ``rail_ripple``).
     - Row ``rail_ripple`` in the ``lane`` bench at every corner (21.1 /
       17.9 / 23.9 mV against 30 mV), the ``decap`` bench
       (``benches/decap.sp``), and ``tests/test_lane_standins.py`` and
       ``tests/test_decap.py``. The ``supply`` bench gives the supply
       sensitivity at every corner, and the ``model`` bench takes it into
       the statistical eye.
   * - R6-2
     - The serializer's single mux puts its edge asymmetry into the
       differential. The offset is already -21.3 ps at ``m``/``mb`` and
       -20.7 ps at the far end at typical, 20 of the 28 ps of crossing
       spread, and no static trim holds it over the corners.
     - serious
     - A second, identical mux of the complement nibble drives ``qb``, and
       row ``duty_cycle_distortion`` holds the far-end offset within 5 ps.
     - Row ``duty_cycle_distortion`` in the ``lane`` bench at every corner
       (1.9 / 1.7 / 1.2 ps against plus or minus 5 ps), and
       ``crossing_offset_ps`` of the ``serializer`` bench on the extracted
       cell with the phase errors (at most 1.2 ps).
   * - R6-3
     - Energy is 2.6 times the full-swing floor. The output legs take 3.91
       pJ a bit, pre-drivers and gate drivers 3.15 and the replicas 1.19.
     - serious
     - Replicas biased only around searches, the tap rule of R6-4, a lighter
       spine and gate drivers, and stretch row ``energy_budget`` at 6.5 pJ.
     - The ``lane`` bench prints the energy of each supply group beside the
       total and stops when they differ by more than 1 %
       (``test_split_on_standins_sums_to_the_total``,
       ``test_split_off_the_total_fails``); row ``energy_budget``.
   * - R6-4
     - Training takes the tallest eye, k = 1, 1.9 % taller than k = 0 at
       typical, at about 0.74 pJ a bit more.
     - minor
     - The smallest k whose eye at 1e-12 is within 5 % of the best tap's in
       height and width.
     - ``test_smallest_tap_within_the_margin_is_taken`` and the other tap
       rule tests of ``test_model.py``; the ``model`` bench prints the eye at
       1e-12 of every tap and the tap taken.
   * - R6-5
     - The error-rate estimate of 10^-183.8 was a Gaussian tail about 29
       sigma out on a noiseless waveform with no supply, clock or phase
       error, and there was no bathtub. The midpoint is not the best phase.
     - serious
     - A statistical eye weighted by 4-bit patterns with a stated budget
       (5 ps rms random jitter, the 5 ps phase quadrature error as a
       dual-Dirac, a supply term held at zero until the package model
       exists, 10 mV rms far-end noise), its eye height and width at 1e-12,
       and a bathtub (``kazel/stateye.py``).
     - The ``model`` bench prints ``eye_height_1e12_mv``,
       ``eye_width_1e12_ui`` and ``ber_log10_estimate`` at every corner and
       writes ``model/bathtub.json``, with no limit on them.
       ``tests/test_stateye.py``, among them
       ``test_bounded_jitter_is_a_dual_dirac``,
       ``test_weakest_occurrence_of_a_pattern_counts_in_both_orders`` and
       ``test_best_phase_follows_the_slow_edge_either_way``.
   * - R6-6
     - Each record's delay was rounded to the 5 ps grid, and rising and
       falling edges came from one slot each, so the model's crossing
       offsets were -17.9 / -12.4 / -1.8 ps against the lane's -20.3 /
       -17.2 / -3.4 ps.
     - minor
     - Fractional delays, and a rising and a falling edge in each of the
       four slots, each transition placed with the record of its bit's slot
       and kind.
     - ``test_each_bit_takes_the_edge_of_its_slot``,
       ``test_placed_keeps_a_fractional_delay``,
       ``test_lane_places_a_fractional_record_delay`` and
       ``test_fixed_run_keeps_each_slot_at_its_own_delay`` in
       ``tests/test_model.py``, and ``model_crossing_offset_ps`` beside
       ``crossing_offset_ps`` in the ``lane`` bench at every corner, with no
       limit.
   * - R6-7
     - The bench phases are ideal where the architecture is most sensitive.
       The serializer bench drives its phases straight from kit buffers and
       showed -11.2 ps at ``q``/``qb`` against -21.3 ps in the lane.
     - minor
     - The serializer bench runs with 5 ps of quadrature error and 2 % of
       duty error, through ``clkbuf`` as the lane does.
     - The ``serializer`` bench of ``signoff/serializer.toml`` at every
       corner on the extracted cell: four runs, every sign combination of
       5 ps of quadrature error on ``ph1`` and 2 % of duty error on all
       four phases, through ``clkbuf``, with the worst of them judged by row
       ``narrowest_bit`` (0.977 / 0.967 / 0.975 UI), and
       ``tests/test_serializer.py``.
   * - R6-8
     - Both replicas draw bias all the time, 1.19 pJ a bit or 13 % of the
       total, while calibration takes one decision every 256 ns.
     - minor
     - The logic enables the replicas (``rep_en``) from 16 words before a
       search to its end, one search every CAL_INTERVAL words.
     - Case ``interval_and_enable``; the search-window run of the ``lane``
       bench, whose off state holds the three cells' leakage
       (``tests/test_search.py``); ``test_search_on_unbiased_replicas_times_out``.
   * - R6 half leg
     - A half-unit bar drawn at the unit length moved no impedance row,
       because calibration absorbs it. The slip was aimed at the stretch row
       ``impedance_ramp``, which gates nothing.
     - not graded
     - Row ``trim_linearity`` holds the largest DNL of the pull-up and
       pull-down trims over their 32 settings, from the replica DC sweeps at
       VDD/2, to 0.5 step. The slip is aimed at it.
     - The ``driver`` bench's ``trim_linearity`` row at every corner, which
       catches ``tests/faults/half_leg_unit_bar.patch``, and
       ``tests/test_trim.py``.
   * - R6 crossed corner
     - The fast process at 1.14 V and 125 C is a crossing that no locked
       row reached.
     - not graded
     - Row ``impedance_crossed`` runs the ``driver`` bench there. Slow and
       cold is the slow corner's ``impedance`` row at -40 C.
     - The ``driver`` bench's ``impedance_crossed`` and ``impedance`` rows.
   * - R6 IBIS kit
     - The IBIS file named no [Algorithmic Model], so pyibis-ami found no
       AMI executable in it, and its waveforms carried the trained tap,
       which the AMI model would apply a second time.
     - not graded
     - The [Model] names ``kazel_tx.so`` and ``kazel_tx.ami`` beside the
       .ibs file, the waveforms are taken at k = 0, and the .ami declares
       ``Tx_DCD`` by corner from the lane.
     - ``make ibis`` in CI, which reads the kit back through pyibis-ami, and
       ``test_kit_opens_as_a_user_opens_it``,
       ``test_dropped_algorithmic_model_fails``,
       ``test_waveforms_must_have_no_post_segment`` and
       ``test_kit_declares_half_the_lane_crossing_offset`` in
       ``tests/test_ibis.py``.
   * - R7-1
     - Charge alone sized the decoupling too small. With a 0.4 nH package
       loop, 200 pF resonates at 563 MHz, and the 40 mA edge alone drops
       about 75 mV.
     - serious
     - Decoupling sized for about 0.5 ohm through the resonance, and a
       package model of 0.1 nH and 50 mOhm a rail.
     - Row ``rail_ripple`` in the ``lane`` bench with the package model at
       every corner, and the ``decap`` bench, whose peak impedance behind
       the package is 0.88 ohm (datasheet, section 3).
   * - R7-2
     - A slot closed on a falling phase edge takes the phases' duty error
       into the bit width. With 2 % of duty error and 5 ps of quadrature
       error the narrowest bit falls to 0.873 / 0.864 / 0.890 UI, under the
       0.9 UI row.
     - serious
     - Each slot opens on ph(i) rising and closes on ph(i+1) rising through
       an inverter matched to the opening path.
     - Row ``narrowest_bit`` of the ``serializer`` bench with 2 % of duty
       error and 5 ps of quadrature error in every sign combination (0.977 /
       0.967 / 0.975 UI), and ``test_runs_hold_every_sign_combination`` in
       ``tests/test_serializer.py``.
   * - R7-3
     - The energy budget summed to 6.9 and 7.6 pJ at k = 0 and k = 1 against
       its 6.5 pJ row, and a 78 ns lane run cannot see a duty-cycled
       replica.
     - serious
     - Pre-drivers at most 1.9 pJ a bit, the row a stretch row until met,
       and the lane run with the replicas off plus one search window's
       replica and comparator energy times its duty cycle.
     - The ``lane`` bench prints the lane's energy with the replicas off, the
       search window's share and their sum as the row's figure
       (``test_energy_is_composed_with_the_search_window``,
       ``test_composed_energy_known_answer``).
   * - R7-4
     - The table of every code in the ``model`` and ``lane`` benches and
       under two faults would have cost about 120 CPU minutes, at least
       900 s more on 8 cores.
     - serious
     - The table is a bench of its own (``edges``, row ``edge_table``) that
       no fault reruns, the ``model`` and ``lane`` benches keep the records
       at the found codes, and the half-leg fault is aimed at
       ``trim_linearity`` in the short ``driver`` bench.
     - Row ``edge_table`` at every corner, and the wall time of the whole
       CI run.
   * - R7-5
     - The ramp cases assumed back-to-back searches. At a search interval
       of 1,024 words a step could come about 7,000 words after the ramp,
       and ``logic_failures`` would fail with no fault in the logic.
     - moderate
     - The ramp cases write a 64-word interval and hold the hot end for at
       least eight intervals, and a case of its own checks the default
       interval and the timing of ``rep_en``.
     - Cases ``temperature_ramp`` (interval of 64 words written through
       CAL_INTERVAL) and ``interval_and_enable`` (1,024 words between search
       starts, ``rep_en`` 16 words ahead and low from the word after
       ``done``); ``test_ramp_tracks_at_the_written_interval`` for the
       model's ramp.
   * - R8-1
     - The retimer selects bits 2 and 3 with ``clkb``, so at 2.5 Gb/s and
       the slow corner the complement bit 2 reaches its slot branch 59 ps
       after its slot opens and q's narrowest bit falls to 0.850 UI.
     - serious, for the 2.5 Gb/s mode
     - A retimer that hands every bit over on a phase edge at least 2 UI
       ahead of its slot, rows ``rate_2g5_nibble_setup`` and
       ``narrowest_bit_2g5``.
     - Each nibble bit's mux has its own select, ``clkb`` passed along four
       flops clocked one phase apart, so every bit is handed over as its
       latch opens, 2 UI ahead of its slot. ``python3 benches/datapath.py
       --rate 2g5`` on commit b0c89f9 gives 281, 438 and 546 ps of setup at
       the complement slot branches at slow, typical and fast, and q's
       narrowest bit is 0.956 UI at slow. ``test_bench_2g5_hands_bits_over_before_latches_open``
       runs it at typical, and the ``lane_2g5`` bench prints
       ``nibble_setup_ps`` for row ``rate_2g5_nibble_setup`` at every corner.
   * - R8-2
     - ``driver`` and ``driver_merged`` placed one ``segment_gate`` of
       weight 12 and twelve ``segment_core``, so with the segment drawn the
       lane would still have simulated the schematic core.
     - serious
     - The driver places twelve ``segment`` cells, each with its own gating
       as drawn, and the benches stop when a deck would simulate a segment
       or replica from the schematic while the segment has a layout.
     - ``tests/test_weighted.py`` (the refusal). Each bench prints which
       ``segment`` its ``cells.spice`` holds; ``signoff/kazel.toml`` names
       the segment's layout, so every bench simulates the extraction. With the
       gate drivers first sized for the schematic's loads, the ``edges``
       bench stopped there (composed taps 1.46 % of the swing off the direct
       runs at typical, against 1 %). With them sized to the extraction's
       loads, ``signoff sim`` of ``edges`` at typical gave 0.714 %, and at
       slow 1.07 %. With the logic rows mirrored, the pull-down base leg
       released later and the pull-down code lines raised faster (design
       notes, section 1.5), the whole CI run of commit c9fd84f gave 0.59,
       0.65 and 0.35 % at typical, slow and fast, and the lane's crossing
       offset 1.71, 1.21 and 1.09 ps.
   * - R8-3
     - An ``m`` on an instance does not reach the kit's device subcircuits,
       so a weighted instance of the extraction would simulate one segment
       where it means eight.
     - serious
     - Each bench writes ``segment_weighted``, a copy of the extraction with
       every device's m and every capacitance scaled by the weight, for the
       weighted characterisation deck and the lane's merged view, which is
       two such copies (12 - n main segments and n on the post tap).
     - ``tests/test_weighted.py``, and row ``edge_table``, whose bench stops
       when the weighted deck stands more than 2 % of the swing off the
       twelve placed cells. On the extraction (``signoff sim`` at typical
       with the layout key) the copy stood 0.013 % off, and in the whole CI
       run of commit c9fd84f 0.28, 0.33 and 0.22 % at typical, slow and
       fast.
   * - R8-4
     - ``benches/datapath.py`` took its byte clock from a kit flip-flop
       477 ps behind ph0 and simulated the serializer's schematic, and its
       datasheet rows dated from the single-mux serializer.
     - moderate
     - The bench takes its phases and ``clkb`` through ``clkbuf`` and runs
       the extracted serializer, and its rows come from that run.
     - ``tests/test_datapath.py`` and the runs of the datasheet, section 3.
   * - R8-5, R9-2
     - ``kazel_tx.so`` imported ``__isoc23_strtol`` (GLIBC_2.38), and a
       statically linked libstdc++ pulls in GLIBC_2.32 to 2.38.
     - serious
     - A plain parse loop, libstdc++ linked as a shared library, and a
       symbol check in ``make ami`` that fails beyond GLIBC_2.28 and
       GLIBCXX_3.4.25.
     - ``make ami`` in CI, and the symbol tests of ``tests/test_ami.py``.
   * - R8-6
     - The .ami defaulted ``post_segments`` to 1, and the library fell back
       to 1, while training takes k = 0.
     - serious
     - The kit's .ami takes its default from the typical corner's trained
       tap, and the writer fails when the library's fallback differs.
     - ``make ibis`` in CI, and ``tests/test_ibis.py``.
   * - R8-7
     - The datasheet's [Ramp] and ``Tx_DCD`` rows differed from the kit.
     - moderate
     - The view tables are generated from the kit's own files by
       ``views/tables.py`` and included in the datasheet.
     - ``make ibis`` in CI, and ``tests/test_ibis.py``.
   * - R8-8
     - ``[IBIS Ver] 5.0`` in the .ibs beside ``AMI_Version "7.1"``.
     - moderate
     - The .ibs declares 7.1, and the writer refuses any other pair.
     - ``tests/test_ibis.py``.
   * - R8-9
     - C_comp's min and max followed the corners, so min stood above max.
     - moderate
     - C_comp's min and max are its smallest and largest values, and
       [Notes] names the corner of each.
     - ``tests/test_ibis.py``, both orders of the values.
   * - R8-10
     - With every leg off the pads float to the supply, a common-mode step
       of about 0.5 V at entry to and exit from an idle state.
     - serious, for electrical idle
     - A bias of its own holds the pads near the data common mode in idle,
       rows ``idle_differential`` and ``idle_common_mode_step``.
     - Not built. The rows stand in ``signoff/pending``, and the finding
       under ``review-R8-10``.
   * - R8-11
     - CI's time depends on the machine's load, 120 to 182 CPU minutes for
       the same work.
     - moderate
     - CI at most 30 minutes and 180 CPU minutes with the 2.5 Gb/s lanes,
       the ``edges`` bench trimmed first.
     - The wall and CPU totals that ``.ci/run`` prints. The lane runs on
       two weighted copies of the segment at a 20 ps step cap. Every
       ngspice run of a whole check takes one of the machine's cores, the
       lane's first and the others in a queue (``kazel/cores.py``), and a
       run of the same deck on the same inputs is made once
       (``kazel/runstore.py``), so the ``model`` and ``edges`` benches take
       the lane's calibration and edge runs at taps 0 and 4 (design notes,
       section 1.12). The whole CI run of commit fc0d836 took 1373 s and 164
       CPU minutes on 8 cores with every figure of the run of commit e56beed
       but the CPU times and the logic flow's; that run had taken 2153 s and
       201 CPU minutes, and the run of commit 930bffc 2595 s and 244. The
       lanes took 2092 and 1788 CPU s at 2.0 and 2.5 Gb/s over the three
       corners, the ``edges`` bench 1969 and the ``model`` bench 163. The
       same work took 193 CPU minutes in the run of commit 089243e, whose
       machine ran the same decks up to a quarter slower, so on such a
       machine the total passes 180 again; the margin of this run is 16 CPU
       minutes.
   * - R9-1
     - Once the segment is drawn, the three faults that patched its
       schematic reach no simulation.
     - serious
     - The trim-bit slip moves to the driver parent (schematic), whose
       pull-up trim bus reaches every segment with bits 2 and 3 exchanged,
       and the weight slip to the weighted copy of the extraction. The
       half-leg slip moves to the layout script, where the sign-off's LVS
       compares each rppd bar's length and so catches it, and it joins the
       segment's layout faults. No schematic cell lies on the path of the
       replica runs behind ``trim_linearity``, so that row keeps no planted
       slip of its own.
     - The fault stage of both sign-off runs (README, section 4).
   * - R9-3
     - The register read path has -1.04 ns of slack at the 2.5 Gb/s word
       clock.
     - moderate
     - Registered read data, one word of latency.
     - The flow is timed at 156.25 and 312.5 MHz. ``signoff sim
       signoff/kazel.toml flow`` on commit 1e48534 gave 0.472 and 0.833 ns
       of setup slack at slow and fast, with the read path keeping 1.98 ns
       to the read flops and 2.31 ns to the port at slow; with the floorplan
       at 38 % the whole CI run of commit fc0d836 gave 0.456 and 0.828 ns.
       The ``registers`` case checks the word of read latency.
   * - R9-4
     - The 2.5 Gb/s lanes and the segment's configuration would take CI to
       about 240 CPU minutes, and twelve placed extractions in the lane
       would add 30 to 55 more.
     - moderate
     - The lane decks use two weighted copies of the extraction, and the
       CI trim comes with the 2.5 Gb/s lanes.
     - The lane's CPU time, printed by the ``lane`` bench: 434, 426 and
       478 s at typical, slow and fast in the whole CI run of commit
       c9fd84f, against about 1,040 s with eight main segments weighted
       and four placed. The 20 ps step cap takes 36 % less at typical on a
       quiet machine, with the eye within 0.3 % of a 10 ps run. With the
       rest of the trim (R8-11) the whole CI run of commit fc0d836 took 164
       CPU minutes.
   * - R9-5
     - At the full 100 fF allowance the pad's charge would take the
       2.5 Gb/s energy past its 5.5 pJ row.
     - moderate
     - A design target of about 80 fF an output.
     - Row ``output_capacitance`` of ``signoff/segment.toml``: 53.4 to
       65.6 fF over the corners in the whole CI run of commit 930bffc. The
       2.5 Gb/s lane's energy in that run is 6.35 pJ a bit at typical, over
       the 5.5 pJ stretch row, 2.90 pJ in the output legs and 2.36 pJ in the
       pre-drivers, so the row waits on the lighter segment of the energy
       work, not on the pad's charge.
   * - R9-6
     - The kit's ESD diodes are not extracted by Magic, so the pad cannot be
       drawn by the common recipe.
     - moderate
     - The drawn pad names the project's own extracted netlist.
     - Not built. The pad stays schematic, under ``review-R9-6``.
   * - R9-7
     - A complement with no extra gate would mean a redrawn serializer.
     - moderate
     - The retimer hands each bit over at least 2 UI ahead, and the
       serializer stays as drawn.
     - The serializer is kept as drawn. The retimer of R8-1 leaves the
       complement nibble 281 ps of setup at its slot branches at slow and
       2.5 Gb/s through the serializer's own inverter.
   * - R10-8
     - CI fails on a machine of two cores. The serializer bench's runs wait
       in the shared core queue until its 20-minute limit runs out, and the
       serializer's DRC waits 2085 s for the drawn sign-off's one slot.
     - serious
     - On fewer than four cores the tests, the transmitter's sign-off and
       the drawn cells' sign-off run one after another, with one slot a
       core and one ngspice worker a bench. Test, model and serializer
       workers keep to ``nproc``, and the drawn cells take at least two
       slots (design notes, section 1.12).
     - Whole CI runs of commit ec2581f: 5331 s and 159 CPU minutes under ``taskset -c 0,1``, 1728 s and 153 under ``taskset -c 2-7``, with the same verdicts. The serializer DRC still took 340 s on two cores, waiting for a slot behind two corners of its bench.
   * - R10-1
     - Benches share runs through a store of runs, so one bench's figures
       rest on another bench's runs.
     - serious
     - The store and its setting are gone, and every bench makes every run
       it uses in its own run folder.
     - The whole CI run of commit e2e47c5, whose run folders hold no copied
       run (README, section 4). The trims that pay for part of it are in
       the design notes, section 1.12: one period at every tap in the
       ``edges`` bench's runs at the found codes (composition 0.5895 % at
       typical with one and with four periods), the transition states alone
       in the ``driver`` bench away from its corner's own supply and
       temperature and under mismatch, and the extraction's parallel fingers
       joined in the weighted segment copy (lane figures unchanged, about a
       tenth less ngspice CPU), and the replica's segments placed as
       weighted copies at weight 1 in the lane and search runs (7 % less
       lane transient CPU, every lane figure unchanged). The whole CI run of
       commit 15ada01 again holds no copied run.
   * - R10-2
     - One-bit pulses shrink in the segment's pre-driver, 0.75 UI at the
       pads at slow and 2.5 Gb/s.
     - serious
     - Every gate of the chain balanced at slow, wide select devices, the
       weak base-leg driver removed and the overlap taken from the gating
       gates.
     - Rows ``narrowest_pad_bit`` and ``rate_2g5_narrowest_pad_bit``. The
       whole CI run of commit 15ada01, on the segment with lighter legs:
       0.982, 0.963 and 0.987 UI at typical, slow and fast at 2.0 Gb/s,
       0.964, 0.886 and 0.974 UI at 2.5 Gb/s (0.870 on the balanced
       pre-driver alone). The slow 2.5 Gb/s figure misses 0.9 after three
       recorded attempts and stays in ``signoff/pending``. Stage losses before and
       after are in the design notes, section 1.6.
   * - R10-3
     - The model cannot see the pulse loss, 1.164 times the lane's eye at
       slow and 2.5 Gb/s, and training picks from a wrong eye.
     - serious
     - The circuit first. The lane benches print the model's eye with the
       code step and the rail added in turn, and ``model_eye_ratio`` is the
       model with every term it carries.
     - Rows ``model_agreement_tight`` and ``rate_2g5_model_agreement_tight``:
       1.011, 1.006 and 1.012 at 2.0 Gb/s, 1.000, 1.012 and 1.007 at
       2.5 Gb/s in the whole CI run of commit 15ada01. The edge that ends a one-bit run after a
       long one is not stored, because every ratio is within 5 % without
       it. The held-out channels were not run.
   * - R10-4
     - The pads' common mode dips 100 to 168 mV at every transition after
       the live step from code 7 to 8.
     - moderate
     - Every trim leg's gate chain sized to cross with its half's base leg.
     - Rows ``pad_common_mode`` and ``rate_2g5_pad_common_mode``: 65.3, 67.0
       and 39.0 mV at 2.0 Gb/s, 68.2, 82.2 and 39.6 mV at 2.5 Gb/s in the
       whole CI run of commit 15ada01, against 183 to 193 mV before.
   * - R10-5
     - A design note denies that the early crossings follow the run length.
     - moderate
     - The note gives the stage losses and the run that measured them.
     - Design notes, section 1.6, note on the narrow eye at slow and
       2.5 Gb/s.
   * - R10-6
     - The energy rose with the drawing, 6.90 pJ a bit at typical.
     - moderate
     - No pre-driver change spends more than the drawn cell.
     - Met in the whole CI run of commit 15ada01. With the legs at 0.9 of
       their first widths the pre-drivers spend 2.357 pJ a bit at typical
       and 2.0 Gb/s against 2.38, and the lane's composed energy is 6.820 pJ
       against 6.90 (6.276 against 6.35 at 2.5 Gb/s). The balanced
       pre-driver alone had spent 2.441 pJ. The narrower legs keep 86.2 % of
       each leg in the rppd bar where slow transistors meet fast resistors
       (design notes, section 1.5).
   * - R10-7
     - CI has no room left for more cells.
     - moderate
     - Runs that no row needs, runs shortened where each figure holds, and
       no more simultaneous runs than cores.
     - Not met. The whole CI runs of commits 15ada01, bdfc39e and c184602,
       the same work, took 186, 167 and 182 CPU minutes on 8 cores (1468,
       1320 and 1489 s), with the edge table's slow corner whole again
       (about 12 CPU minutes), under ``design-ci-cpu``. That of commit
       6e6ecdb took 216 CPU minutes in 1762 s, on a lane deck whose CPU the
       column's straps left unchanged. A 25 ps step cap in the lanes was tried and not kept, because the
       pads' common mode read 2.2 to 2.9 % lower than at 20 ps.
   * - R11-1
     - A flat extraction of the drawn decap would swamp every lane.
     - serious
     - The decap is drawn as a tile array, and the lanes take a weighted copy
       of one tile.
     - Not built. The decap stays schematic, under ``decap-drawn``.
   * - R11-2
     - The CI budget had no room for what the plan asks.
     - serious
     - Every addition lands with its measured CPU and the trims that pay for
       it. One-bit records are taken only at the found codes.
     - No one-bit record is taken. The model terms add under 1 CPU s a lane
       run. The CPU of every bench is in the README.
   * - R11-3
     - The narrowest pad bit was defined over stretches with no data.
     - moderate
     - The one-bit runs of the sent pattern over the compared bits, each
       from the crossing that opens it to the one that closes it.
     - ``kazel/measure.py`` ``one_bit_runs``, with the cases
       ``test_narrowed_run_reads_its_width``,
       ``test_narrowest_of_two_in_either_order``,
       ``test_missing_crossing_fails`` and
       ``test_garbled_one_bit_inputs_fail``.
   * - R11-4
     - The energy budgets held the schematic segment's figures.
     - moderate
     - The budgets take the drawn figures, and the stretch rows stay printed
       unmet.
     - Rows ``energy_budget`` and ``rate_2g5_energy_budget``, printed unmet
       at typical (6.820 and 6.276 pJ in the whole CI run of commit
       15ada01).
   * - R11-5
     - Pulse loss alone cannot explain the model's excess at 2.0 Gb/s.
     - moderate
     - The lane benches print the model's eye with the code step and the
       rail added in turn.
     - Figures ``model_eye_ratio_bare``, ``model_eye_ratio_code_step`` and
       ``model_eye_ratio_rail`` of both lane benches. At typical and
       2.0 Gb/s on the first drawn cell they read 1.025, 1.025 and 1.006:
       the code step moves no weakest bit, and the rail's edge shift takes
       1.9 % of the model's eye.
   * - R12-1
     - The column's Metal3 output bus, in no simulation, gave 56.95 to 57.22 ohm.
     - moderate
     - TopMetal2 output and TopMetal1 supply straps, each segment on its own
       tap in the driver deck.
     - Row ``impedance_column``, ``driver`` bench.

2. Covering runs
----------------

The runs below are on transistor schematics with estimated wire loads, or on
the RTL in Icarus, unless they are named as the whole CI run (``bash
.ci/run`` on a clean clone of commit 97478f4, 1296 s on 8 cores), whose
benches take the extracted single-mux serializer, or as ``signoff sim`` and
``signoff run`` on a named commit, whose benches take the extracted
two-polarity serializer. The following table gives the runs that cover the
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
       (pull-down search with the pull-up sense), fault stage of the whole
       CI run
     - Caught, ``failures = 10`` of 20.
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
       (N side pull-up trim bits 2 and 3 swapped), fault stage of the whole
       CI run at every corner and both temperature ends
     - Caught by the ``impedance`` row, with the N pad pulling high at 42.98
       to 60.00 ohm.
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
     - ``model`` bench (``benches/transmitter.py model``) of the whole CI
       run, the found codes run at k = 0 and k = 4 and the taps between them
       composed
     - 172, 164 and 167 ngspice CPU s at typical, slow and fast for the edge
       runs and the model. Tap 1, eye 597.5 mV and 0.950 UI at typical. On
       the two-polarity serializer (``signoff sim`` on commit 8e61643) 194,
       179 and 190 s, tap 1, eye 597.2 mV and 0.985 UI at typical.
   * - R3-10
     - ``benches/ctlreg_reset.py`` at typical, ``ctlreg`` started enabled
       and disabled
     - From an enabled start the pads pass 18.4 mA at t = 0 and are
       released within 1.43 ns, then hold 0.42 uA until ``en`` is captured.
       From a disabled start they hold 0.34 uA. The codes are held at 0111.
   * - DR-8
     - ``model`` bench of the whole CI run, -40 to 125 C ramp under
       background calibration
     - ``ramp_impedance_error_pct`` 3.48, 2.40 and 4.80 % at typical, slow and fast.
   * - R6-5
     - ``model`` and ``lane`` benches, ``signoff sim`` on commit 8e61643,
       statistical eye of the trained tap
     - With no supply term (``model``), 487.7 / 453.5 / 516.1 mV and 0.809 /
       0.803 / 0.814 UI at 1e-12 at typical, slow and fast, at a best phase
       +0.125 / +0.125 / +0.120 UI from the sampling phase. With the supply
       term of each lane's rail (``lane``), 484.7 / 448.5 / 513.6 mV and
       0.754 / 0.731 / 0.774 UI. The rate at the sampling phase is
       10^-185.8 / -165.7 / -201.7 over 252 / 252 / 251 bits with no supply
       term.
   * - R6-6
     - ``lane`` bench, ``signoff sim`` on commit 8e61643, model waveform on
       the lane's bits
     - ``model_crossing_offset_ps`` 0.11 / 0.15 / 0.11 against the lane's
       1.87 / 1.70 / 1.21 ps, within the 2 ps that the bench aims at. The
       whole CI run of commit 97478f4, on the single-mux serializer, gave
       -20.08 / -13.59 / -3.16 against -20.31 / -17.23 / -3.43 ps.
   * - R6 half leg
     - ``driver`` bench of the whole CI run, clean and with
       ``tests/faults/half_leg_unit_bar.patch``
     - ``trim_dnl_steps`` 0.015 / 0.037 / 0.047 at typical, slow and fast,
       and 0.853 / 0.808 / 0.921 with the slip, which the row catches. The
       impedances with the slip equal the clean ones.
   * - R6 crossed corner
     - ``driver`` bench of the whole CI run at ff, 1.14 V, 125 C and at ss,
       1.14 V, -40 C
     - Codes 5 / 6 and 50.01 to 50.82 ohm (``impedance_crossed``), and
       codes 10 / 10 and 49.30 to 49.72 ohm (``impedance``).
   * - R6 IBIS kit
     - ``make ibis`` in the whole CI run, and ``tests/test_ibis.py``
     - The kit was written and read back by pyibis-ami, with
       ``Executable Linux_gcc_64 kazel_tx.so kazel_tx.ami``, [Ramp] at k = 0
       of 8.81 / 7.26 V/ns at typical and ``Tx_DCD`` of 10.16 / 8.62 /
       1.71 ps. The 567 tests passed. With the two-polarity serializer the
       lane runs of commit 8e61643 give ``Tx_DCD`` of 0.94 / 0.85 / 0.61 ps.
   * - R3-3, R7-4
     - ``edges`` bench (``benches/transmitter.py edges``), ``signoff sim``
       on commit 8e61643
     - 16 codes at every tap at every corner. Composed taps 0.69 / 0.81 /
       0.70 % of the swing off the direct runs, equivalence with the full
       driver at k = 1 0.36 / 0.06 / 1.32 %, stepped table 451 / 412 / 518
       ngspice CPU s against 600.
   * - R6-1, R7-1
     - ``lane`` bench with the package model, ``signoff sim`` on commit
       8e61643, and the ``decap`` bench (``benches/decap.sp``)
     - Rail 21.1 / 17.9 / 23.9 mV peak to peak against 30 mV, 0 errors in
       129 / 128 / 129 bits, eye width 0.960 / 0.972 / 0.976 UI. The cell
       holds 792 / 759 / 820 pF and peaks at 0.88 ohm behind the package.
       The ``supply`` bench gives -1.31 / -2.02 / -0.83 ps/mV, and the
       lane's statistical eye carries it.
   * - R6-2
     - ``lane`` bench, ``signoff sim`` on commit 8e61643
     - Mean rising less falling far-end crossing 1.87 / 1.70 / 1.21 ps
       against -20.31 / -17.23 / -3.43 ps with the single-mux serializer in
       the whole CI run of commit 97478f4.
   * - R6-7, R7-2
     - ``signoff run signoff/serializer.toml`` on commit d57101e, the
       ``serializer`` bench through ``clkbuf`` with four sign combinations
       of 5 ps of quadrature error on ``ck90`` and 2 % of duty error
     - SIGNOFF PASS. Narrowest bit 0.977 / 0.967 / 0.975 UI, skew 5.1 /
       7.6 / 5.8 ps and crossing offset 0.93 / 1.23 / 0.61 ps at typical,
       slow and fast, worst of the four runs; 0 errors in 1016 bits a
       corner.
   * - R7-4
     - The whole CI run
     - 1296 s of wall time on 8 cores against 30 minutes, with the fault
       stage at 252 s. That run printed no usable CPU total (its line read
       0 s). The run of commit 3d307a1 took 1383 s of wall time and 9321
       CPU s (155 CPU minutes), with the fault stage at 266 s, and that of
       commit 417d65d 1332 s and 9122 CPU s.

The next table gives the codes and the single-ended impedance, both sides
high and low, that the ``driver`` bench of the whole CI run found at each
corner.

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
     - 50.09 to 50.31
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
   * - fast, 1.14 V, 125 C
     - 5 / 6
     - 50.01 to 50.82

The ``impedance_mismatch`` row ran ten mismatch samples at the typical corner
in the same run, with 48.92 to 51.41 ohm over the 40 impedances. In that run
the AMI comparison of DR-8 gave 1.015, 1.035 and 1.037 at typical, slow and
fast, and the ``flow`` bench timed the SDC of R2-5 with a worst setup slack
of 0.699 ns and a worst hold slack of 0.062 ns.

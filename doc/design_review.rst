Design review
=============

The plan went through two reviews before design work. Each worked concrete cases through it at the
worst corner and reported only the faults that it could show with numbers. Each row
below gives the failing case, its severity, the fix that went into the design or the plan, and the
test or run that covers it now. Figures quoted come from schematic netlists in the sign-off run of
2026-12-19 (``make signoff``), or from the copies named in the row. Where the part that a fix lives in is not built yet, the row says
so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The split bench read at 200 MS/s lets the 140.625 MHz leakage alias onto the 59.375 MHz
       fold, so fold_db swings from -12 to 0 dB with the sampling phase.
     - serious
     - Both channels are sampled at the same 400 MS/s instants, where the fold and the leakage
       fall in separate bins.
     - ``split`` bench at every corner (rows function_tt and function); tests
       ``Fold.test_fold_at_every_phase`` and ``Fold.test_leakage_stays_in_its_own_bin``.
   * - 2
     - The converter sampling phase was undefined and clocked benches ran at the reset trim code,
       so at ff_cold the normal-mode gain moved 10 dB with phase.
     - serious
     - Each channel is sampled a fixed delay after its own commutation, chosen at tt for the
       highest gain (``make sample-delay``). split, frontend, hd3, bandwidth and noise search the
       trim code first at 27 C and 1.8 V.
     - ``frontend`` and ``split`` at every corner, ``frontend`` with mismatch; tests
       ``SamplingInstants.test_known_delay_on_a_ramp`` and ``ClockedBenches``.
   * - 3
     - A follower in a unity-gain Sallen-Key cannot reach Q 1.31.
     - serious
     - The Q 1.31 section (biquad_p) is a Sallen-Key around a super source follower with a loop
       gain near 45 dB. The Q 0.54 section (biquad_n) is a plain follower Sallen-Key.
     - ``biquad_n_ac`` and ``biquad_p_ac`` block benches (Q and f0 with real follower gain and
       load); rows stability, bandwidth_ch0 and bandwidth_ch1.
   * - 4
     - Narrow res_high_po devices give about 2% gain mismatch between channels.
     - serious
     - Gain-setting resistors are 12 um wide, filter resistors 16 um.
     - Row image with its mismatch samples.
   * - 5
     - The CPU time of the locked rows exceeds the 30-minute aim.
     - serious
     - CPU time of every bench is measured at one corner (``make cpu``).
     - ``doc/bench_cpu.rst``; CI duration.
   * - 6
     - A held-mode change that waited for an sclk edge after sle stopped the divider in the wrong
       state.
     - serious
     - Rising sle applies the word in one step.
     - Row logic_bench: the controller's bench checks all twelve mode changes with sclk stopped
       after sle; row modes_lines: the modes bench writes three mode changes over sclk, sdi and
       sle to the controller on kit cells at every corner.
   * - 7
     - Reset gave normal mode directly, so the divider started from an arbitrary state.
     - serious
     - Reset holds the divider cleared with the clock stopped; every clocked bench starts from
       reset and releases it at 2 ns.
     - Every clocked bench; row startup; row logic_reset (the Icarus reset test); the modes
       bench, which asserts reset again at its end.
   * - 8
     - Rail-to-rail lo lines crossing at mid-rail turn both switches of a side off at ss_cold.
     - minor
     - The lo drivers swing from a raised low level (about 0.9 V) to vdd, so the lines cross near
       1.3 V.
     - ``clock`` bench (cross_v); ``hd3`` and ``frontend`` at ss_cold.
   * - 9
     - A model step of 39 ps is not 5 ns/128.
     - minor
     - 39.0625 ps.
     - Row model_image; the model's own tests.
   * - 10
     - Q to QB skew makes no image, but a per-channel driver mismatch does.
     - minor
     - One driver per phase feeds both mixers.
     - Rows image and skew.
   * - 11
     - RC spread is +33% at ss_hot, too wide for 8% trim steps around code 4.
     - minor
     - Trim of 0.75 to 1.33 of nominal in twelfths, reset code 3.
     - Rows bandwidth_ch0 and bandwidth_ch1.
   * - 12
     - HD3 allotments add to -46.4 dBc.
     - minor
     - Mixer allotment -55 dBc.
     - Rows hd3_ch0 and hd3_ch1 and their stretch rows.
   * - 13
     - Duty and skew budgets described the same imbalance.
     - minor
     - Duty is timed at the lo crossing, skew at each line's own mid-swing.
     - Rows duty and skew; tests ``Clock``.
   * - 14
     - A planted 5% load error moves model and transistors alike.
     - minor
     - The circuit fault is channel 1's trim bits reversed in the top netlist.
     - The fault entry tests/faults/trim_reversed.patch, caught by row section_match at the
       reset code 3.
   * - 15
     - "An extra inverter in the QB driver" could escape the skew row.
     - minor
     - One driver per phase; the fault names the QB driver's output pMOS.
     - The fault entry tests/faults/qb_driver_weak.patch, caught by row lo_rise of clock_block
       (4 runs instead of the clock bench's 32); it moves lo_rise from 28.8 to 78.8 ps at tt.
   * - 16
     - At 1.0 V input common mode the tail sinks lose 11% of their current at ss_cold.
     - minor
     - Input common mode 1.05 to 1.20 V.
     - ``mixers_block`` bench at 1.05 and 1.20 V (``--at vcm=1.05,1.2``).
   * - 17
     - The hd3 bench needs two records with settling.
     - minor
     - Counted in the CPU budget.
     - ``doc/bench_cpu.rst``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The skew row timed at vdd/2 cannot be met while the lo lines cross near 1.3 V: with
       overlapping rail-to-rail edges matched drivers read about 21 ps at ss_cold, and with a
       raised low level the lines never reach vdd/2.
     - serious
     - The lo drivers use the raised low level, and skew is timed with each line at the middle of
       its own swing, the intended crossing level. At ss_cold the lines rest at 0.90 V and touch
       0.84 V only in the undershoot at each edge, so vdd/2 (0.855 V) timing would read the
       undershoot or nothing. The 10 ps limit stays at the switch gates.
     - Row skew (6.6 ps worst, ss_hot with mismatch); tests
       ``Clock.test_skew_uses_each_line_own_swing`` and
       ``Clock.test_skew_picks_the_worse_edge_in_either_order``.
   * - S2
     - No figure was read at test_out, so sel0 and sel1 swapped inside the mux, or a 1 kohm gate
       that puts an 80 MHz pole on the 2 pF pin, passed every row and misled the tester's trim.
     - serious
     - The bandwidth bench reads gain and bandwidth at test_out in both through modes, searches
       the trim code from that reading as the tester does, and judges the bandwidth at the
       channel outputs. Project rows bound the test-pin loss (1 dB) and the ratio of test-pin to
       channel bandwidth (0.9 to 1.1). With the selects swapped in a copy, test_out shows the
       dumped channel and the trim search fails the run. With the gates cut to W=0.6 in a copy,
       the pin reads 22 MHz, the search picks code 0, and rows bandwidth_ch0 (163 MHz) and
       test_pin_bandwidth_ch0 (0.14) fail at tt.
     - ``bandwidth`` bench at every corner; rows test_pin_loss_ch0, test_pin_loss_ch1,
       test_pin_bandwidth_ch0 and test_pin_bandwidth_ch1.
   * - S3
     - The chop parity cannot be learnt from mon unless the clk_in to mon delay spreads by less
       than one clk_in period over corners and clock amplitude.
     - serious
     - mon is retimed on ck200 by a flip-flop beside a buf_16 pin driver, so only the clock
       path, one clock-to-output and the driver lie between clk_in and mon. The delay runs from
       1.72 ns (ff_cold) to 3.07 ns (ss_cold, 0.3 Vpp sine), a spread of 1.35 ns (``signoff sim``
       of the mon bench at each corner, 2026-12-20, extracted mixers, controller on kit cells).
       With a buf_8 the spread was 1.78 ns at one amplitude over two corners (design failures).
     - Row mon_delay (1.4 to 3.4 ns at every corner, 0.3 Vpp sine and rail-to-rail square);
       row modes_mon_count.
   * - S4
     - A super source follower's local loop could sit near instability while peaking_db, which
       sees only the 115 MHz filter shape, still passes.
     - serious
     - biquad_p uses a super source follower, so its loop is opened in place with Tian's method,
       with biquad_n driving it and the output buffer and 0.5 pF loading it, at all eight trim
       codes and every corner. The worst phase margin is a project row with a 45 degree floor.
     - Row loop_margin (54.4 degrees worst, schematic); ``biquad_p_ac`` bench.

Review of the first cut
-----------------------

The landed first cut was rerun in a clean clone and read at ff_cold, tt, ss_hot and ss_cold:
terminal voltages of the divider and mixer devices in normal mode, Vds - Vdsat at the full-scale
peaks in through mode at both ends of the input common mode, the .noise contributors, and the
measurement code against synthetic records. The figures below come from schematic netlists
(``signoff sim`` of the bench named, 2026-12-20) unless the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_cold the divider's master nodes reach 2.053 V on every rising ck edge, and 26
       devices see more than 1.98 V (VGS 2.053 V on xmka_n and xsa_n1), beyond the 1.95 V
       range of the kit's 1.8 V models.
     - serious
     - Narrow master stacks with charge dummies and slave keepers with no device between q and
       qb bring the master nodes to 1.95 V. The row is not met yet (2.17 V at ff_cold): the
       limiter's synchroniser inner nodes and the slave outputs still overshoot, and it stands
       in ``signoff/pending`` after three recorded attempts.
     - Row terminal_voltage (stress bench, every MOSFET of the front end, normal mode and a
       held-mode exit, every corner); tests in ``tests/test_stress.py``.
   * - R2
     - At ss_hot the mixer on-switches leave saturation at the full-scale peaks (Vds - Vdsat
       -0.016 V at 1.20 V common mode), and the channel output reaches 0.81 V at ff_cold, because
       a fixed current in the poly loads moves the mixer level with the poly corner and
       temperature.
     - serious
     - The tails carry a threshold over a poly resistor, so the load drop holds at 0.44 V within
       10 mV over the corners. The smallest headroom of the signal path is 0.072 V (ss_cold,
       extracted mixers, sign-off run of ``.ci/run`` in a clean clone of 91fa29d).
       The output level at ff_cold (0.80 V) stays unmet after three recorded attempts (see the
       design failures) and stands in ``signoff/pending``. Three attempts at a level loop around
       biquad_p, run at the locked and the crossed corners, reached 0.680 V at best and lost
       filter HD3 at ss_cold, so the crossed-corner rows stay unmet too.
     - Row headroom (``headroom`` command bench, both channels, 1.05 and 1.20 V, both peaks, at
       every corner); rows output_level_low and output_level_high.
   * - R3
     - Dynamic range 56.5 dB at ss_hot, with 38% of the noise power from the split tails.
     - serious
     - Tails degenerated by 130 ohm; biquad_p followers at 0.71 mA. 58.2 dB at ss_hot.
     - Row dynamic_range; the noise contributors in the datasheet.
   * - R4
     - Comments stating false numbers: the kick capacitors' "never beyond vdd", the buffer's
       W=24 and 700 MHz pole, the bias line filter's noise claim, the gate leakers' 150 kohm and
       biquad_n's 675 ohm mixer load.
     - minor
     - Each comment now gives the measured figure or none. The block benches' stand-in for the
       mixer load is the mixer's own load resistor (608 ohm at tt).
     - Reading of the cells and benches.
   * - R5
     - The split measurement accepted a record with fewer than 64 channel-1 commutations, never
       checked that channel 1 commutes half a period after channel 0, and frontend gave an image
       for outputs that carry no tone.
     - minor
     - split takes exactly 64 instants of each channel, checks the half-period offset, and both
       measurements fail when the tone lies below a tenth of its input peak.
     - Tests ``ClockedBenches.test_split_cut_before_channel_one_ends_fails``,
       ``test_split_channel_one_off_half_period_fails``, ``test_frontend_without_tone_fails`` and
       ``test_split_without_low_tone_fails``.
   * - R6
     - At ss_cold the tail reference's pMOS source xlv_src keeps only 0.19 V of Vsd (lv_a at
       1.522 V on a 1.71 V supply; operating points of the ``make crossings`` run of f563a79).
     - minor
     - Not changed. The reference voltage rests on an nMOS gate-source drop, whose change with
       the current is logarithmic: lv_r is 0.755 V at ss_cold against 0.737 V at tt, and the mixer
       load drop still holds at 0.44 V within 10 mV over the corners.
     - Rows headroom, output_level_low and output_level_high; the long mismatch set at ss_hot
       and ff_cold (doc/mismatch.rst).

Review of the controller in the benches
---------------------------------------

Putting the controller's netlist of kit cells into the benches changed how the benches set modes
and codes, so the change was worked through as the plan was. The figures come from
``signoff sim`` runs of one bench at one corner on 2026-12-20 (extracted mixers, controller on
kit cells), on the netlists of commit 5ff5cff.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The trim search's AC operating points have no write history, and node sets on the
       register are dropped once ngspice falls back to gmin stepping, which the whole front end
       always does: every register bit settled low and the search found no through response.
     - serious
     - Each applied-register bit is held from a bench source through 100 ohm during the search
       only (1 Tohm otherwise); the transient starts from reset and writes the searched code over
       the serial interface.
     - No bench searches through the controller any more. The split bench now drives the lines
       from kit inverters to save CI time, and its measurement checks the fixture's trim lines
       against the search (test ``test_split_code_other_than_searched_fails``).
   * - C2
     - The write of the searched code lands at 102 ns, inside the split bench's old 40 ns to
       360 ns record, so the record would mix two codes.
     - serious
     - The record started at 130 ns of a 462 ns run while the split bench wrote its code over
       the serial interface. The bench now sets the code on kit inverters before the run, so the
       record starts at 40 ns of 372 ns, and the measurement fails if a trim line moves during it.
     - Test ``test_split_code_moving_in_the_record_fails``; rows function_tt and function.
   * - C3
     - With a buf_8 at the pin, clk_in to mon spread 1.78 ns over ss_cold and ff_cold at one
       clock amplitude, too close to the 2 ns that the chop parity allows.
     - serious
     - buf_16 pin driver; 1.72 to 3.07 ns over every corner and both clocks.
     - Row mon_delay.
   * - C4
     - The controller's cells cost more simulation time than the analog front end: the split
       bench rose from about 7 to 23 CPU minutes at tt.
     - minor
     - The controller sits in the benches that need it (split, supply, modes, mon); the others
       keep their inverter drivers.
     - ``doc/bench_cpu.rst``; CI duration.
   * - C5
     - With the kit cells' layout parasitics, clk_in to mon at ss_cold reaches the window's 3.4 ns
       end.
     - minor
     - The datasheet claims the window only at 27 C and 1.8 V.
     - No bench; row mon_delay judges schematic cells.

Review of the built specification and the changed plan
------------------------------------------------------

The front end as signed off at the four locked corners was rerun in a clean clone and beside it
at the kit's skewed corners with longer mismatch sets (V1 to V4), and the plan that answered it
was read by hand at the worst corners (P1 to P5). The figures in the failing cases are those of
that rerun.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At fs_hot (fs, 1.71 V, 100 C, high passives) the whole channel's HD3 in through mode was
       -35.6 dBc in both channels against -45 dBc, with the trim search at code 0; sf_cold gave
       -54.2, fs_cold -60.1 and sf_hot -55.1 dBc. The output sat at 0.29 V at fs_hot and 0.95 V
       at sf_cold. ``make crossings`` ran only block benches, so the whole channel was never
       seen at a crossing.
     - serious
     - The level loop (design note *Level loop*) holds biquad_p's output level from a target
       that tracks its shunt device. ``make crossings`` runs the hd3, bandwidth, noise,
       headroom and supply-rejection benches beside the block benches.
     - Rows hd3_ch0, hd3_ch1, filter_hd3, output_level_low and output_level_high at every
       crossing of ``make crossings`` (doc/corners.rst).
   * - V2
     - Supply to differential output in channel-0 through reached -28.3 dB at 100 MHz at
       ff_cold in every seed, because test_out loads only out0_p. With the pin open it was
       -52.5 dB worst (tt, 4 seeds). The outputs followed vdd at -1.7 to -2.5 dB in common mode.
     - minor
     - A project row on the differential rejection with the pin open. The datasheet gives the
       pin-connected and common-mode figures beside it.
     - Bench ``supply_rejection`` at every corner with 4 mismatch samples, row supply_rejection.
   * - V3
     - Skew over 30 seeds at ss_hot was 5.42 to 8.05 ps (sigma 0.73 ps), so the 8 ps seen in CI
       is mostly systematic and the tail stays under 10 ps.
     - holds
     - None.
     - The long mismatch set (``make mismatch``) at ss_hot.
   * - V4
     - Image at fs_hot and sf_cold with 4 seeds was -39.5 and -42.7 dBc worst, and the
       normal-mode gain -5.7 dB at fs_hot.
     - holds
     - None.
     - ``make crossings`` with the frontend bench. Not run in this change; the crossings set
       runs the block benches and the whole channel's hd3, bandwidth, noise, headroom and
       supply-rejection benches.
   * - P1
     - An actuator at the mixer loads would need 0.34 V more drop at sf_cold to bring the output
       from 0.95 to 0.67 V. sf is the fast-nMOS corner, where the switches' threshold (about
       0.63 V with body effect) leaves no room, so the switches would sit in triode. At fs_hot a
       current into the loads from vdd keeps only 0.1 V for its degeneration, and the swing
       costs 2.2 mA.
     - serious
     - The actuator is a controlled current in a 5 kohm shift resistor at each biquad_n
       follower, near the middle of its range at tt, with 0.9 V of span at biquad_n's output.
     - Rows level_loop_margin, output_level_low, output_level_high, filter_hd3, hd3_ch0,
       hd3_ch1 and headroom at every crossing of ``make crossings``.
   * - P2
     - rst_n asserted in the force_set through mode repeats the set-against-clear change that
       lifted lo_q to 2.185 V. force_clear follows rst_n through one gate while force_set waits
       for a flip-flop's reset, so the forces overlap and no timing check sees it.
     - serious
     - Every change of the forces is break-before-make, reset included: two cross-coupled NOR
       gates at the force pins let each force rise only after the other has fallen. Four stress
       benches walk reset release, normal mode, all twelve mode changes and rst_n asserted from
       each of the four modes, with the controller's own output cells and interlock driving the
       lines. At ff_cold the through changes put no more across any device than normal mode does
       (2.025 V, from the divider's slave outputs; ``doc/failures.rst``).
     - Row logic_bench: the controller's testbench checks the order for the twelve mode changes
       and for rst_n asserted from every mode. Rows terminal_voltage_normal, _through0,
       _through1 and _off (unmet, ``signoff/pending``).
   * - P3
     - The CI cuts named from the table of 409 CPU minutes could not bring CI to 40 minutes,
       because that table summed run-folder spans, not CPU time (the rerun measured 252 minutes
       of user CPU).
     - serious
     - A CPU table by bench with the whole run's measured user CPU beside it, the faults on
       short rows, the split bench on kit inverters and KLU in the benches. The bar of 30 minutes
       wall and 160 minutes of user CPU (180 with the clock path drawn) is not met: 73.7 minutes
       and 508 minutes in the clean-clone run of 28a90e0.
     - ``doc/bench_cpu.rst``; ``signoff/pending``, ci_time.
   * - P4
     - If skew were mostly mismatch, 8.0 ps over 8 seeds would become about 10.5 ps over 30.
       The ck200 tap loads Q alone.
     - minor
     - Measured 8.05 ps over 30 seeds at ss_hot, mostly systematic (V3). The schematic has a
       dummy tap on QB, and the drawn divider places the tap and its dummy as mirror images
       with the same stub.
     - The long mismatch set at ss_hot; the drawn clock path, which is not built yet.
   * - P5
     - Reversing the trim bits leaves codes 0, 2, 5 and 7 unchanged, so a short fault row at a
       searched code can miss the trim fault (fs_hot searched code 0).
     - minor
     - Row section_match fits both channels' through responses at the reset code 3 with the
       model's filter fit and compares channel 1's section frequencies with channel 0's. The
       trim fault moves it from 0.05% to 38.9% at tt (through bench, schematic filters).
     - Row section_match; fault entry tests/faults/trim_reversed.patch.

Level loop
----------

The design note *Level loop* and the specification were read by a reviewer who had no part in
the design, with the kit's models, and worked by hand at the worst corners, with single-device
operating points from the kit where a Vgs was needed. The reviewer read the first cut of the
loop (converter 20 um on 2.5 kohm, zero 82 kohm on 1.3 pF, 100 uA shift sinks, replica sink on
nbias). The design was fixed for each serious finding, and the fixes were run with
``signoff sim`` on the schematic at all thirteen corners of scripts/crossings.toml (runs of
2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Above the zero the loop gain crossed over near 10 MHz by hand at tt, with second poles at
       ``level`` (24 to 38 MHz) and ``amp_out`` (39 MHz) left out of the note, for about 50
       degrees of margin at tt and 34 at sf_cold, where the lifts ran at 8 uA. The bench gave
       49.6 degrees at sf_cold.
     - serious
     - Converter 40 um on 1.5 kohm, shift sinks at 120 uA so the lifts carry 29 uA or more,
       and a smaller mid-band gain (zero resistor 30 kohm, later 15 kohm). With the bypass
       later halved for start-up (doc/failures.rst, level loop start-up), the zero sits at
       3 MHz and the margin is 64.5 degrees worst.
     - Bench level_loop_ac, row level_loop_margin at every corner and trim code, and at every
       crossing of ``make crossings``.
   * - L2
     - At sf_cold with low passives the largest shift was 0.40 to 0.41 V (100 uA on 4.3 kohm),
       and the loop used 0.38 V of it with the lifts near 8 uA, so a slightly higher demand
       would rail the loop and leave the output near 0.67 V.
     - serious
     - Shift sinks raised to 120 uA, a largest shift of 0.49 V at sf_cold. The loop now uses
       0.34 V there, with the lift at 29 uA and the amplifier's output at 0.77 V.
     - level_loop_ac operating points (shift_v, amp_v) and rows output_level_low and
       output_level_high at every crossing.
   * - L3
     - The replica's 5 uA feed (pMOS on pbias) and the tap sink (a narrow nMOS on nbias) did not
       match, so 1.7 to 4.4 uA flowed into the divider's 18.5 kohm and lifted the target by 26
       to 94 mV depending on corner. At fs, 1.71 V, 0 C with high passives this would leave
       vdd - lpp at 0.313 V, under the 0.33 V that filter HD3 needs.
     - serious
     - The sink is mirrored from a copy of the replica's feed, so the tap carries only the
       divider's current, and the tap is raised from 0.26 to 0.29 of vdd to keep the level
       that the first cut reached through the error.
     - Row filter_hd3 at every crossing (-66.5 dBc worst, at fs_hot); biquad_p_ac's
       high_q_headroom figure.
   * - L4
     - The note said the replica had the same Vgs as the shunt device. Its body effect puts it
       65 to 140 mV higher.
     - minor
     - The note says so; the difference is part of the follower's Vsd margin.
     - Design note *Level loop*.
   * - L5
     - The note gave the lift's Vsd as the end of the upward span near 180 uA, but at fs_hot the
       lift keeps 0.63 V of Vsd at 146 uA (by hand).
     - minor
     - The note gives the measured 0.48 V of Vsd at 166 uA at fs_hot.
     - level_loop_ac operating point at fs_hot.
   * - L6
     - The divider's 19 uA flows while bias_en is low.
     - minor
     - None; it lies inside the 1 mA of row modes_off_current.
     - Row modes_off_current.
   * - L7
     - Mismatch of the lifts, sinks and shift resistors gives a differential offset of about
       4 mV sigma at biquad_n's output (by hand), and no row bounds it.
     - minor
     - None; the note states the estimate.
     - No row. Not run.

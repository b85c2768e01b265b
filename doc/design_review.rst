Design review
=============

The plan was read against the specification before any design work, by reviewers who had no part in it and who reported only faults they could show with a concrete case. A second reading of the plan added three cases. Each finding below is stated in our own words, with the fix now in the design and the test or run that covers it. A finding whose covering part is not built yet names that part, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The logic was clocked from a divider of the gated receive clock. In STOP that clock is off, so the state machine could never see LP-01, release the divider or load a code. Keeping the clock path running in STOP would break the 5% LP-power row.
     - serious
     - The logic runs on the host's free-running 500 MHz word clock and takes bytes through an asynchronous FIFO. The byte-clock divider only makes ``bclk`` and is released while the clock gate is closed.
     - Lane bench (starts in STOP with every receive clock stopped). The logic bench with bursts separated by STOP is pending (``logic``).
   * - 2
     - A delay line of 190 ps only holds two transitions one UI apart when the first lies below 65 ps. At ff_cold a lane whose first transition sits at 100 ps finds no second one and fails, and a trained pair near an end of the line cannot move.
     - serious
     - The line covers at least 300 ps at ff_cold with 9-bit codes. Near an end both edge codes move by one UI in STOP and the next sync byte realigns the bytes.
     - The lane bench prints the data tap's range from its code-table run at every corner (``line_range_ps``). The delay line bench's sign-off deck gives 346.5 to 388.5 ps on the line alone at every corner (row ``delay_range``). The sweep of every code is pending (``bench-delayline``), and so is the model bench with the clock-to-data phase swept over one UI (``bench-model``).
   * - 3
     - Sixteen deskew codes of 4 ps at ss shrink to about 2.3 ps at ff_cold and span about ±18 ps, while lane skews of 0, +18, -25 and +30 ps need -31 to +24 ps around their mean. One lane sits 12 to 14 ps early before any other error.
     - serious
     - The deskew has 64 codes of at most 2 ps at ss_hot and at least 70 ps at ff_cold. Each lane takes its transitions modulo one UI.
     - Deskew block deck (``benches/blocks/deskew.sp``). The delay line bench holds the deskews at code 32, and their sweep of every code is pending (``bench-delayline``), as is the model bench with the four lane skews.
   * - 4
     - The sampling-point budget left out the midpoint rounding and the deskew loop's own dither. With 4 ps steps it sums to 17 ps against the 12.5 ps limit.
     - serious
     - Delay-line and deskew steps are at most 2 ps at ss_hot, and the data tap has a half-step load so the midpoint is applied exactly. The budget sums to 12 ps.
     - ``sampling_point`` row on the model, pending (``bench-model``).
   * - 5
     - The sync byte has three transitions after runs of different length. Residual ISI moves their crossings, so a lock on them alone sits 4 to 15 ps off the eye centre.
     - serious
     - Training sweeps the data tap over a PRBS7 payload to find both eye edges and stores per lane the offset from their midpoint to the sync-byte lock point. Tracking adds it.
     - Model bench case with a slow CTLE tail, pending (``bench-model``).
   * - 6
     - Alternating E1 and E2 bursts with three votes each moved the data code one step per 80 µs, while a 1 ms supply ramp at ss_hot moves the clock path by 9 to 16 steps per ms. The lag grows past the limit.
     - serious
     - The summed votes of all trained lanes move E1 and E2 together every burst, and the alternating checks adjust only their difference. The loop slews one step per burst.
     - Model bench drift run, pending (``bench-model``).
   * - 7
     - A lane whose trim saturates keeps its reset codes and still enters the mean, so every healthy lane samples up to 27 ps early. A lane that never leaves LP-11 never reaches its burst time-out.
     - serious
     - The mean counts only trained lanes that have not failed. The 256-burst time-out counts clock-lane bursts.
     - Logic bench case with one failed calibration and one silent lane, pending (``bench-logic``).
   * - 8
     - REQUEST enabled BIAS, CLKRX and CLKGATE together. While the bias settles, CLKRX passes runts of any width to the delay line and the dividers.
     - serious
     - CLKGATE opens 40 ns after BIAS and CLKRX.
     - Lane bench. It runs the entry from STOP on transistors with that timing and prints the narrowest byte-clock pulse.
   * - 9
     - The two lines of a lane switch through separate LP receivers, so LP-01 to LP-10 passes through LP-00 or LP-11 and reads as an aborted entry.
     - minor
     - An LP state counts only after 10 ns stable.
     - Logic bench case with 2 ns of skew between the LP lines, pending (``bench-logic``). The lane bench applies every enable 10 ns after its LP state starts.
   * - 10
     - The CI budget counted 25 CPU minutes for faults, but a circuit fault that moves a model row reruns the model at five corners.
     - minor
     - Faults are budgeted at 35 CPU minutes, and both the 8-core and the 2-core wall time are given.
     - CI wall time, recorded with each landing.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The DESERs, each with its own ÷4, were enabled in SYNC by a word-clock signal that is asynchronous to the running 4 GHz clock. The data DESER could start in any of four phases against DIV's byte clock, and an enable arriving between the data and edge clock edges starts the two DESERs one cycle apart, so edge samples meet the wrong data bits.
     - serious
     - Every divider (DIV and the two DESERs) shares one reset, which the logic releases while the clock gate is closed, so all of them count from the first gated edge. A DESER's enable gates only its capture registers and never its divider.
     - DESER block deck (``benches/blocks/deser.sp``) with the enable at an arbitrary time, and the lane bench, which releases the reset in REQUEST before the gate opens and prints the edge votes.
   * - S2
     - With the lane deck starting on an already settled analog path, nothing shows that BIAS and the CTLEs settle within the 40 ns before the clock gate opens.
     - serious
     - The lane deck starts in STOP with LP levels on the pads, applies the enables with the logic's timing and compares the bits of that burst.
     - Lane bench at every corner.
   * - S3
     - With 40 ps end guards and a 300 ps line at ff_cold, E1 has only 95 ps of legal positions, less than one UI, so the pair can jump by one UI in every STOP and the alternating checks see only some transitions.
     - serious
     - The end guard is 15 ps, which leaves E1 145 ps of legal positions, one UI plus 20 ps of hysteresis.
     - Training and tracking sequencer in the logic, pending (``delay-line-end-guard``).

Review of the first lane
------------------------

Building the first lane changed the plan in a few places: every divider shares one reset, the DESERs use our own flip-flops, CLKRX takes a bias input, each lane has its own termination, and the lane bench chooses its own codes and starts without an operating point. A reviewer who had no part in the design read these changes and reported the cases below, two of them shown by short block decks at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The bench set the data code so that the clock's mid-swing crossing landed on the eye centre. A StrongARM takes its input about 14 ps after that crossing at ss_hot, and a centre found from a 1010 pattern misses the PRBS eye centre by the pattern's ISI. With an eye at the 0.40 UI limit the sampling point can fall outside it.
     - serious
     - The bench measures the sampler's aperture delay at the corner with a one-sampler run whose input steps a little later each cycle, finds the crossings from a PRBS7 pattern, and aims the clock crossing at the centre less that delay.
     - Lane bench at every corner (``sampler_aperture_ps``, ``errors``), and the margin scan at tt, whose error-free range is centred +0.031 UI from the trained code (``doc/datasheet.rst``, section Margin scan at tt).
   * - L2
     - The divider reset fell together with the clock gate's enable, while pulses already in the delay line kept arriving for another nanosecond, so an asynchronous reset could cut a byte-clock pulse to a runt.
     - minor
     - The reset is asserted 4 ns after the gate closes, and the narrowest byte-clock pulse is measured to the end of the deck.
     - Lane bench goals on ``bclk_high_min_ps`` and ``bclk_low_min_ps``.
   * - L3
     - The LP-power figure took the worse of a window before the burst and one just after STOP, and the second one still held the clock draining out of the delay line.
     - minor
     - The LP power is read in the last nanosecond of STOP before LP-01, when every node is driven or held in reset.
     - Lane bench ``lp_power_pct`` at every corner.
   * - L4
     - Nothing gates ckd or cke after the delay line, so all four samplers and the DESER dividers clock from gate open to STOP, more than the pending list said.
     - minor
     - The pending entry now names all of it.
     - Pending (``sampler-clock-gating``).
   * - L5
     - The edge DESER launches its bytes on its own byte clock, which follows the edge tap. With the data code at 0 and the edge code at 511 at ss_hot, edge bytes change about half a byte-clock period after DIV's byte clock rises, where they would be taken.
     - minor
     - The edge DESER's byte clock is a lane output (``bclke``), and the bench samples edge bytes on it. The gearbox must write edge bytes on it too.
     - Lane bench (edge votes). The gearbox is pending (``logic``).

Review of the lane's cost and corners
-------------------------------------

A fresh reviewer read the first lane against the specification and the plan, working concrete cases with short block decks of its own, and the lane deck's cost was profiled with ngspice's own counters. The rows below are its findings (R1 to R8) and those of a second reading of the changed plan (R9 to R13), each with what we built and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The lane bench cost about 40 CPU minutes at tt and 78 at ss_cold, and CI took 104 of its 120 minutes with the lane alone. ngspice spent 85% of its time evaluating devices at about 560 time points a nanosecond, in STOP as in DATA. The deck simulated 94 ns, 40 of them waiting for the clock gate.
     - serious
     - The gate delay is 6 word clocks, four times CLKRX's settling of 2.53 ns at ss_hot from the settling deck, and the LP filter 3 words. The bench reads both from the logic's package and places every enable on the word-clock edge of the state table. The deck now simulates 75.6 ns (94 before), the code table has three codes, and the bench prints its simulated time, Newton iterations, time points and CPU seconds. With the cure of R2 the deck runs with a 5 ps maximum step (19,242 time points at tt in place of 42,217), and the bench takes the logic's trained codes in place of its own timing run and code table. ``signoff sim signoff/ermin.toml lane --corner tt`` and ``--corner ss_hot`` cost 19.9 and 19.8 CPU minutes, and their stretch runs 17.8 to 18.7, against the budget's 20 at tt and 40 at the slowest run. The clean-clone sign-off run of commit 77138f2 then took 22.5 at tt for the same counts. The transmitter now drives the channel from B sources, which set no breakpoints (13% fewer Newton iterations), and the lane bench's training holds the corner's supply and temperature, so its characterisation runs no moved decks (81 of 194 CPU seconds). ``signoff sim signoff/ermin.toml lane --corner tt`` then took 14.7 CPU minutes, and 18.1 in an earlier run of the same counts (``doc/notes/lane_time_step.rst``, datasheet section Lane cost).
     - ``benches/blocks/settling.py`` at every corner; lane bench figures ``sim_time_ns``, ``newton_iterations``, ``time_points`` and ``cpu_seconds``; ``tests/test_transmitter.py`` for the B-source table and ``tests/test_characterise.py`` and ``model/tests/test_model.cpp`` for the held characterisation.
   * - R2
     - The lane deck stopped with "timestep too small" at the data pad at ff_hot, and with a 5 ps maximum step at tt after 0.9 ns.
     - serious
     - Cured at its cause. The kit's BSIM-CMG has no Newton limiting under OSDI, so a latch regenerating near its balance point, where the Jacobian is nearly singular, sent one iterate tens of volts off and the model returned NaN, and ngspice restarted every smaller step from it. The named node was a leftover of an earlier iteration. Every deck now loads the kit's own source built with ``fetlim`` on the gate voltages (``devices/bsimcmg_limited.py``), and the lane decks run with a 5 ps maximum step (``doc/notes/lane_breakpoints.rst``, attempt six).
     - The failing decks of the note on both models; ``tests/test_bsimcmg_limited.py``; lane bench at ff_cold and ff_hot.
   * - R3
     - The LP power was read before any burst, where an enable that fails to turn a block off after a burst is never seen.
     - serious
     - The bench reads the LP power before the burst and again in the STOP after it, once the gate has closed, the path has turned off and the dividers are held, and the row takes the worse.
     - Lane bench ``lp_power_before_pct``, ``lp_power_after_pct`` and ``lp_power_pct`` at every corner.
   * - R4
     - Mismatch skews ckd against ckdb by up to 14.8 ps, and one code serves both phases.
     - serious
     - Each deskew carries a 5-bit trim on each of its two chains, about ±23 ps at every corner run. The logic trains the edge pair's trims from the even and odd edge votes and the data pair's from the even and odd eye edges. The model carries a drawn even to odd skew for each pair.
     - ``benches/blocks/phase_skew.py`` stepping both trims along one path from (0, 31) through (16, 16) to (31, 0), seeds 1 to 4 at tt and ss_hot all nulled within one trim step (largest residual 0.55 ps, ss_hot seed 1); the delay line bench's path deck with 20 mismatch seeds at ss_hot and ff_cold (``make delayline-seeds``, outside CI), whose skews of up to 23.29 ps the trims cover at every seed, with the 20-seed run at the other corners pending (``bench-delayline``); model test of ``set_phase_skew``; logic case ``phase_skew``.
   * - R5
     - The delay line stepped back 0.18 ps at its 127 to 128 carry at ff_hot.
     - serious
     - Every slot stage has 67 fins, so each carry into a slot keeps at least one code of margin, and every delay stage has a 4-fin pull-up. The cause at ff_hot was the spread between slots of different bits and the data tap's half step among the cleared bits, not a capacitance per fin that grows on small varactors. At ss_hot a carry then stepped back 3 ps, because 2-fin pull-ups left long runs of loaded stages short of the rail and their duty cycle drifted.
     - ``benches/blocks/delayline_carries.py`` at tt, ss_hot, ff_cold and ff_hot, where every carry steps forward (least +0.05 ps at ff_hot). Row ``delay_monotonic`` of bench ``delayline`` at every corner, whose sign-off deck finds every carry forward (least +0.124 ps, ckd 511 to 512 at ff_hot), and the sweep of every code is pending (``bench-delayline``).
   * - R6
     - A runt from the gate was swallowed by the divide-by-4, so the byte-clock check could not see it.
     - serious
     - The bench measures the narrowest pulse on gck, gckb, ckd, ckdb, cke and ckeb from the gate's opening to its closing, counts ckd edges before the first bclk rise and compares the byte phases of DIV and both DESERs. These figures found a 74 ps last gckb pulse in the lane, cut by CLKRX turning off with the gate, and the shared clock path now turns off one word after the gate closes.
     - Lane bench ``clock_pulse_min_ps``, ``ckd_edges_before_bclk`` and ``byte_phase_spread_ps``; ``benches/blocks/gate_runts.py`` with ``tests/faults/clkgate_latch_bypass.patch`` (10.3 ps against 123.6 ps); logic case ``enable_timing``.
   * - R7
     - A diamond eye passed the height and width rows separately while no 40 mV by 0.40 UI window fits it.
     - minor
     - The width is the longest run of phases with ones above +20 mV and zeros below −20 mV, and the height the least opening over the central 0.40 UI.
     - ``tests/test_measure.py`` diamond-eye test.
   * - R8
     - Nothing gated ckd or cke after the delay line.
     - minor
     - A glitch-free gate on each tap pair, between the delay line and the deskews, closes the edge tap in DATA and the data tap in TRAIL.
     - Lane bench ``energy_pj_per_bit`` and clock-pulse figures.
   * - R9
     - The data and edge pairs skew independently, so the edge samplers cannot see the data pair's skew.
     - serious
     - Training finds the eye edges of the even and odd bits separately and keeps a per-phase data offset and trim.
     - Logic case ``phase_skew`` (+15 ps on the data pair, −5 ps on the edge pair).
   * - R10
     - Folding the phase skew into the deskew codes runs past the deskew's range at ff_cold with a failed lane.
     - serious
     - The per-phase trims sit beside the deskew, which keeps its range for the lane skews.
     - Logic case ``ff_cold_failed_lane``.
   * - R11
     - An edge tap reopened with the clock running starts the edge DESER a word-clock-dependent number of bits from the data DESER.
     - serious
     - A tap gate reopens only in STOP, one word after ``div_rstb`` is held behind the closed gate.
     - Logic case ``enable_timing``; lane bench ``byte_phase_spread_ps`` and edge votes.
   * - R12
     - The CI budget assumed 20 CPU minutes a lane run, but the slow and wire-doubled runs cost about twice tt.
     - serious
     - Each landing records each bench's CPU minutes, and the 20-seed and every-code sweeps are make targets, not CI runs.
     - CI wall time and CPU minutes in each landing's note. The single-corner lane runs at tt and ss_hot and their stretch runs cost 17.8 to 19.9 CPU minutes each (R1).
   * - R13
     - A 40 ps end guard left E1 less than one UI of legal positions, so a pair near a guard moved in every STOP.
     - minor
     - 15 ps, with both codes moved by one UI in STOP.
     - Logic case ``end_guard``, which counts the moves.

Review of the changes for training, gating and drift
----------------------------------------------------

Building the logic, the model and the tap gates changed the plan in several places: the tracking loop moves several codes a burst, the shared clock path turns off a word after the gate, the gate delay and LP filter come from measured settling, tap gates sit after the delay line, the per-phase trims live in the deskew, and training gained a second edge-sweep pass. A reviewer who had no part in these changes read them and reported the cases below, each shown with the logic's Verilator harness on the model at tt or by reading the timing against the RTL trace.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - When every usable lane's data sample sits on a bit crossing after the edge sweep, the second pass moves the data tap by the widest lane's span E2 − E1, which is then zero. One lane alone fails with "no transition pair" at 3 of 16 clock-to-data phases on a clean 193 mV eye, and four matched lanes at 2 of 16.
     - serious
     - Fixed. The retry moves the data tap by a fixed ``UI_CODES_TYPICAL`` (142) half steps, and a lane counts as short under 71 codes or without a pair (``doc/notes/logic_sweep_on_crossing.rst``). ``single_lane_sweep`` and ``matched_sweep`` pass at 16 of 16 phases on the model.
     - Logic cases ``single_lane_sweep``, ``matched_sweep`` and ``single_drift``.
   * - T2
     - Tracking misses ±0.1 UI under the supply ramp, worst just after each turn of the ramp, where the codes move 0 to 2 a burst while the error grows.
     - serious
     - Fixed on the model. The edge samplers vote on the first 16 words of DATA (``EDGE_VOTE_WORDS``, register 0x15), and the loop moves E1 and E2 by 8 codes times the net share of the votes, at most 8 a burst. The 10 ms drift runs of ``python3 benches/model.py --corner C`` end at 0.067 UI at tt, 0.073 at ss_cold, 0.079 at ss_hot, 0.069 at ff_cold and 0.049 at ff_hot (model, ``doc/notes/logic_tracking_slew.rst``).
     - Logic case ``fast_drift``, logic case ``enable_timing`` (edge tap closes 20 to 28 words after the sync byte), the model bench drift run.
   * - T3
     - The lane bench closed the data tap and the data DESER one word before the logic, because it took TRAIL at the synchroniser's output and not one edge later.
     - minor
     - TRAIL is one edge after the synchronised LP-11 sample in the bench too.
     - ``tests/test_transmitter.py`` state-edge test; logic case ``enable_timing``.
   * - T4
     - The lane top drove the clock CTLE from the data lane's ``ctle_en``, so the lane deck could not run the logic's own enables.
     - minor
     - The lane top has a ``clkctle_en`` port, driven with the shared path's timing.
     - Lane bench ``clock_pulse_min_ps`` and ``lp_power_pct``.
   * - T5
     - A filter of three equal samples accepts a state stable for only 4 ns, twice the 2 ns line skew, so an intermediate LP-11 of 4.1 ns aborts an entry.
     - minor
     - ``LP_FILTER_WORDS_RESET`` is 4, which accepts no state stable for less than 6 ns.
     - Logic case ``lp_skew``; lane timeline in ``doc/notes/lane_timeline.rst``.
   * - T6
     - A table in ``doc/logic.rst`` swallowed the paragraph after it.
     - minor
     - A blank line ends the table.
     - Reading the rendered page.

Review of the limited device model, the payload votes and the trained lane codes
--------------------------------------------------------------------------------

This change builds the kit's BSIM-CMG with Newton limiting and runs the lane decks with a 5 ps step, moves the training retry by a fixed count, lets the edge samplers vote for the first words of DATA and steps the tracking loop by the share of the votes, and runs the transistor lane on the codes that the logic trained on the model. A reviewer who had no part in it read the change and reported the cases below, each shown with the logic bench on the model, a scratch case or a small deck.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A START written 7 words after the clock gate closes arrives one word before the delayed apply of the tracking division. The stale apply runs in CAL while ``trim_done`` still holds the last training's value, so CAL ends at once and retraining reports every lane trained with all 16 sampler trims at 0.
     - serious
     - A START clears a pending division and its apply, and CAL counts ``trim_done`` only after ``trim_start`` has restarted the searches (``doc/notes/logic_start_race.rst``).
     - Logic case ``start_race``, START written 0 to 12 words after the gate closes, judged on CAL lasting at least one burst and on the sampler trims. It passes on the fixed RTL and fails at 7 words on the old sequencer (model, tt).
   * - V2
     - The logic bench took DATA as reached only when the edge tap closed with the data tap open, so with 16 vote words a 32-byte training burst closed the edge tap at TRAIL and every lane counted as never in DATA, while the lane bench carried on.
     - minor
     - The logic bench takes DATA from the lane state during HS, and the lane bench's training read fails on a non-zero or missing ``missed_sync`` or ``missed_data`` or a "first problem" line.
     - ``--drift --burst-bytes 32`` gives ``missed_data = 0`` (4 before), and five tests in ``tests/test_lane.py``.
   * - V3
     - ``UI_CODES_TYPICAL`` rested on the 0.883 ps line step from before the delay line's pull-ups. The present tt line steps 0.696 ps a code, so the retry moved the data tap 0.40 UI and the notes overstated the loop's slew.
     - minor
     - ``UI_CODES_TYPICAL`` is 180, and the figures in ``doc/logic.rst`` and ``doc/notes/logic_sweep_on_crossing.rst`` follow the present line.
     - ``single_lane_sweep`` and ``matched_sweep`` at 16 of 16 phases with tt, ss_hot and ff_cold parameters (model).
   * - V4
     - The deskew, edge phase trim and E2 difference loops still compare raw vote counts with thresholds sized for the sync byte's three votes a lane. With about 131 votes a lane, the data deskews moved in 403 to 431 of 499 tracking bursts of the tt drift run, against 172 to 184 before, a dither of about ±0.01 UI a lane.
     - minor
     - Not fixed. Scaling those thresholds with the votes made the deskews walk apart (``doc/notes/logic_tracking_slew.rst``). They should be judged on vote shares, like the common term.
     - The model bench drift run, whose sampling error includes the dither. Pending (``tracking-deskew-dither``).
   * - V5
     - The 8-bit vote counters saturate with ``EDGE_VOTE_WORDS`` at its register maximum of 255, and a true net share of +0.40 read as zero.
     - minor
     - A write above ``EDGE_VOTE_WORDS_MAX`` (28) loads 28, which keeps every count under 255 for any data.
     - Logic case ``edge_vote_cap``: 255 written loads 28, and the edge tap closes 35.9 words after the sync byte.
   * - V6
     - A 144-bit payload is shorter than the 16 vote words, so no lane run closes the edge tap before TRAIL, and the deck's DATA entry is never compared with the logic's.
     - minor
     - Not changed. The lane deck follows the logic's timing from ``rtl/ermin_pkg.sv`` (``benches/burst.py``, ``edge_close``), and the logic bench checks the closing word.
     - ``tests/test_transmitter.py`` edge-close test; logic case ``enable_timing``.
   * - V7
     - The README and datasheet described the energy as measured with the edge tap closed in DATA, while the deck now keeps the edge samplers and DESER on through the whole short payload.
     - minor
     - The documents say that the energy figure includes the edge samplers over the payload, an upper bound for a 4 kB burst, which runs them for 16 of 2,048 words.
     - Reading the README and ``doc/datasheet.rst``.
   * - V8
     - The step comment in ``benches/decks.py`` compared the kit model at 2 ps with the limited model at 5 ps, and row R2 called the stop cured while ``signoff/pending`` still listed it.
     - minor
     - The comment states what the step costs in accuracy, measured against a converged run on the same model, and the pending rows of the stop are gone with the cure. The same comparison showed the 5 ps step places the clock after the delay line 8 ps late, which stays pending (``lane-clock-step``).
     - ``doc/notes/lane_time_step.rst``, clock-edge table.
   * - V9
     - ``measure.sampling_offset`` returned +0.454 UI for instants from a clock at 0.8 times the bit rate, with no error.
     - minor
     - The offset fails when the circular mean's length is under 0.9.
     - ``tests/test_measure.py``, instants from a clock at 0.8 times the bit rate.
   * - V10
     - ``devices/bsimcmg_limited.py`` said converged solutions are unchanged, but the tt sampler characterisation deck starts from another operating point (q at 0.7 V on the kit model, 0 V on the limited one) until its first edge.
     - minor
     - The text says that a transient converges to the same waveform and that a latch may reach another valid operating point.
     - ``tests/test_bsimcmg_limited.py``; every measure of the sampler, line and DESER characterisation decks was identical at tt on both models.

Review of the lane's cost repairs
---------------------------------

To bring the lane bench within its budget at tt, the transmitter now drives the channel from B sources, the lane deck saves only the vectors it writes, and the lane bench's training holds the corner's supply and temperature, so its characterisation leaves out the moved decks. The model's transform also doubled its points. A reviewer who had no part in these changes read them and reported the cases below, each shown with the model, the logic bench or a short deck of its own.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The datasheet put the move of the tt codes (600 to 603 on the data tap) down to the held training, but the logic bench gives 603 and 393 with and without ``--hold``, and 600 and 388 when built with the old transform.
     - moderate
     - The transform note records the move of the codes and of the sampling point, and the datasheet and ``signoff/pending`` name the transform as its cause.
     - ``doc/notes/model_transform_window.rst``.
   * - W2
     - A model test built with the old 16,384-point transform still passed.
     - moderate
     - A test case at ss_hot and 10 Gb/s must give its eye and a pulse inside the window.
     - ``tests/test_characterise.py``, ``model_parameters_ss_hot_10g.txt``.
   * - W3
     - The transform note took its figures from a stretch run whose folder no longer exists.
     - minor
     - The note names the test case, the sign-off run it comes from and the one line changed in it.
     - ``doc/notes/model_transform_window.rst``.
   * - W4
     - A held model accepts only the file's own supply, so a start supply of 0.6649999999999999 V against the file's 0.665 stops the logic bench.
     - minor
     - The lane bench passes the supply and temperature exactly as the parameter file writes them, and fails when they are not the run's own.
     - ``tests/test_lane.py``, held supply and another corner's parameters.
   * - W5
     - No test saw the lane bench drop ``--hold``, the logic bench accept ``--hold`` without ``--drift``, or the OSDI build lose ``--target_cpu generic``.
     - minor
     - Tests for each.
     - ``tests/test_lane.py``, ``tests/test_logic_bench.py``, ``tests/test_bsimcmg_limited.py``.
   * - W6
     - A B source's ``pwl`` extrapolates its first and last segments, where a V source holds its end values.
     - minor
     - ``transmitter.source_lines`` rejects a table that does not start at 0 or does not end level.
     - ``tests/test_transmitter.py``.

Review of the logic, the model and the refiled plan
---------------------------------------------------

A fresh reviewer read the landed logic, model and five-corner lane against the specification and the plan, and a second reading followed the refiled plan. The rows below are their findings on a stuck data lane. R15 comes from the first reading and R19 from the second, on the first fix that R15 proposed.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - A lane whose pads and LP signalling work but whose HS data is stuck at 0 trims normally and takes part in every burst. Its edge sweep never finds agreement, every step is retried, both passes run to the ends of the line, and the 256-burst time-out from the start of training fails the other three lanes at burst 256, in the middle of their eye sweep. Stuck at 1 the lane failed alone only because its vote counter armed on zero words that the bench delivered ahead of the stuck level.
     - serious
     - A lane whose data words in SYNC hold one constant value for more than ``SYNC_TIMEOUT`` words of an EDGE or FINE burst fails at once with the no-pair flag, and the time-out counts the bursts of each training phase on its own (``doc/notes/logic_stuck_lane.rst``).
     - Logic cases ``stuck_at_0`` and ``stuck_at_1``: lane 2 fails at burst 2 and lanes 0, 1 and 3 train in 154 bursts and carry 24,576 bits without error (model, tt). On the RTL of commit 7d41c35 with the leader starting at LP-00, lane 2 failed at burst 203 and the others by the time-out at burst 256.
   * - R19
     - The fix first proposed for R15, failing a lane that misses agreement in two retried steps, would fire in the first edge pass, where a data sample on a crossing leaves about one phase in five without a pair, so it would fail healthy lanes. The bench fed LP-00 to the samplers as zeros, which is how the stuck-at-1 case passed.
     - serious
     - A lane is judged stuck only on its own data words, the no-pair rule applies only after both edge passes, and the stuck level holds from HS entry. The bench passes LP-00 and LP-11 to the model as undriven bits, which reach the samplers as a differential zero, and the stuck cases hold 40 ns of LP-00 before the leader. That LP-00 failed every lane on the old RTL, so the lane now takes its leader only after ``HS_SETTLE`` words of SYNC, and the aligner and the edge votes start from the leader (``doc/notes/logic_lp00_leader.rst``).
     - Logic cases ``stuck_at_0`` and ``stuck_at_1`` at tt, ss_hot and ff_cold parameters, and ``single_lane_sweep`` and ``matched_sweep`` at 16 of 16 phases with the same three (model).

Review of the stuck-lane mend
-----------------------------

A fresh review of the stuck-lane mend ran the logic bench with other leaders, LP-00 times, trails and training payloads than the cases' own. The rows below are its findings, and each has a logic case that failed on the RTL before its fix and passes after it (``ermin_logic_bench --package rtl/ermin_pkg.sv --parameters P --case C``, P the tt parameters of ``benches/characterise.py``, model).

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With the leader starting at LP-00 and ``HS_SETTLE`` at reset, leaders just above the shortest that the lanes took trained wrongly without a failing flag. The burst start decided whether a lane saw the leader, and an eye-sweep burst that missed it counted as an eye edge. The lanes trained off centre or lost bursts in tracking with only the sticky sync time-out flag set.
     - serious
     - A lane fails with the sync time-out flag when a LOCK or EYE burst gives it no leader with a word to spare or a LOCK burst gives it no sync byte. The logic's document states the shortest accepted leader, 8 ns of HS-0 after SYNC entry, 18 bytes from LP-00 in the logic bench (note Short leaders in the lock and the eye sweep).
     - Logic case ``short_leader``: leaders of 12 to 24 bytes at three burst start sequences. From 18 bytes every lane trains, below it every lane trains within 0.1 UI or fails with a flag. Before the fix leaders of 13 to 15 bytes trained lanes that then lost up to 29,672 of 65,536 bits.
   * - V3
     - With 40 ns of LP-00 before the leader and ``HS_SETTLE`` at reset, the healthy lanes trained with every flag clear and one lane then sampled up to 0.143 UI off centre. The eye sweep's relaxed sync took a single one among the samplers' decisions on LP-00 for the sync byte's even bits.
     - moderate
     - The relaxed sync searches only from four words before the latest word at which a strict sync of the same training found the sync byte (note Relaxed sync on the samplers' decisions on LP-00).
     - Logic case ``lp00_reset_settle`` at four burst start sequences: every lane trains, worst sampling error 0.050 UI (run with ``--verbose``). Before the fix two sequences sampled 0.104 and 0.143 UI off centre.
   * - V4
     - The stuck rule counted any run of more than ``SYNC_TIMEOUT`` constant words in SYNC, and a sweep burst holds the lane in SYNC through its trail. With a 140-byte trail every healthy lane failed with the no-pair flag.
     - moderate
     - A lane's HS data is stuck when a sweep burst gives it at least 32 data words after its settle words and fewer than 20 of them hold both levels (note Stuck-data rule on long trails and short training bursts).
     - Logic case ``long_trail``: every lane trains in 171 bursts, no error. Before the fix every lane failed with the no-pair flag.
   * - V5
     - With training bursts of 90 bytes a stuck lane's burst is shorter than ``SYNC_TIMEOUT`` words, so the rule missed it. It failed at burst 204 and the other lanes took 270 bursts.
     - minor
     - As V4.
     - Logic cases ``stuck_short_0`` and ``stuck_short_1``: lane 2 fails at burst 3, the others train in 156 bursts.

Review of the lane's clock accuracy and the model's clock path
---------------------------------------------------------------

The rows R14, R16, R17 and R18 of the design review of the plan are built in this change. A fresh reviewer then read the change with the stuck-lane mend above and reported V1 to V8. V1 and V3 to V5 are in the table above, and the rest are here.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The model's clock path came from a line deck whose taps each drove a deskew input and from a deskew deck alone, so the tap gate between them (8.1 ps at tt) was in no characterisation deck.
     - serious
     - ``benches/blocks/model_path.sp`` runs the lane subcircuit itself from ``ck`` to the four sampling clocks, with the clock gate, the line, both tap gates, both deskews with their trims and every clock load of the lane (``doc/notes/model_path_tolerance.rst``).
     - Rows ``lane_sampling_even`` and ``lane_sampling_odd`` at every corner.
   * - R16
     - The lane decks' 5 ps step placed the sampling clocks about 10 ps late, and nothing held the transistor sampling point of the trained codes.
     - serious
     - The lane decks that give timing figures run to within 2 ps of a converged run, and the rows ``lane_sampling_even`` and ``lane_sampling_odd`` hold the sampling point within ±0.1 UI (``doc/notes/lane_time_step.rst``, section Accurate lane decks).
     - Those rows at every corner, and the comparison at tt and ss_hot in that note (``benches/clock_convergence.py``).
   * - R17
     - Accurate clocks at 1e-16 C took 2.2 times the Newton iterations of the 5 ps deck.
     - serious
     - The trapezoidal rule at 3e-17 C reaches the converged edges in fewer iterations, and the three stretch runs keep the 5 ps step.
     - The lane bench prints ``newton_iterations`` at every corner, recorded at each landing.
   * - R18
     - The sampling rows add the characterised sampler aperture that the model also trains with, so a sign slip in it would move both together.
     - serious
     - ``make margin-scan`` steps the data code in 1/8 UI on each side until the lane fails and bisects each edge to 1/32 UI.
     - ``tests/test_margin_scan.py``, and the scan at tt on commit ed122d7, which found the error-free range from −12/32 to +14/32 UI, centred +0.031 UI from the trained code.
   * - V2
     - ``benches/burst.py`` sends the sync byte 1 ns after SYNC, where the logic now needs 8 ns of HS-0, so the lane deck plays a burst that the logic would not align.
     - moderate
     - None in this change. The deck leaves out 7 ns of a leader through which the receive path holds its SYNC state, to stay within the lane's budget (``doc/notes/lane_timeline.rst``).
     - ``lane-leader`` in ``signoff/pending``.
   * - V6
     - A charge tolerance of 1e-16 C left the path deck's ``ckd`` 4.65 ps late against a run at 1e-19 C, and the first reference of the clock check (5e-17 C) was itself about 3 ps late, so the check would have passed a deck outside 2 ps.
     - serious
     - The lane's timing decks run on the trapezoidal rule at 3e-17 C, and the reference is Gear at 1e-17 C with a 10 ps step.
     - ``doc/notes/lane_time_step.rst`` at tt and ss_hot, and ``tests/test_decks.py``, which holds the reference tighter than the deck in charge and step.
   * - V7
     - The path deck stopped 23 ps after the second ``ckdb`` edge at ss_hot, and with the wire loads doubled that edge came after the stop, so the stretch run at ss_hot could not characterise.
     - moderate
     - The deck runs 1.5 ns past the second ``gck`` edge. At ss_hot with the wire loads doubled the path to ``ckd`` takes 910.3 ps and every edge is found.
     - The stretch runs of the sign-off at ss_cold and ss_hot.
   * - V8
     - The path deck at 1e-17 C more than doubles the characterisation (229.7 to 504.5 CPU seconds at tt), which takes the model bench past its 25 CPU minutes and the logic bench past the 20 of logic, reset and flow. The lane bench's deck time-out of 90 minutes lay beyond its signoff limit of 60.
     - moderate
     - The bench limit is now 100 minutes. The characterisation's cost is not cut yet.
     - The CPU time of the sign-off run. In the clean-clone run of commit ebbf6d0 the model bench took 1.13 of the tt lane deck's CPU time against its 1.27 and the logic and reset benches 0.55 against their 0.58 (datasheet, section Logic and model), so the row ``cpu-budget`` left ``signoff/pending``. The characterisation's cost is not cut.

Review of the block benches
---------------------------

The sampler, offset and delay line benches, the layout fault and the crossed corners were read against the specification and the plan once they had landed. The rows below are the findings that bear on the CTLE, the samplers, the delay line bench, the stuck-lane rule and CI's time, and each names what now covers it. All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The delay line bench ran both taps through their tap gates and deskews at a 1.5 ps step, about 37 CPU minutes a corner, so it was left out of the sign-off configuration and the three delay rows, binding at every corner, were judged by nothing in CI. Its steps had never been compared with a converged run.
     - serious
     - Bench ``delayline`` runs the line alone into the lane's two tap gates with the lane's wire loads, on every carry of every bit with every higher bit clear and set and both ends, both taps. It times each edge two periods after the code change, with Gear at 1.5 ps at tt and the slow corners and the trapezoidal rule at 1 ps at the fast corners (``doc/notes/delayline_signoff_deck.rst``). The path deck, the sweeps and the seeds are make targets (``delayline``, ``delayline-sweep``, ``delayline-seeds``).
     - Rows ``delay_range``, ``delay_step`` and ``delay_monotonic`` at every corner and ``delay_range_wire2x`` and ``delay_step_wire2x`` at ss_cold and ss_hot. ``tests/test_delayline.py``. The deck's cost stays over its share (``delayline-budget``).
   * - R23
     - The passives spread independently of the transistors. At ss, 0.665 V, 85 °C with fast passives the data CTLE's eye through the channel closed to 42 mV and 0.36 UI, below the 0.40 UI that the lane's eye must hold at the slow corner, and the locked corners never reach that crossing.
     - serious
     - The CTLE's input pairs have 96 fins, so its tails keep their headroom there and pass the bias's extra current on as transconductance (``doc/notes/ctle_headroom_common_mode.rst``).
     - Rows ``ctle_eye_height_fast_passives`` and ``ctle_eye_width_fast_passives`` of bench ``ctle`` at ss_cold and ss_hot. The lane bench at ss_hot with fast passives (5 ps deck, ``signoff sim`` on commit ebbf6d0) carried PRBS7 without error with an eye of 135.5 mV and 0.781 UI, where it gave 45.4 mV and 0.438 UI before.
   * - R24
     - The sampler and offset benches held the sampler inputs at 0.25 V, while the CTLE gave 0.206 V at ss_cold and 0.297 V at ff_hot. At 0.206 V the offset bench left seed 15 at −10.7 mV, because the calibration devices inside the sampler carried their own mismatch into the trim.
     - serious
     - The CTLE holds its output common mode by feedback, and calibration moved into it, so the samplers trim through the path and at the common mode they see on data. Both benches feed the samplers at the CTLE's own common mode of the corner (``doc/notes/sampler_offset_common_mode.rst``).
     - Rows ``sampler_resolve``, ``sampler_offset`` and ``offset_seeds``, and ``ctle_common_mode`` at every corner. The offset bench with its inputs at 0.2 V and 0.3 V at ss_cold and ss_hot, outside CI, left at most 6.8 mV.
   * - R25
     - The crossed corners ran the sampler block deck, which folds the resolve time into one clock period, so a sampler that missed an edge read as a pass.
     - minor
     - The crossed corners run the sign-off deck ``benches/sampler.sp``, which cannot fold, with the CTLE's common mode at each crossing.
     - ``make crossed-corners`` (block ``sampler_resolve``), recorded in the datasheet's section Crossed corners.
   * - R32
     - The first rows asked of the CTLE named only the slow corners, although its output common mode reached 0.326 V at ff, 85 °C with slow passives, and the eye deck loaded it with fixed capacitors rather than its samplers.
     - serious
     - Bench ``ctle`` runs PRBS7 through the channel into the CTLE loaded by its four samplers, clocked as in the lane, with the lane's wire loads. Its rows hold the eye and the output common mode at every corner, with fast passives at the slow corners and slow passives at the fast ones.
     - Rows ``ctle_eye_height``, ``ctle_eye_width`` and ``ctle_common_mode`` at every corner, and the same rows with ``at`` at the four crossings.
   * - R26
     - The stuck-data rule counts varied words, and LP-00 decided by two samplers whose offsets have opposite signs gives varied words in every word. With a 40 ns LP-00 prepare and ``HS_SETTLE`` at its reset value about 16 such words reach SYNC, and every stuck case wrote ``HS_SETTLE`` 24 or had no LP-00.
     - minor
     - A bench case with that prepare, ``HS_SETTLE`` at reset and lane 2's data samplers set 0.72 of a trim step above and below zero, which their trim search leaves as residuals of ±2.40 mV at tt. With the model parameters of ``tests/cases/model_parameters_tt.txt`` 15 or 16 varied words a burst follow the settle words, and the rule fails lane 2 at the second burst.
     - Logic case ``stuck_opposite_offsets``: lane 2 fails alone for its data, and the other three train and carry PRBS7 without error. The model test of ``set_sampler_offset``.
   * - R27
     - The README placed the lane's timing clock edges within 1.5 ps of a converged run at tt from decks of an earlier commit with other trained codes.
     - minor
     - Measured again on the tt lane deck of the clean-clone sign-off run of commit 50a65e5, whose cells and codes are the present ones: every sampling clock edge within 1.28 ps and every edge of a timing net within 1.64 ps, on ``bclk``.
     - ``benches/clock_convergence.py`` at tt, recorded in ``doc/notes/lane_time_step.rst`` (section Present cells and codes).
   * - R28
     - The delay line bench in sign-off at 37 CPU minutes a run would take CI to about 109 minutes, and the flow, the faults and IBIS-AMI then past CI's 120-minute limit.
     - serious
     - The sign-off deck is the line alone at 127,000 to 171,000 Newton iterations a run, and CI keeps within 90 minutes of wall time. In the clean-clone CI run of commit 45c95aa a run took 0.30 to 0.44 of the tt lane deck's CPU time against its 0.28.
     - CI's wall time and each bench's share of the tt lane deck at each landing. The row ``delayline-budget`` stays in ``signoff/pending``.
   * - R33
     - The first accuracy bound for the delay steps, 0.05 ps, equalled the thinnest carry of the line alone at ff_hot, so a reading of +0.04 ps against a converged −0.01 ps would pass both.
     - minor
     - The sign-off deck's three thinnest steps and largest step of each output lie within 0.0107 ps of the same deck run with Gear at 0.5 ps and 1e-16 C at tt, 0.0111 ps at ff_cold and 0.0077 ps at ff_hot. The thinnest carry of the converged run is +0.119 ps at ff_hot.
     - ``make delayline-accuracy CORNER=tt``, ``ff_cold`` and ``ff_hot``, recorded in ``doc/notes/delayline_signoff_deck.rst``; ``tests/test_delayline.py`` for the comparison.
   * - R20
     - A circuit fault aimed at a lane row reruns the lane at every corner, and a slip that only shifts a characterised delay is trained out, so the fault that must move a model row would be unaffordable or uncaught.
     - serious
     - The fault ``delayline_edge_varactor_flavour`` puts the edge tap's varactors on the lvt flavour, so each edge code adds 12 to 16% less delay than two data codes. The model takes the shorter edge table from its line deck, and as tracking moves E1 and E2 with the supply ramp and temperature sweep the data code E1 + E2 moves the data clock further than the edges. The worst sampling error rose to 0.109 to 0.210 UI against 0.062 to 0.084 UI clean (the fault's run inside the clean-clone CI of commit 869ced5, model characterised on schematic decks).
     - The ``[[fault]]`` entry aimed at ``sampling_point``, caught at every corner in that run.
   * - R29
     - A fourth fault aimed at the delay line bench would rerun it at five corners and take CI to about 109 minutes.
     - serious
     - The second circuit fault, ``ctle_reference_flavour_slip``, is aimed at the ctle bench. It puts the CTLE's common-mode reference input on the rvt flavour and raises the output common mode by 119.5 to 123.0 mV, past 0.3 V at every corner, in 102.9 CPU seconds over the five decks in the clean-clone CI of commit 869ced5.
     - The ``[[fault]]`` entry aimed at ``ctle_common_mode``, and the faults' CPU time at each landing.
   * - R31
     - The model takes each tap on straight lines through three codes, so a slip in the fine bits cannot move a model row.
     - serious for the fault
     - The model-moving fault changes every code of the edge tap, which the line deck's three codes see. A clock path more sensitive to supply was tried first, and the loop kept the sampling error within the limit at tt up to 4 times the clean sensitivity and at ff_hot up to 4.5 times (``doc/notes/planted_circuit_faults.rst``).
     - The ``[[fault]]`` entry ``delayline_edge_varactor_flavour``.

Review of the CTLE's common-mode loop and calibration
-----------------------------------------------------

A reviewer who had no part in the change read the first mended CTLE and sampler (commit 005d34d) with scratch decks of its own, and the benches built with the change reported two more cases. The rows below are those findings.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The 96-fin stages peaked harder, and at ff_cold the model's fit of one zero and three real poles missed the CTLE's AC points by 3.01°, past its 3°, so the model, lane and logic benches stopped there.
     - serious
     - Degeneration of 550 Ω and 400 fF in place of 700 Ω and 300 fF, and second-stage loads of 600 Ω. With both the fit misses by 0.97° at ss_hot to 2.12° at ff_cold (``python3 benches/characterise.py --corner C`` on commit 8e36c8c). Before the 600 Ω loads it missed by 2.83° at ff, −20 °C with slow passives, and that crossing has not been fitted since.
     - The characterisation inside the lane, model and logic benches, which stops when the fit misses its limits.
   * - W2
     - The planted layout fault patched the wire load of an input gate that the sampler no longer has, so it could not apply.
     - serious
     - The same unit slip sits on the plate of the largest trim capacitor, where the sampler bench reads 535.6 and 539.7 ps at the slow corners.
     - The ``[[fault]]`` entry ``sampler_wire_unit_slip``, and ``tests/test_faults.py``, which applies every fault patch to a copy of the tree.
   * - W3
     - With ``cal`` high the first stage is off, so its own offset is never trimmed. Over 20 seeds of the first mended cell it left 7.3 mV rms at tt and up to 27.5 mV at ff_cold at the samplers.
     - minor
     - None in this change. The first cell left the whole CTLE's offset untrimmed too (9.4 mV rms at tt). Trimming it would need a state with the first stage on and both inputs at one level.
     - Not covered. The eye rows of the lane and of bench ``ctle`` keep more than 90 mV above their 40 mV.
   * - W4
     - The common-mode loop's 8-fin sense pair and 4-fin mirror spread the output common mode by 25 mV rms, 0.200 to 0.324 V over 20 seeds.
     - minor
     - A 64-fin sense pair and 32-fin mirror, 9.6 mV rms (0.236 to 0.272 V at tt), with the tail diode at 40 fins and 400 fF of compensation for at least 51.7° of phase margin.
     - Scratch decks only, recorded in ``doc/notes/ctle_headroom_common_mode.rst``. No bench of the project draws mismatch in the CTLE.
   * - W5
     - Nothing in sign-off drove ``cal`` high, so a broken calibration switch in the CTLE would pass CI.
     - minor
     - The offset bench's common-mode deck sends HS-0 to the CTLE with ``cal`` high and fails when more than 1 mV reaches its outputs.
     - Rows ``sampler_offset`` and ``offset_seeds``, and ``tests/test_offset.py``.
   * - W6
     - With ``cal`` high the second stage's pair runs with its gates at ground and little drain voltage, so the samplers see a lower source impedance in calibration (381 Ω against 614 Ω at 100 MHz at tt, first mended cell).
     - minor
     - None. The offset bench with a CTLE of its own for each seed (``--path ctle``) trimmed every seed to the same code as its resistor path at tt and ss_hot.
     - That run, recorded in ``doc/notes/sampler_offset_common_mode.rst``.
   * - W7
     - The data samplers' kickback notches the eye near its centre, so the alignment of ``measure.eye`` can take either of two peaks 12 ps apart, and eye figures of equal runs differ by up to about 6 mV and one phase. The lane's eye figures carry the same spread.
     - minor
     - None in this change.
     - Not covered.

Review of the front end, the delay rows and the flow
----------------------------------------------------

The review that followed the CTLE's common-mode loop, the delay line bench and the first flow runs
reported R34 to R38 against the plan. R34 and R38 bear on the logic and are worked in this change.
R35 to R37 bear on the sampler trim, the CTLE's calibration and the clock gate's margin and are not
built yet.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - The sequencer worked out every lane's codes, sums, means and products in the one word clock after the division, 13.1 ns deep at the slow corner against the 2 ns word clock, with 856 of its 929 register inputs missing the period.
     - serious
     - The update is a short program over the burst gap. A pass reads each lane's burst results one lane a word clock, a serial division gives the vote share, and each phase's steps follow through a few adders, with passes over the lanes where a phase sets each lane's codes. The codes wait in shadow registers that load in one cycle while the gate is closed. One trim search visits the sixteen samplers. With the old trim searches the logic bench gave the same report to the last digit in all 25 cases and in a 10 ms drift run at tt. The stock flow routed the logic of commit 5966919 with no violation, and its update missed the 2 ns word clock by 733 ps at the slow corner with the 5% derate, so the steps still hold too many adders between registers (note "Logic too large for the flow's budget and too deep for the word clock").
     - Logic cases ``short_exit`` (an LP-11 of 100 ns, every update over before the next gate opens, the longest 37 words from the strobe) and ``early_burst`` (a gate opened within the update keeps the old codes), and ``start_race`` over the whole update. The six flow rows of the flow bench, met by the routed logic of commit 2129c58 outside CI.
   * - R35
     - The trim is found once at power-up and held through the supply and temperature moves, but the offset bench trims and measures at one condition.
     - serious
     - Not built yet.
     - Not covered.
   * - R36
     - With ``cal`` high the CTLE's second stage runs in triode, so the trim cancels a third of its offset and none of the first stage's.
     - serious
     - Not built yet.
     - Not covered.
   * - R37
     - The common-mode loop slowed the CTLE's start, so ``GATE_DELAY`` of 6 words is 2.5 times the worst settling, not four.
     - moderate
     - Not built yet.
     - Not covered.
   * - R38
     - The plan's first cap of 20,000 cells does not fit the flow's share of CI.
     - budget
     - The sequencer's update as a program, one trim search for sixteen samplers, gearboxes of six words and burst counters only as wide as their readers. The logic went from 42,869 to about 26,300 cells in our own count (Yosys with the slow RVT Liberty and hierarchy kept), against the plan's 12,000, and registered lane reads and smaller lane blocks took it to 25,466 (27,662 in the flow's synthesis).
     - Not met. The row ``flow-budget`` of ``signoff/pending`` holds the figures.

A burst whose LP-01 and LP-10 last 20 ns or less, below the standard's 50 ns, can enter SYNC while
the update still reads the lanes' votes for their deskews and phase trims. The lane then clears its
results on entry into SYNC, and it loses that update's deskew and trim step (lane 3's deskew stayed
at 50 where the undisturbed update gave 51, in a run of ``early_burst`` with those LP states). No
case holds this, since the standard's LP states end the update first.

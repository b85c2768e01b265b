Logic and model verification
============================

The logic is verified in closed loop. Verilator compiles ``ermin_logic`` (four data lanes and the
clock lane) and a C++ harness in ``benches/logic/`` links it with the receive-path model of
``model/``. The harness plays the transmitter and the analog. It drives each lane's LP lines through
the burst sequence, and while a lane's gate and tap enables are open it toggles that lane's ``bclk``
and ``bclke`` at 1 GHz and presents the data and edge bytes that ``Receiver::byte`` returns for the
line's bits, with the codes, trims and ``cal`` that the logic drives at that moment. The logic's
loops (trim search, edge sweep, eye sweep, tracking and the end guard) therefore close through the
model exactly as they would through the lane.

Harness
-------

Time runs in femtoseconds. ``wclk`` has a period of 2000.5 ps, 250 ppm slower than half the byte rate,
so the gearbox write side gains about half a word in a 4 kB burst. The byte clocks lie on a fixed
500 ps grid that is unrelated to ``wclk``, and a lane's byte clock starts on the grid's next rising
edge after ``gate_en``, its tap enable and its ``div_rstb`` are all high. The bytes change just after
``bclk`` rises, as the DESER's byte register does, each holding the eight bits of the byte period that
has just ended (oldest bit in bit 0). A DESER whose enable is low delivers zeros. LP-10 reaches the
model as ones and LP-01 as zeros. LP-00 and LP-11 hold both lines at one level, so their bits go to
``Receiver::byte`` as undriven and reach the samplers as a differential zero, on which the samplers'
offsets and noise decide. The model is called
on every byte period of the lane's clock, so that its fixed latency holds the burst's own line bits
when a DESER turns on, not the last burst's (``doc/notes/logic_stale_model_bytes.rst``).

Each burst follows the same plan. The clock lane goes LP-01, LP-10 and HS, 40 ns apart, then every
data lane does the same, and after an LP-00 time without HS drive (none unless a case sets one) its
HS part carries 24 bytes of HS-zero, the sync byte 0xB8, the PRBS7
payload (a new seed each burst) and four bytes of trail before LP-11. The clock lane returns to LP-11
40 ns after the last data lane, and STOP follows. Every burst start has a random offset of up to 1 ns,
so the sync byte lands at every bit offset of the byte clock over a run.

The pass criteria come from outside the logic. Its registers are read only for E1 in ``end_guard``,
for the training phase in ``start_race``, for ``EDGE_VOTE_WORDS`` in ``edge_vote_cap`` and for the
lane flags, printed with a case and in ``short_leader``, ``lp00_reset_settle`` and ``long_trail``
read to tell a lane failed with a flag from a lane failed without one, and its lane states only to tell when a lane is in DATA. For every lane the harness keeps the data
bytes delivered while ``ddes_en`` was high, searches the sync pattern at every bit offset behind at
least 32 zero bits, and compares the payload behind it with what was sent. The zeros keep a pattern
among the samplers' decisions on LP-00 from passing for the sync byte. A payload bit that never arrived counts as an error. The
sampling error is the size of ``Receiver::sampling_error_ui`` (the worse phase of the data pair, in UI)
with the logic's codes at the first, middle and last payload bit of each burst. Every word clock it also checks that ``coded``, ``codee``, a lane's deskew
codes and its phase trims change only while that clock is gated, and from 200 ns after the clock
lane's LP-11 until the next burst it checks that every enable except the tap enables is low and that
no byte clock runs.

Lanes are healthy when they are expected to train. A case passes when every healthy lane has trained
and not failed, every burst after training finds the sync byte, reaches DATA and carries its payload
without error, the worst sampling error stays within ±0.1 UI, and no code moved with its clock
running. A lane counts as in DATA when the logic's own state of that lane (``lane_state``, which
Verilator makes readable to the harness) is DATA on a word clock during HS, so a burst of any length
that finds its sync byte reaches DATA whatever ``EDGE_VOTE_WORDS`` is. Training starts by itself after reset. Its bursts carry 256 payload bytes and 400 ns of STOP,
and a case fails if a lane has neither trained nor failed after 300 of them.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - What it drives
     - What it checks beyond the common checks
   * - ``bursts_in_stop``
     - zero lane skew, eight bursts of 128 bytes with 2 µs of STOP between them
     - enables low and byte clocks stopped in every STOP
   * - ``lane_skews``
     - lane skews of 0, +18, -25 and +30 ps against the clock lane
     - all four lanes centred
   * - ``phase_sweep``
     - eight clock-to-data phases over one UI, added to the lane skews, each trained from reset
     - every phase trains and centres
   * - ``ctle_tail``
     - a low CTLE doublet (zero at 800 MHz, pole at 600 MHz) added to the model, a tail of a quarter of the step over about two UI
     - the stored sync-byte offset brings the sampling point within ±0.1 UI
   * - ``fast_drift``
     - after training, supply swept from 0.665 to 0.735 V in 1 ms and back in the next, the specification's fastest rate, bursts of 1 kB every 20 µs
     - tracking holds every lane error-free and centred
   * - ``failed_lanes``
     - lane 1 samplers stuck at one (its trim search cannot balance), lane 3 held in LP-11
     - lanes 1 and 3 marked failed, lanes 0 and 2 trained and error-free
   * - ``lp_skew``
     - 2 ns between the two LP lines of every lane (lane 2 the other way round)
     - no aborted entry
   * - ``aborted_entry``
     - after training, lane 0 goes LP-01 and back to LP-11
     - lane 0 back in STOP and error-free in the next bursts
   * - ``phase_skew``
     - +15 ps from even to odd on every data pair and -5 ps on every edge pair, the model's own phase skew set to zero
     - each phase centred on its own eye
   * - ``ff_cold_failed_lane``
     - ff_cold model parameters, lane 0 samplers stuck, +15 ps phase skew on both pairs of lane 2
     - lanes 1 to 3 centred with lane 0 left out of the mean
   * - ``end_guard``
     - ff_cold parameters, after training the clock path gets shorter at 100 ps/ms with bursts every 2 µs, turns 0.3 ms after the first move and comes back as far
     - the pair moves by one UI in STOP at least once and moves back at most once
   * - ``enable_timing``
     - one burst after training, with every enable change logged
     - each LP state taken ``LP_SYNC_STAGES`` − 1 + ``LP_FILTER_WORDS_RESET`` words after the first word edge behind it, ``gate_en`` ``GATE_DELAY_WORDS_RESET`` words after REQUEST, ``div_rstb`` one word after it, ``div_rstb`` falling ``DIV_RESET_AFTER_GATE_WORDS`` words after the gate closes and the tap enables one word after that, ``etap_en`` and ``edes_en`` falling together ``EDGE_VOTE_WORDS_RESET`` + 4 to + 12 words after the sync byte's last bit (about 8 words of model, gearbox and aligner latency), all read from ``rtl/ermin_pkg.sv``

   * - ``single_lane_sweep``
     - lanes 1 to 3 never enter HS, and the clock-to-data phase steps over one UI in 16 steps, each trained from reset
     - lane 0 trains and centres at every phase
   * - ``matched_sweep``
     - all four lane skews at 0, the same 16 phases
     - every lane trains and centres at every phase
   * - ``single_drift``
     - lane 0 alone, trained at 0.665 V, then the supply swept over its range in 1 ms and back for 2 ms
     - tracking holds lane 0 error-free and centred
   * - ``start_race``
     - after training, one burst, then ``START`` written 0 to 40 words after ``gate_en`` falls (41 runs), so that it lands at every word of the update and code load
     - every lane retrains, CAL still holds 16 words after the write and lasts at least one burst, and at most two more of the 16 sampler trims are 0 than after the first training
   * - ``edge_vote_cap``
     - ``EDGE_VOTE_WORDS`` written as 255, then bursts of 1 kB
     - the register reads back ``EDGE_VOTE_WORDS_MAX`` from ``rtl/ermin_pkg.sv``, and the edge tap closes that many words + 4 to + 12 after the sync byte's last bit
   * - ``stuck_at_0``
     - lane 2's HS bits all zero from the leader to the trail, its LP lines as every lane's, 40 ns of LP-00 before every leader and ``HS_SETTLE`` written as 24
     - lane 2 fails with the no-pair flag alone, lanes 0, 1 and 3 train within 256 bursts and pass the common checks
   * - ``stuck_at_1``
     - the same with lane 2's HS bits all one
     - as ``stuck_at_0``
   * - ``stuck_short_0`` and ``stuck_short_1``
     - as ``stuck_at_0`` and ``stuck_at_1``, but with training bursts of 90 bytes, the leader starting at LP-00 and ``HS_SETTLE`` at reset
     - as ``stuck_at_0``
   * - ``stuck_opposite_offsets``
     - as ``stuck_at_0`` with ``HS_SETTLE`` at reset, and lane 2's data samplers set 0.72 of a trim step above and below zero, so that their residuals after the trim search are of opposite sign and every word decided on LP-00 holds both levels
     - as ``stuck_at_0``, and the two residuals of opposite sign and larger than the noise
   * - ``short_leader``
     - leaders of 12 to 24 bytes from LP-00 at three burst start sequences each, the same plan in training and after it
     - from 18 bytes, the shortest leader that the logic accepts, every lane trains and passes the common checks, and below it every lane either does so or fails with a flag
   * - ``lp00_reset_settle``
     - 40 ns of LP-00 before every leader with ``HS_SETTLE`` at reset, at four burst start sequences
     - every lane trains and passes the common checks, or fails with a flag
   * - ``long_trail``
     - a trail of 140 bytes, longer than ``SYNC_TIMEOUT``, in every burst
     - every lane trains and passes the common checks
   * - ``short_exit``
     - training and tracking with the data lanes' LP-11 between bursts at 100 ns, the shortest that D-PHY allows after a burst
     - every lane trains and carries its payload without error, the sequencer is idle at every rise of ``gate_en``, and no update is longer than 40 words from the update strobe
   * - ``early_burst``
     - after training, three bursts whose data lanes' LP-11 before them is 10.5, 15.5 and 20.9 ns, so that their gates open 10 to 15 words into the update of the burst before
     - the early burst runs with the codes that stood before that update, the update's codes load after its gate closes and equal those of the same bursts replayed with a long gap, and every lane stays trained and carries its payload without error

A stated phase skew is added to the lane's drawn one with ``Receiver::set_phase_skew``, so the
logic's phase trims must correct it through the model's characterised trim steps. A clock path drift
is played as an extra delay of the model's whole clock path (``Receiver::set_clock_shift_ps``),
updated with the conditions, so the model sees the logic's own codes and only those must stay on the
line (``doc/notes/logic_end_guard_drive.rst``). A stuck sampler reads one on every data and edge bit,
with ``cal`` or without.

A move of the pair is counted as a jump of ``coded`` by more than 40 half steps between two loads, and
a move back as a move against the direction of the one before.

Tests of the bench
------------------

The bench's own measurements are product code and have their tests in ``tests/test_logic_bench.py``.
The payload checker, the move counter and the worst-value tracking are held to known answers by
``benches/logic/checks_test.cpp`` (a clean burst at every bit offset, one flipped payload bit, a
damaged sync byte, a sync pattern in LP-00 ahead of the leader, a leader of 31 zeros, bytes read
newest bit first, a payload cut short, signed errors in both orders, and a value never measured). The whole harness is also built around a fixture logic in
``tests/cases/logic_fixture/``, which holds only the burst state machine, takes its codes over the
bus and can plant two faults. With a hand-written parameter file in the same folder the fixture gives
these answers.

.. list-table::
   :header-rows: 1

   * - Fixture setting
     - Expected result of ``bursts_in_stop``
   * - ``coded`` 363, the code that centres the model's eye
     - pass, 32768 bits without error, sampling error under 0.01 UI
   * - ``coded`` 300 or 426
     - fail, sampling error of 63 half steps (0.216 UI) within 0.01 UI
   * - ``bias_en`` left high in STOP
     - fail in the STOP check
   * - ``coded`` stepped while the gate is open
     - fail in the code check
   * - a garbled or missing parameter file
     - the bench stops with a non-zero exit

The edge-tap check of ``enable_timing`` was held to the logic itself with the register written
against the package's reset value, in ``build/dev/J/new6/ermin_logic_bench --package
rtl/ermin_pkg.sv --parameters build/dev/J/char_tt/model_parameters.txt --case enable_timing
--write 0x15=N``, a build from before ``EDGE_VOTE_WORDS_MAX`` capped the register at 28. At the reset value of 16 words it passes (24.2 words in the last full run), and with 0, 8 and 32 words it fails with
the edge tap closing 8.2, 15.8 and 40.2 words after the sync byte, outside 20 to 28.

Model bench
-----------

The model bench (``benches/model.py``, bench ``model``) runs at every corner. It characterises the
blocks at the corner with ``benches/characterise.py``, builds the bench binary beside the corners'
run folders (the first corner builds it and the others take it, since it holds no corner data), and
runs the logic on the model. It trains at the ramps'
starting point and then runs 500 bursts of 4 kB, one every 20 µs, for 10 ms. The supply starts at the
corner's value and sweeps across 0.665 to 0.735 V in 1 ms each way. The temperature sweeps once
across -20 to 85 °C in the 10 ms, starting from the corner's own end (down from 85 °C at the hot
corners, up from -20 °C at the others).

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``sampling_error_ui``
     - worst distance of any trained lane's data sampling instants from its eye centre, over the three probes of every burst after training
   * - ``bits``
     - payload bits compared by the harness after training, all lanes
   * - ``model_bits``
     - bits the model sampled, training included
   * - ``jitter_ps_rms``, ``noise_mv_rms``
     - random jitter and input-referred noise that the model applied (from the parameter file)
   * - ``error_rate_estimate``
     - errors over bits, or 3 over bits (the 95% upper bound) when no error was seen
   * - ``codes_coded``, ``codes_codee``
     - shared codes at the end of the run

The run folder also holds ``training.csv`` with one row a burst, training and tracking (time, phase,
supply, temperature, shared codes, the lanes' data deskew codes, the worst sampling error of the lanes
that have not failed, and the burst's payload errors) and ``codes.txt`` with
the trained codes of lane 0 and the enable changes of the last burst in ns from lane 0's LP-01.

Cost
----

The logic bench characterises the model itself, at tt and at ff_cold, into its own run folder, so
no parameter file is shared between benches or kept between runs. One run of
``python3 benches/logic/run.py --folder build/dev/J/logic_final2`` cost 415 CPU seconds, 309 of them for the
two characterisations, 46 for the Verilator and model build and about 61 for the fifteen cases. It
ran the RTL with the fixed retry of the edge sweep, 16 payload words of edge votes, the serial
division of the tracking votes and the tracking reset values (8 codes at full agreement, 8 codes a
burst, rate off), with the harness playing clock drift in the model's clock path. The reset values
are now 12 codes at full agreement and 12 a burst (note "Tracking too slow for the supply ramp, then
too fast to sit still", section Loop gain for the present CTLE), and with them all 24 cases passed in
the clean-clone run of commit ebbf6d0, which took 1,249 CPU seconds, 1,045 of them for the two
characterisations and the build. The bench had 25 cases, and all of them passed in the clean-clone run of
commit 869ced5, which took 642.7 CPU seconds, 513.9 of them for the two characterisations and the
build. With the sequencer's update as a program and one trim search it has 27, and all 27 passed on
the parameters of one characterisation run at tt and ff_cold (``ermin_logic_bench`` on the tree that
became the merge of the cases, model), in 2 minutes 44 seconds on one core for the cases alone.

.. list-table:: ``signoff sim signoff/ermin.toml logic`` on commit 7b1690a, model, tt and ff_cold parameters
   :header-rows: 1

   * - Case
     - Verdict
     - Worst sampling error (UI)
   * - ``bursts_in_stop``
     - pass
     - 0.028
   * - ``lane_skews``
     - pass
     - 0.033
   * - ``phase_sweep``
     - pass
     - 
   * - ``ctle_tail``
     - pass
     - 0.058
   * - ``fast_drift``
     - pass
     - 0.061
   * - ``failed_lanes``
     - pass
     - 0.037
   * - ``lp_skew``
     - pass
     - 0.041
   * - ``aborted_entry``
     - pass
     - 0.022
   * - ``phase_skew``
     - pass
     - 0.037
   * - ``ff_cold_failed_lane``
     - pass
     - 0.025
   * - ``end_guard``
     - pass
     - 0.065
   * - ``enable_timing``
     - pass
     - 
   * - ``single_lane_sweep``
     - pass
     - 
   * - ``matched_sweep``
     - pass
     - 
   * - ``single_drift``
     - pass
     - 0.044
   * - ``start_race``
     - pass
     - 
   * - ``edge_vote_cap``
     - pass
     - 0.038
   * - ``stuck_at_0``
     - pass
     - 0.034
   * - ``stuck_at_1``
     - pass
     - 0.034
   * - ``stuck_short_0``
     - pass
     - 0.040
   * - ``stuck_short_1``
     - pass
     - 0.040
   * - ``stuck_opposite_offsets``
     - pass
     - 0.038
   * - ``short_leader``
     - pass
     - 
   * - ``lp00_reset_settle``
     - pass
     - 
   * - ``long_trail``
     - pass
     - 0.057
   * - ``short_exit``
     - pass
     - 0.042
   * - ``early_burst``
     - pass
     - 0.044

.. list-table:: ``python3 benches/model.py --corner CORNER --folder build/dev/J/model_CORNER``, model, 500 bursts of 4 kB in 10 ms
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``sampling_error_ui``
     - 0.067
     - 0.073
     - 0.079
     - 0.069
     - 0.049
   * - ``bits``
     - 65,536,000
     - 65,536,000
     - 65,536,000
     - 65,536,000
     - 65,536,000
   * - payload errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - training bursts
     - 182
     - 120
     - 178
     - 188
     - 124
   * - CPU seconds, characterisation included
     - 248
     - 283
     - 308
     - 293
     - 278
   * - of which characterisation
     - 201
     - 235
     - 216
     - 187
     - 233

The runs used the RTL with 16 payload words of edge votes and the tracking reset values (8 codes at
full agreement, 8 codes a burst, rate off), and every corner stays inside ±0.1 UI
(``doc/notes/logic_tracking_slew.rst``). They divided the tracking votes in the update cycle. With
the serial division of the final RTL the drifts of tt and ss_hot ran again on the same parameter
files and start conditions and wrote ``training.csv`` files identical to these, and the other three
corners were not run again. The ss_hot run also built the bench binary, about 50 CPU
seconds, which the other corners then took. A single run's worst figure moves by about 0.02 UI
with changes that do not touch tracking, such as a new characterisation. The same settings gave
0.057 UI at ss_hot on the parameter file of ``build/dev/J/char_ss_hot`` and 0.079 UI here.

In the first drift runs about 93% of the drift's time was
spent in the model's ``Receiver::byte`` (``perf`` on the tt run), and the Verilator logic and the
harness took the rest.

Running
-------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``python3 benches/logic/run.py``
     - characterises at tt and ff_cold, builds the bench and runs every case (``--case NAME`` for one)
   * - ``python3 benches/model.py --corner tt``
     - the model bench at one corner outside sign-off
   * - ``python3 benches/logic/build.py``
     - builds the binary alone into ``build/logic``
   * - ``ermin_logic_bench --parameters FILE --case NAME --verbose``
     - one case with a line for every training burst
   * - ``ermin_logic_bench ... --write 0x03=8``
     - writes a register after every reset, here the gate delay

The bench exits non-zero only when characterisation, the build or the simulation itself fails. A
failed case is a figure (``failures``), and it stays in the list.

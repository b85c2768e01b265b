Receive logic
=============

The logic runs four data lanes and the clock lane on the host's free-running 500 MHz word clock
``wclk``, so it keeps control of every lane while the receive clocks are gated. It is
SystemVerilog in ``rtl/``, one module a file, and every flop is on ``wclk`` except the write side
of the byte gearboxes. The top is ``ermin_logic`` with parameter ``LANES`` (4).

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Function
   * - ``ermin_logic``
     - top, shared clock path, update strobe, lanes and sequencer
   * - ``ermin_reset_sync``
     - ``rst_n`` asserted asynchronously, released on ``wclk``
   * - ``ermin_lp_filter``
     - two-flop synchroniser and stability filter of one lane's LP lines
   * - ``ermin_lane_fsm``
     - burst state machine and the lane's enables
   * - ``ermin_clock_control``
     - enables of the shared clock path and the clock gate
   * - ``ermin_gearbox``
     - six-word asynchronous FIFO from a byte clock to ``wclk``, Johnson-counter pointers
   * - ``ermin_aligner``
     - sync-byte search at any bit offset
   * - ``ermin_prbs_check``
     - PRBS7 checker, one self-synchronising predictor per sampler phase
   * - ``ermin_vote_counter``
     - early and late votes of the even and odd edge samplers, edge-to-data agreement
   * - ``ermin_trim_search``
     - offset trim search of one sampler
   * - ``ermin_trim_control``
     - one trim search visiting the sixteen samplers in turn, and their trim codes
   * - ``ermin_lane_logic``
     - one data lane: the modules above but the trim search
   * - ``ermin_sequencer``
     - training and tracking of the shared and per-lane codes
   * - ``ermin_registers``
     - register bus

Burst states
------------

Each lane synchronises its LP lines with ``LP_SYNC_STAGES`` flops and accepts a line state once
the synchronised value has been the same at ``LP_FILTER_WORDS`` successive ``wclk`` edges. If the
lines change between edge *k* − 1 and edge *k*, the state machine changes state at edge
*k* + ``LP_SYNC_STAGES`` + ``LP_FILTER_WORDS`` − 1. The exit from DATA takes the first
synchronised LP-11 sample unfiltered, at edge *k* + ``LP_SYNC_STAGES``. All enables are registered
from the next state and change on the same edge as the state. The timing constants are the
localparams of ``rtl/ermin_pkg.sv`` and the reset values of the timing registers. A write to
``LP_FILTER`` or ``SYNC_TIMEOUT`` takes effect one word after it lands, since the LP filter and the
SYNC time-out test their counts a word ahead.

.. list-table:: Lane states
   :header-rows: 1

   * - State
     - Entered on
     - Enables changed on entry (entry at edge *k*)
   * - STOP
     - reset, LP-11 accepted in TRAIL, an aborted entry, or no sync byte in ``SYNC_TIMEOUT`` words
     - ``term_en``, ``ctle_en``, ``ddes_en``, ``edes_en`` fall. ``div_rstb`` falls ``DIV_RESET`` words after the clock gate closes, and ``dtap_en`` and ``etap_en`` rise one word after that
   * - REQUEST
     - LP-01 accepted in STOP
     - ``ctle_en`` rises. ``div_rstb`` rises at *k* + 1
   * - ENTRY
     - LP-10 accepted in REQUEST
     - ``term_en`` rises
   * - SYNC
     - LP-00 accepted in ENTRY
     - ``ddes_en`` and ``edes_en`` rise
   * - DATA
     - sync byte found
     - ``etap_en`` and ``edes_en`` fall ``EDGE_VOTE_WORDS`` words later, at once if it is 0
   * - TRAIL
     - first synchronised LP-11 sample in DATA
     - ``dtap_en`` and ``ddes_en`` fall, and ``etap_en`` and ``edes_en`` if they are still high

Any other accepted state in REQUEST, ENTRY or SYNC is an aborted entry. The shared path
(``bias_en``, ``clkterm_en``, ``clkctle_en``, ``clkrx_en``) turns on at the edge at which the
first lane enters REQUEST and off one word after the edge at which the last lane enters STOP.
``gate_en`` rises ``GATE_DELAY`` words after the path turns on and falls as the last lane enters
STOP. The path stays on for that word because the lane bench showed CLKRX cutting the last gckb
pulse to 74 ps when it turned off together with the gate.

A lane's taps close only while the clock runs and reopen only in STOP, with the gate closed and
``div_rstb`` low, so both deserialisers of a burst start from the same clock pulse. A lane that
enters STOP while other lanes hold the gate open closes its taps at once and reopens them after
the gate closes. ``div_rstb`` is released only while the gate is closed and not about to open, so
a lane that enters REQUEST after the gate has opened sits out that burst and sets its late-entry
flag. For the same reason ``GATE_DELAY`` must be at least 2.

During training the sequencer holds the lanes in SYNC for the whole burst (calibration and the edge
sweep), and the lane then returns to STOP on LP-11 without the abort flag.

Bytes, words and bits
---------------------

``ermin_deser`` delivers the oldest bit in ``d0``. Bits 0, 2, 4 and 6 come from the even sampler
(rising edge of ``ckd`` or ``cke``) and bits 1, 3, 5 and 7 from the odd sampler (rising edge of
``ckdb`` or ``ckeb``). The bytes change just after ``bclk`` rises, so the gearbox takes them on the
falling edge. It writes them straight into the low and then the high byte of a word slot, so bit 0
of a word is the oldest and even word bits come from the even sampler. The gearbox's write side is
reset while ``div_rstb`` is low, so each burst starts with an empty FIFO and a fresh pair.

Both gearboxes of a lane hold six words and have no full flag. A word's slot stays taken until the
read register has it, which is at most three words and a setup time after its high byte is written
(up to a word and a setup time to the first synchroniser stage, also when it resolves late, then a
word each for the second stage and the read register). Writing the low byte into its slot takes the
slot half a word earlier, and paired reads can hold a gearbox back by the start offset between the
data and edge byte clocks, under a UI. ±300 ppm between ``wclk`` and half the byte rate moves 0.6
word over a 4 kB burst of 2,048 words, and we allow 1.2, so five words are the least and six leave
more than a word to spare. The word register loads on every ``wclk`` edge, and only ``word_valid`` marks a
new word. The edge gearbox runs only in SYNC and for the first
``EDGE_VOTE_WORDS`` words of DATA, but calibration and the edge sweeps hold a training burst in SYNC
to its end, so it gets the same depth. The pointers are Johnson counters, which change one bit a
step for any depth, so the read side may sample them in the middle of a change.

The data and edge deserialisers of a lane start on the same clock pulse, so data bit *i* and edge
bit *i* come from the same pulse. While the edge tap checks E1 it runs half a UI ahead of the data
tap, and edge bit *i* lies between data bits *i* − 1 and *i*. While it checks E2 it runs half a UI
behind, and edge bit *i* lies between data bits *i* and *i* + 1. The lane reads its data and edge
FIFOs in pairs while ``etap_en`` is high and the data FIFO alone afterwards. The edge votes of a
burst are counted only on words read in pairs, so the edge words that drain after ``etap_en`` falls
cast none.

The sync byte 0xB8 is sent least significant bit first, so the line carries 0, 0, 0, 1, 1, 1, 0,
1. The aligner tries all 16 bit offsets of the last two words and locks to the lowest that matches
behind at least 16 zero bits. It keeps the previous word and a record of the zeros at the top of the
older one and shifts the aligned word out through four stages. ``synced`` follows its lock a word
later. The vote counters count on the word as it arrives, and in E2 checks they hold only the
word's last bit for the next word.
The PRBS7 payload (x\ :sup:`7` + x\ :sup:`6` + 1) is checked per sampler phase, since every second
bit of a PRBS7 stream is again a PRBS7 stream. A line error therefore counts up to three times, and
always on its own phase. A 16-bit constant word ends the count for the burst, because the payload
never holds one and the HS trail does, and the two words before it are dropped.

Leader and settle time
----------------------

The LP receivers show LP-00 from the transmitter's first LP-00 on, and a transmitter may hold
LP-00 without HS drive for a while before its HS-zero leader. Both lines then sit at one level, so
the samplers decide on a differential zero and their offsets and noise set the bits. The first
words of SYNC also come from the gearbox's FIFO, written before ``ddes_en`` rose. The lane
therefore takes the leader only from data words after the first ``HS_SETTLE`` words of SYNC, as
two all-zero words in a row. The leader arms the edge votes, the agreement count of the edge sweep
and the aligner's search. A zero word before the sync byte drops the votes counted so far, and a
zero word before the agreement window has filled restarts it, so that bits decided on LP-00
before the leader can neither vote nor be compared.

At the reset value of 5 words ``HS_SETTLE`` covers the words that the gearbox held (4 in the logic
bench). A transmitter that sends LP-00 before its leader needs ``HS_SETTLE`` raised by the LP-00
time, less the LP filter's delay and plus the latency from the pads to the gearbox's output, in
words, and a leader that still reaches at least three words past it. In the logic bench 40 ns of
LP-00 left 17 words of its decisions in SYNC after the 4 held words, and the stuck-lane cases write
24.

The leader must reach three zero words past the settle words before the sync byte, two to take it
and one to spare, and a lane whose leader falls short in a LOCK or EYE burst fails with the sync
time-out flag. The first four words of SYNC are the held ones, so at the reset ``HS_SETTLE`` the
logic needs 8 ns (8 bytes) of HS-0 after SYNC entry before the sync byte. In the logic bench, with
the leader starting at LP-00, that is a leader of 18 bytes, since a lane enters SYNC 10 to 12 ns
after LP-00 reaches its pads and 18 bytes then reach 6 to 8 ns past SYNC entry, depending on the
word clock's phase. The case ``short_leader`` trains every lane from 18 to 24 bytes at three burst start
sequences, and with 12 to 17 bytes the lanes either train within 0.1 UI or fail with a flag
(``ermin_logic_bench --package rtl/ermin_pkg.sv --parameters P --case short_leader``, P the tt
parameters of ``benches/characterise.py``, model).

Training
--------

Training starts once after reset (``AUTO_TRAIN``) or on a write of ``START``. It advances at the end
of each burst, in an update that runs over the burst gap as a short program, so that no path from
register to register is longer than one word clock. The update starts on the word after the clock
gate closes. A pass over the lanes, one lane a word clock, reads each lane's burst results, applies
the failure rules and sums the votes. The steps of the training phase follow, each a few adders and
comparators, with further passes over the lanes where a phase sets each lane's codes. The phases
take these word clocks, counted from the update strobe to the word in which the codes load.

.. list-table:: Length of the update
   :header-rows: 1

   * - Phase
     - Steps
     - Word clocks
   * - CAL
     - pass, check, load
     - 7
   * - EDGE
     - pass, sweep step, load; at the sweep's end a pass that sets the coarse windows and the start of FINE
     - 7, and 12 at the end
   * - FINE
     - pass, search step, load; at the end passes for the wider of the two sweeps, the short lanes, the lanes' distance to the reference lane and their deskews (two words a lane), the means, the end guard and the codes
     - 7, 16 when the sweep runs again, and 35 at the end
   * - LOCK and TRACK
     - pass, scaling and division of the vote share (13 words), the proportional and rate terms, the difference, the end guard's bound, its tests and its move, a pass for the deskews and phase trims (two words a lane), a pass holding the mean deskew, load
     - 37
   * - EYE
     - pass, sweep step, load; at the end passes for the offsets and data phase trims and for the data deskews (two words a lane each), the mean, load
     - 7, and 25 at the end

The longest update, 37 word clocks (74 ns), fits in the shortest LP-11 that D-PHY allows after a
burst (T_HS-EXIT, 100 ns). The codes that the analog and the lanes see (``coded``, ``codee``, the
deskews, the phase trims and the phase's ``hold_sync``, ``relaxed_sync`` and ``check_e2``) are
shadow registers. They load in one cycle when the update is done and only while the clock gate is
closed and not about to open, so a burst never sees half an update, and a burst whose gate opens
before the update is done keeps the old codes, which load once its gate has closed. While the update
reads, a lane that enters REQUEST keeps its burst results and clears them when the read is over, or
on its entry into SYNC at the latest. Sampler trims change during CAL bursts, since they move no
clock. A ``START`` cancels an update in progress, and CAL counts a lane's trims as done only once
the search has restarted, so that a ``START`` in the words before the codes load cannot end CAL on
the last training's trim results (``doc/notes/logic_start_race.rst``).

Every step reads its lane from registers loaded one word clock earlier, through a lane counter
worked out from the step alone, so no step starts from a four-way lane multiplexer. Lane 0 is read
on the update strobe's word, which relies on the lanes holding their burst results from the strobe
on. The scaled deskews and edge phase trims land one word clock after their product, on a lane that
no step reads then, and the end guard's tests take a word of their own before its move and clamp.

The update replaced a sequencer that worked out every lane's codes, sums, means and products in the
one word clock after the division, 13.1 ns deep at the slow corner. The logic bench gave the same
report to the last digit with the new sequencer and the old sixteen trim searches in all 25 cases
and in a 10 ms drift run at tt (``benches/logic/build.py`` and ``ermin_logic_bench`` on the tt and
ff_cold parameters of one characterisation run, model), so the program computes what the single
cycle did.

.. list-table:: Training phases
   :header-rows: 1

   * - Phase
     - Operation
   * - CAL
     - Lanes held in SYNC with ``cal`` high while the gate is open. One ``ermin_trim_search`` visits the samplers in turn, data even, data odd, edge even and edge odd of lane 0 first, and counts only the visited sampler's bits. A lane's ``cal`` falls once its four trims are found. A saturated trim fails the lane, and the search skips a failed lane. CAL took 9 bursts in the logic bench's cases, where sixteen searches at once took 1 or 2.
   * - EDGE
     - Lanes held in SYNC, data tap at code 512. ``codee`` moves up from 256 in steps of ``SWEEP_STEP`` until every lane's edge bits disagree with its data bits (E2), then down from 256 until they disagree again (E1 lies one step above). A lane is inside while the mismatches over ``SWEEP_WORDS`` words stay at or below ``MISMATCH_LIMIT``. A lane fails at once, in EDGE or FINE, when a burst gives it at least 32 data words in SYNC after its ``HS_SETTLE`` words and fewer than 20 of them hold both levels. A burst that carries the sync byte and a training payload gives a healthy lane one such word for every two payload bytes, so that lane's HS data is stuck. The trail's length does not matter.
   * - FINE
     - A binary search inside each lane's coarse windows gives E1 (first code inside the data bit) and E2 (first code past it). A lane whose E2 − E1 is under 3/4 of the widest lane's, or under half of ``UI_CODES_TYPICAL`` (180 codes, one UI at the tt line step of 0.696 ps), sat on a crossing, and so did a lane that found no pair in EDGE. EDGE and FINE then run once more with the data tap ``UI_CODES_TYPICAL`` half steps later, about half a UI whatever the lanes measured (0.50 UI at tt, 0.55 at ss_hot and 0.49 at ff_cold, from the line steps of ``benches/characterise.py`` at each corner, schematic decks), and each lane keeps its wider result. A lane still short fails.
   * - LOCK
     - ``LOCK_BURSTS`` bursts of tracking on the edge votes from the shared E1 and E2 (the mean of the lanes' codes taken modulo one UI) and deskews set from each lane's difference to that mean. A lane that finds no sync byte in a LOCK burst fails.
   * - EYE
     - The data tap sweeps outward from E1 + E2 over the PRBS payload in steps of (E2 − E1)/2\ :sup:`EYE_SHIFT` half-steps, alternating sides, and each lane records the last clean position of its even and of its odd bits. The aligner accepts either phase's four sync bits here, so one phase can pass its edge while the other still finds the payload, but only from four words before the latest word of SYNC at which a strict sync of this training found the sync byte, so that the samplers' decisions on LP-00 cannot pass for it. A lane whose leader has no word to spare in a LOCK or EYE burst fails, because a burst that misses the leader would count as an eye edge.
   * - TRACK
     - Lanes left are marked trained, and the error counters restart.

The end of EYE sets the data code to E1 + E2 plus the mean over lanes of each lane's common eye
offset. Each lane's residual goes to its data deskew and its even to odd difference to its two
data phase trims. Lanes that are failed or untrained are left out of every mean. A lane that sits
out ``ABSENT_BURSTS_LIMIT`` (4) training bursts in a row that other lanes ran is failed at once, so
the other lanes need not wait for it. A lane that has not trained is also failed when one training
phase lasts 256 clock-lane bursts, counted from the clock lane's own LP-11 exits. The count restarts
with every phase, so a lane that slows one phase down cannot spend the other lanes' time in the
next. The no-pair rule of FINE applies only after both edge passes, because a data sample on a
crossing leaves about one phase in five without a pair in the first
(``doc/notes/logic_sweep_on_crossing.rst``), and a lane is judged stuck only on its own data words.

Tracking moves E1 and E2 together each burst by a proportional term and a learned drift rate. The
edge samplers vote from the HS leader to the sync byte and then on the first ``EDGE_VOTE_WORDS``
words of the payload, while the edge tap stays open in DATA. A PRBS7 word has about eight
transitions, so at the reset value of 16 words a trained lane casts about 131 votes a burst where
the sync byte alone gave three. The vote counters hold 255 and stop there. A sampler sees at most
eight transitions a word, so a write of ``EDGE_VOTE_WORDS`` above ``EDGE_VOTE_WORDS_MAX`` (28) loads
28, and no payload can then saturate a counter. At 255 words a PRBS7 payload gives a sampler about
1,020 transitions, which would fill both of its counters so that the net vote read zero.

The proportional term is ``TRACK_FULL_CODES`` times the trained lanes' net votes over all their
votes, late votes moving the pair earlier. It is worked out in 1/16 codes on one adder, by four
shift-and-add steps for the product and a restoring division of eight steps, one a word, since the
quotient never exceeds 16 × ``TRACK_FULL_CODES``. The term is added to an accumulator, and the pair moves by the
accumulator's whole codes, at most ``TRACK_STEPS_MAX`` a burst. The remainder stays in the
accumulator for the next burst, limited to one burst's largest move, so that a run at the limit
builds no backlog that would overshoot when the drift turns.
Because the term is a share of the votes, its gain is the same for one trained lane or four and for
any ``EDGE_VOTE_WORDS``. The drift rate is a signed register in codes a burst with 12 fraction
bits. Each burst adds the proportional term times 2\ :sup:`−TRACK_RATE_SHIFT` to it, and the pair
moves by its whole codes while the fraction carries to the next burst. The rate is limited to
±``TRACK_RATE_MAX`` (6) codes a burst. It is cleared at the start of training and at the start of
LOCK, integrates only in TRACK, and holds its value in a burst in which the trained lanes cast
fewer than ``TRACK_RATE_VOTES_MIN`` (6) votes, late and early together. It still moves the pair in
such a burst, since the drift goes on. A rate shift of 0 turns the rate off, which leaves the
first-order loop, and that is the reset value. The rate limit and the least vote count are
localparams of ``rtl/ermin_pkg.sv``.

Even bursts put the edge tap on E1 and odd bursts on E2, and a separate count over the alternating
checks moves E2 alone by one code at ±2 × ``VOTE_THRESHOLD``, which changes only the difference.
Neither the rate nor the proportional term sees that count.

When all votes agree the pair moves by the smaller of ``TRACK_FULL_CODES`` and ``TRACK_STEPS_MAX``,
12 codes a burst at the reset values, with any number of trained lanes. At one burst every 20 µs and
the tt line step of 0.696 ps (356.1 ps over 1,023 half steps in the parameters of
``benches/characterise.py --corner tt``, schematic decks) that follows 418 ps/ms. This is worked out
from those values, not measured. The specification's fastest supply ramp moves the clock path by
about 100 to 120 ps/ms, 2.9 to 3.4 codes a burst.

The loop has one burst of latency, since the votes of a burst move the codes of the next. In the
region in which the votes are mixed the share of net votes grows by about *s* a code of error, and
the proportional gain is *a* = *s* × ``TRACK_FULL_CODES``. With the model's 1 ps of jitter and the
lanes' residual skews spread over about 1.5 codes, *s* is about 0.5, so the reset values put *a*
near 6, past the first-order bound of 2. The loop therefore dithers by a few codes a burst around
the drift, but with about 500 votes a burst the share is exact enough that the dither stays small
against the lag that a smaller gain leaves on the ramps. In the 10 ms drift runs a full-agreement
move of 6 codes left 0.091 UI at ss_hot where 8 codes left 0.057, and with 8 payload words 12 codes
gave 0.067 against 0.069 for 8 (``doc/notes/logic_tracking_slew.rst``). The reset values were 8
codes until the CTLE gained its common-mode feedback and larger input pairs. With that CTLE the
model bench's drift run at ss_hot ended at 0.106 UI with 8 codes and at 0.066 with 12, and 12 codes
gave the lower worst figure at four of the five corners (note "Tracking too slow for the supply ramp,
then too fast to sit still", section Loop gain for the present CTLE). The drift rate of a
second-order loop stays off at reset.

Each lane's deskew follows its own votes against the mean of the trained lanes,
taken as (count × own − sum), so that the deviations of all lanes add up to exactly zero. The mean deskew is
held at code 32, because a common deskew move and an opposite move of E1 and E2 cancel and would
let every lane drift to an end. The edge phase trims follow the difference between the even and odd
edge samplers' votes.

We take the 15 ps end guard from the code range that one UI spans, E2 − E1, as 31/256 of it
(125 ps × 31/256 = 15.1 ps). That needs no register for the step size, and it follows the step as
supply and temperature move. When E1 falls below the guard or E2 rises above 511 less the guard,
both move by E2 − E1 in that STOP update, and the next sync byte realigns the bytes.

``DESKEW_RATIO`` and ``PHASE_RATIO`` convert delay-line codes to deskew and phase-trim codes, each
as 16 × line step / element step. Their reset values suit the fast corner, where the line's step is
smallest. The loops correct what the ratio leaves.

``ermin_trim_search`` counts ones among ``STEP_SAMPLES`` outputs and moves a signed trim by halving
steps from ``FIRST_STEP``, then by single steps until the imbalance changes sign, ``LINEAR_STEPS``
single steps are done, or the counts balance within ``BALANCE_MARGIN``. It discards
``SETTLE_OBSERVATIONS`` observations after each code change and reports saturation at
``TRIM_LIMIT``. Its ports are ``start``, ``observe``, ``ones``, ``samples``, ``trim``,
``trim_value``, ``busy``, ``done`` and ``saturated``, so a transistor bench can drive it around a
SPICE sampler.

Ports
-----

.. list-table:: Ports of ``ermin_logic``
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Function
   * - ``wclk``
     - 1
     - in
     - 500 MHz word clock, free-running
   * - ``rst_n``
     - 1
     - in
     - reset, asynchronous assert, released on ``wclk``
   * - ``lp_p``, ``lp_n``
     - LANES
     - in
     - data lanes' LP receiver outputs, asynchronous
   * - ``clk_lp_p``, ``clk_lp_n``
     - 1
     - in
     - clock lane's LP receiver outputs, asynchronous
   * - ``bclk``, ``bclke``
     - LANES
     - in
     - byte clocks of the data and edge deserialisers
   * - ``data_byte``, ``edge_byte``
     - LANES × 8
     - in
     - bytes, bit 0 oldest, stable around the falling edge of their byte clock
   * - ``bias_en``, ``clkterm_en``, ``clkctle_en``, ``clkrx_en``
     - 1
     - out
     - shared clock path
   * - ``gate_en``
     - 1
     - out
     - clock gate
   * - ``coded``
     - 10
     - out
     - data tap code in half steps
   * - ``codee``
     - 9
     - out
     - edge tap code
   * - ``term_en``, ``ctle_en``, ``dtap_en``, ``etap_en``, ``ddes_en``, ``edes_en``, ``div_rstb``, ``cal``
     - LANES
     - out
     - per-lane enables, divider reset and sampler calibration
   * - ``deskew_data``, ``deskew_edge``
     - LANES × 6
     - out
     - deskew codes, 32 nominal
   * - ``phase_trim``
     - LANES × 4 × 5
     - out
     - data even, data odd, edge even, edge odd, unsigned, 16 nominal
   * - ``sampler_trim``
     - LANES × 4 × 5
     - out
     - same order, sign and magnitude: bit 4 high lowers the threshold, bits 3:0 the magnitude
   * - ``reg_addr``, ``reg_write``, ``reg_wdata``, ``reg_read``
     - 8, 1, 32, 1
     - in
     - register bus
   * - ``reg_rdata``
     - 32
     - out
     - read data
   * - ``lane_failed``, ``lane_trained``
     - LANES
     - out
     - lane status

``clkctle_en`` drives the clock lane's CTLE, which the lane top ties to ``ctle_en``.

Registers
---------

A write takes effect on the edge at which ``reg_write`` is high. A read loads ``reg_rdata`` on the
edge at which ``reg_read`` is high, and it holds until the next read. Unused bits read as zero.

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - CONTROL
     - rw
     - 0x6
     - bit 0 START (write 1 to start training), bit 1 TRACK_EN, bit 2 AUTO_TRAIN, bit 3 CLEAR_ERRORS (write 1)
   * - 0x01
     - STATUS
     - r
     - 0
     - 2:0 training phase (0 idle, 1 CAL, 2 EDGE, 3 FINE, 4 LOCK, 5 EYE, 6 TRACK), 4:3 clock lane LP state, 15:8 trained lanes, 31:16 failed lanes
   * - 0x02
     - LP_FILTER
     - rw
     - ``LP_FILTER_WORDS_RESET``
     - 7:0 words an LP state must be stable
   * - 0x03
     - GATE_DELAY
     - rw
     - ``GATE_DELAY_WORDS_RESET``
     - 7:0 words from REQUEST to ``gate_en``, at least 2
   * - 0x04
     - DIV_RESET
     - rw
     - ``DIV_RESET_AFTER_GATE_WORDS``
     - 7:0 words from gate close to ``div_rstb`` low
   * - 0x05
     - SYNC_TIMEOUT
     - rw
     - 64
     - 7:0 words in SYNC without a sync byte
   * - 0x06
     - VOTE_THRESHOLD
     - rw
     - 4
     - 7:0 votes for one step of a deskew or an edge phase trim, twice that for E2 alone
   * - 0x07
     - SWEEP_STEP
     - rw
     - 8
     - 7:0 coarse edge sweep step in codes
   * - 0x08
     - SWEEP_WORDS
     - rw
     - 16
     - 7:0 words compared in a sweep burst
   * - 0x09
     - MISMATCH_LIMIT
     - rw
     - 4
     - 7:0 mismatching bits still counted inside
   * - 0x0A
     - LOCK_BURSTS
     - rw
     - 32
     - 7:0 bursts of LOCK
   * - 0x0B
     - EYE_SHIFT
     - rw
     - 5
     - 7:0 eye sweep step is one UI over 2\ :sup:`EYE_SHIFT`
   * - 0x0C
     - EYE_MIN_WORDS
     - rw
     - 32
     - 7:0 checked payload words for a clean eye position
   * - 0x0D
     - DESKEW_RATIO
     - rw
     - 9
     - 4:0 16 × line step / deskew step
   * - 0x0E
     - PHASE_RATIO
     - rw
     - 8
     - 4:0 16 × line step / phase-trim step
   * - 0x0F
     - CODES
     - r
     - 
     - 9:0 ``coded``, 24:16 ``codee``
   * - 0x10
     - EDGES
     - r
     - 
     - 8:0 E1, 24:16 E2
   * - 0x11
     - OFFSET_MEAN
     - r
     - 0
     - signed mean eye offset in half steps
   * - 0x12
     - CLOCK_BURSTS
     - r
     - 0
     - clock-lane bursts since reset
   * - 0x13
     - TRACK_GAIN
     - rw
     - 0x0C
     - 3:0 TRACK_FULL_CODES, proportional codes of E1 and E2 a burst when all votes agree (0 reads as 1), 7:4 TRACK_RATE_SHIFT, the proportional term times 2\ :sup:`−TRACK_RATE_SHIFT` adds to the drift rate (0 turns the rate off, above 12 reads as 12)
   * - 0x14
     - TRACK_STEPS_MAX
     - rw
     - 12
     - 3:0 most proportional codes a burst
   * - 0x15
     - EDGE_VOTE_WORDS
     - rw
     - ``EDGE_VOTE_WORDS_RESET`` (16)
     - 7:0 words of DATA in which the edge tap stays open and the edge samplers vote. A write above ``EDGE_VOTE_WORDS_MAX`` (28) loads 28, so that the 8-bit vote counters never saturate, and reads back as 28
   * - 0x16
     - HS_SETTLE
     - rw
     - ``HS_SETTLE_WORDS_RESET`` (5)
     - 7:0 data words at the start of SYNC that are not taken for the leader
   * - 0x20 + 8 *n*
     - LANE_STATUS
     - r, w1c
     - 0
     - 7:0 flags, 10:8 lane state, 12 failed, 13 trained. Writing ones clears flags 3 to 5
   * - 0x21 + 8 *n*
     - LANE_ERRORS
     - r, w clears
     - 0
     - PRBS error count since reset, clear or the start of tracking
   * - 0x22 + 8 *n*
     - LANE_DESKEW
     - r
     - 
     - 5:0 ``deskew_data``, 13:8 ``deskew_edge``
   * - 0x23 + 8 *n*
     - LANE_PHASE_TRIM
     - r
     - 
     - 4:0, 12:8, 20:16, 28:24 ``phase_trim`` 0 to 3
   * - 0x24 + 8 *n*
     - LANE_SAMPLER_TRIM
     - r
     - 
     - same packing, ``sampler_trim``
   * - 0x25 + 8 *n*
     - LANE_EDGES
     - r
     - 
     - 8:0 lane's E1, 24:16 lane's E2 from the sweep
   * - 0x26 + 8 *n*
     - LANE_EYE_EVEN
     - r
     - 
     - 9:0 left edge, 25:16 right edge of the even bits
   * - 0x27 + 8 *n*
     - LANE_EYE_ODD
     - r
     - 
     - same for the odd bits

.. list-table:: Lane flags
   :header-rows: 1

   * - Bit
     - Flag
     - Fails the lane
   * - 0
     - no transition pair after both edge passes, or stuck HS data (fewer than 20 data words that hold both levels in a sweep burst)
     - yes
   * - 1
     - sampler trim saturated
     - yes
   * - 2
     - not trained when one training phase has lasted 256 clock-lane bursts, or absent from four training bursts in a row that other lanes ran
     - yes
   * - 3
     - no sync byte within ``SYNC_TIMEOUT`` words (sticky), or in LOCK or EYE a leader without a word to spare or a LOCK burst without a sync byte
     - only in LOCK or EYE
   * - 4
     - aborted entry (sticky)
     - no
   * - 5
     - entered REQUEST after the gate opened (sticky)
     - no
   * - 6
     - a deskew or phase trim reached an end
     - no
   * - 7
     - no eye found for one phase
     - yes

Checks
------

The lint run and the synthesis check are these two commands, from the project's root.

.. code-block:: sh

   verilator --lint-only -Wall rtl/ermin_pkg.sv $(ls rtl/*.sv | grep -v ermin_pkg) --top-module ermin_logic
   yosys -q -p "read_slang rtl/ermin_pkg.sv $(ls rtl/*.sv | grep -v ermin_pkg | tr '\n' ' ') --top ermin_logic; synth -top ermin_logic; select -assert-none t:\$dlatch t:\$_DLATCH_* t:\$_DLATCH*_ t:\$sr"

Each waiver of the lint run is written beside the signal it covers. The synthesis check fails if a
latch is inferred.

The reset bench, ``python3 benches/reset/run_reset.py``, compiles the RTL and
``benches/reset/reset_tb.sv`` with Icarus. It drives every input through reset and one burst on
every lane, reads every register address, and checks each output bit for x or z on every falling
edge of ``wclk`` from reset on. It prints ``outputs_checked`` and ``unknown_outputs`` (bits of the
outputs) and exits non-zero when the compile or the run fails or a bit is unknown. The testbench
connects the top with ``.*``, so a new output port stops it compiling until the port is added. Its
tests, ``python3 -m unittest benches/reset/test_run_reset.py``, run it on copies of the RTL with one
and two outputs undriven and with a flop's reset removed in every lane, and on a missing and a
garbled RTL folder.

Physical implementation
-----------------------

``flow/config.mk`` takes the logic through the stock OpenROAD flow scripts on asap7, with synthesis at
the slow corner and the slow and fast corners in every later step, and ``benches/flow.py`` (``make
flow``) runs it and times the routed database with ``flow/timing.tcl`` at each corner on its extracted
parasitics. The constraints in ``flow/ermin_logic.sdc`` are in ps and fF and apply a 5% on-chip
variation derate to every delay. The bench fails when OpenSTA's ``check_setup`` finds a clock, an
input delay or an endpoint unset, or a loop.

.. list-table:: Clocks and crossings of the constraints
   :header-rows: 1

   * - Clock or path
     - Constraint
   * - ``wclk``
     - 2,000 ps
   * - ``bclk[i]``, ``bclke[i]``, one clock each
     - 1,000 ps
   * - gearbox pointers and words, byte clocks into ``wclk``
     - at most one byte period of data path, no hold check, since the pointers are Johnson counters synchronised by two registers and a word is read only after its pointer has crossed
   * - ``wclk`` into the byte clocks
     - false path, since ``div_rstb`` is the only such signal, its fall stops the divider before the gearbox resets, and its release waits on the divider's own start delay
   * - the LP lines of every lane and of the clock lane
     - one word period to the first stage of their two-register synchronisers, no hold check
   * - ``rst_n``
     - false path into its synchroniser
   * - ``data_byte``, ``edge_byte``
     - 50 to 300 ps after the rising edge of their lane's byte clock, bit by bit, taken on its falling edge
   * - register bus and every output
     - 20% of the word period on ``wclk``

The flow bench is in sign-off. Its run on commit 2129c58 outside CI routed the logic with no
violation, and the worst setup and hold slacks were +99.2 and +81.0 ps at the slow corner and +138.1
and +27.1 ps at the fast corner, on extracted parasitics. The logic mapped to 27,662 cells in the
flow's synthesis and 29,731 after repair, against the 12,000 that the flow's share of CI allows, and
the run took 7,434 CPU seconds. The figures and the attempts are in the note "Logic too large for
the flow's budget and too deep for the word clock".

Stuck-data rule on long trails and short training bursts
========================================================

The first stuck-data rule failed a lane whose data words in SYNC held one constant value for more
than ``SYNC_TIMEOUT`` words in a row of an EDGE or FINE burst. A sweep burst holds the lane in SYNC
from the leader to LP-11, so the run also counts the trail. With a trail of 140 bytes, 70 words of
one level, every healthy lane failed with the no-pair flag at burst 2. With training bursts of 90
bytes of payload a stuck lane's whole burst is shorter than ``SYNC_TIMEOUT`` words, so the rule never
fired. The stuck lane then failed for want of a pair only at burst 204, after both edge passes, and
the other lanes took 270 bursts to train.

The lane now counts, from the end of its ``HS_SETTLE`` words to the end of SYNC, its data words and
those of them that hold both levels. A sweep burst in which the lane had at least 32 such words and
fewer than 20 of them held both levels marks stuck HS data. A healthy lane's sync byte and payload
give one varied word for every two bytes of payload, and a training payload needs at least
``EYE_MIN_WORDS`` (32) words for the eye sweep, while a stuck lane gets varied words only from the
samplers' decisions on LP-11 at the end of the burst and on any LP-00 that ``HS_SETTLE`` leaves in.
The trail's length no longer matters. The rule holds the architecture's wording, a lane whose own
data samples show no transition over a burst carrying the sync byte and PRBS.

We ran ``ermin_logic_bench --package rtl/ermin_pkg.sv --parameters P --case C`` with P the
parameters of ``benches/characterise.py --corner tt`` (model), on a build of the RTL before the
change (``benches/logic/build.py --rtl``) and after it.

.. list-table::
   :header-rows: 1

   * - Case
     - Before
     - After
   * - ``long_trail``, 140-byte trail
     - every lane failed with the no-pair flag
     - every lane trained in 171 bursts, no error in 65,536 bits, worst sampling error 0.035 UI
   * - ``stuck_short_0`` and ``stuck_short_1``, 90-byte training bursts
     - lane 2 failed at burst 204, the others trained in 270 bursts
     - lane 2 failed at burst 3, the others trained in 156 bursts, no error in 24,576 bits, worst sampling error 0.029 UI

With this rule and the leader and relaxed-sync changes of the same review, ``single_lane_sweep`` and
``matched_sweep`` pass at 16 of 16 phases, and ``stuck_at_0`` and ``stuck_at_1`` pass, with the tt,
ss_hot and ff_cold parameters of ``benches/characterise.py --corner C`` (model, ``ermin_logic_bench
--package rtl/ermin_pkg.sv --parameters P --case single_lane_sweep --case matched_sweep --case
stuck_at_0 --case stuck_at_1``). The stuck lane fails at burst 2 at each, and the others train in
154, 154 and 110 bursts. The whole logic bench, ``python3 benches/logic/run.py`` with the project's
virtual environment first on the path, passed all 24 cases on the model in 793 CPU seconds, 450 of
them for the two characterisations and 85 for the Verilator build.

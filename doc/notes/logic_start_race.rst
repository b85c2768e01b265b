Retraining that ended CAL at once
=================================

The tracking step is a share of the burst's votes, worked out by a serial division of eight words
that starts on the update strobe, and the codes load on ``apply`` when it ends, about ten words
after the clock gate closes. A ``START`` waits only for a closed gate. Written 7 words after
``gate_en`` fell, it took effect one word before the pending ``apply``. That ``apply`` then ran in
TRAIN_CAL while ``trim_done`` still held the last training's value, since the trim searches restart
only on the ``trim_start`` that follows the start. CAL ended before its first burst, the searches
were never observed, and retraining reported every lane trained with its sampler trims at 0.

The case ``start_race`` of the logic bench trains, runs one burst that ends as the lanes leave HS,
steps the word clock until ``gate_en`` falls, waits k words and writes ``START``, for k from 0 to 12.
It fails a k at which CAL is over 16 words after the write or more than two further sampler trims
read 0 after retraining. We ran it on a copy of ``rtl/`` with the sequencer before the fix
(``build/dev/J2/old_rtl``, built by ``benches/logic/build.py --rtl``) and on the fixed RTL, with
``ermin_logic_bench --package rtl/ermin_pkg.sv --parameters P --case start_race`` and P the
parameters of ``benches/characterise.py --corner tt`` (model).

.. list-table::
   :header-rows: 1

   * - RTL
     - Result
   * - sequencer before the fix
     - fails at k = 7 only, CAL over before its first burst and 13 more of the 16 sampler trims at 0 than after the first training
   * - fixed sequencer
     - passes at every k, CAL lasts at least one burst and no more trims are at 0

The fix has two parts. A ``START`` clears a pending division, so no ``apply`` follows it, and CAL
counts a lane's ``trim_done`` only once a flag set by ``trim_start`` shows that its searches have
restarted. The first part removes the stale ``apply``. The second makes CAL wait for the new
searches however an ``apply`` reaches it, so we keep both. We ran only the two together.

Short leaders in the lock and the eye sweep
===========================================

The lane takes its leader as two zero words in a row after its ``HS_SETTLE`` words of SYNC, and the
burst start decides, within a byte, whether a short leader still gives them. With the leader
starting at LP-00 and ``HS_SETTLE`` at reset, leaders of 13 to 16 bytes were taken in some bursts
and missed in others. A burst of the eye sweep that missed the leader found no sync, and since a
clean position needs a sync, the sweep took it for an eye edge. The lanes then trained off centre
or with a lopsided eye and only the sticky sync time-out flag set, and in tracking they lost the
bursts whose leader they missed.

The sequencer now fails a lane in LOCK or EYE, with the sync time-out flag, when a burst it took
part in gave it no leader with a word to spare, three zero words in a row after the settle words
before the sync byte, or when a LOCK burst gave it no sync. The spare word keeps a lane that
passed training from missing the leader in a later burst. A lane that only just takes the leader
would pass the lock and the eye sweep and then lose a burst in tracking, as one run with a 15-byte
leader did before the spare word was required. A missing sync in EYE with the leader seen stays an
eye edge, since the data tap is then past the eye.

We ran ``ermin_logic_bench --package rtl/ermin_pkg.sv --parameters P --case short_leader --verbose``
with P the parameters of ``benches/characterise.py --corner tt`` (model). The case trains with
leaders of 12 to 24 bytes from LP-00 at three burst start sequences each, then runs eight bursts.

.. list-table::
   :header-rows: 1

   * - Leader (bytes)
     - Before the change
     - After it
   * - 12
     - every lane failed with the no-pair flag
     - the same
   * - 13
     - one sequence failed every lane with the no-eye flag, two trained every lane with only the sync time-out flag and then lost 21,200 and 29,672 of 65,536 bits
     - every lane failed with the sync time-out flag
   * - 14
     - every sequence trained every lane with only the sync time-out flag, then lost 12,860 to 21,340 of 65,536 bits, worst sampling error 0.129 UI
     - every lane failed with the sync time-out flag
   * - 15
     - every lane trained with no flag, and one sequence then lost 8,552 of 65,536 bits in tracking
     - every lane failed with the sync time-out flag
   * - 16
     - every lane trained, no error, worst sampling error 0.043 UI
     - every lane failed with the sync time-out flag
   * - 17 to 24
     - every lane trained, no error, worst sampling error 0.044 UI
     - the same

From 17 bytes on the mended logic trained at every sequence. The logic's document (section Leader
and settle time) gives 18 bytes as the shortest accepted leader, one byte above that, and the case
requires every lane to train from there. A lane enters SYNC 10 to 12 ns after LP-00 reaches the
pads, so that leader reaches 6 to 8 ns past SYNC entry, and we state the need as 8 ns of HS-0 after
SYNC entry.

The trace of ``--verbose`` reads registers after each burst, which moves the following bursts'
timing. In the whole bench's run, ``python3 benches/logic/run.py`` without it, 21 of the 39 runs
trained and the others failed with a flag, and the case passed.

Relaxed sync on the samplers' decisions on LP-00
================================================

With 40 ns of LP-00 before the leader and ``HS_SETTLE`` at its reset value, the healthy lanes
trained with every flag clear, but at two of four burst start sequences one lane then sampled 0.104
and 0.143 UI from its eye centre. The eye sweep's aligner takes the four sync bits of either phase.
The even bits of the sync byte are 0, 0, 1 and 0, so any single one on an even bit behind 16 zero
bits passes, and the samplers' decisions on LP-00 give such a bit often when their offsets lean
towards zero. We take it that the aligner then locked before the leader, the payload check failed
near the centre, and the eye sweep took that burst for an eye edge. We did not trace the burst, but
the change below cures both sequences.

Each lane now counts its data words in SYNC and keeps, from the strict syncs of this training, the
latest word at which the sync byte was found. A relaxed search starts only four words before that
word, which lies inside the leader of any accepted length, so decisions on LP-00 can no longer pass
for the sync byte. We kept the relaxed match itself, since one phase must still find the payload
while the other is past its edge.

We ran ``ermin_logic_bench --package rtl/ermin_pkg.sv --parameters P --case lp00_reset_settle
--verbose`` with P the parameters of ``benches/characterise.py --corner tt`` (model). The case trains
at four burst start sequences with 40 ns of LP-00 before the leader and the reset ``HS_SETTLE``.

.. list-table::
   :header-rows: 1

   * - RTL
     - Result
   * - before the change
     - sequences 3 and 4 trained every lane with all flags clear and sampled 0.104 UI (lane 1) and 0.143 UI (lane 0) off centre
   * - after it
     - all four sequences trained every lane, no error in 65,536 bits at each, worst sampling error 0.050 UI

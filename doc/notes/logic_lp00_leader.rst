Training on the samplers' decisions on LP-00
============================================

The logic bench fed every LP state but LP-10 to the model as a string of zeros, and every data lane
started its HS leader at the same instant as LP-00. A transmitter can hold LP-00 without HS drive
before its leader. Both lines then sit at one level, so the samplers see a differential zero and
their offsets and noise decide the bits. The bench now passes the bits of LP-00 and LP-11 to the
model as undriven (``Receiver::byte``, ``doc/model.rst``), and a burst can hold LP-00 for a set
time before its leader. The stuck-lane cases hold it for 40 ns. The logic takes LP-00 about 11 ns
after the lines change, and the data words leave the gearbox a few nanoseconds after their bits
reach the pads, so 17 words of SYNC carry those decisions, after the 4 words that the gearbox held.
We counted them in a trace of lane 0's data words from a copy of the vote counter that prints every
word of SYNC (model, tt parameters).

On the RTL of commit 7d41c35 every lane then failed for want of a pair at burst 53 of training
(``stuck_at_0`` and ``stuck_at_1``, model, tt parameters). The vote counter armed on the first
all-zero word of SYNC. The first four words of SYNC come from the gearbox's FIFO, written before
``ddes_en`` rose, and the bench delivers them as zeros, so the counter armed at once and its
agreement window opened on the next words, which were decisions on LP-00. The data and edge
samplers decide those independently, so every lane's edge bits disagreed with its data bits from
the first code of each edge pass, each pass ended after two bursts, and no lane found a span.

We changed the logic in steps and ran ``ermin_logic_bench --case stuck_at_0`` after each (model, tt
parameters, 40 ns of LP-00).

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - the counter arms on two zero words in a row after the first five words of SYNC, and the aligner searches only once it has armed
     - lanes 0, 1 and 3 trained, but lane 1 carried a sampling error of 0.177 UI after training
   * - also a zero word before the sync byte drops the votes so far, a zero word before the agreement window has filled restarts it, and the aligner wants 16 zero bits ahead of the sync byte
     - lane 1 still 0.173 UI off
   * - the five words become the register ``HS_SETTLE``, written as 22
     - pass, lane 2 failed alone at burst 2 and the others trained in 154 bursts, worst sampling error 0.036 UI
   * - ``HS_SETTLE`` written as 24, so that three words are spare beyond the 21 of the trace
     - the same figures at tt, and both stuck cases pass with ss_hot and ff_cold parameters

In both failing rows lane 1's left eye edges stopped at 574 half steps for both phases, where the
run with 20 ns of LP-00 gave 511 and 456, so one burst of the eye sweep left of the centre counted
lane 1 as not clean while the bench's own check found its payload intact. We did not trace that
burst. The settle time cured it, so we take it that lane 1's samplers decide a differential zero
mostly as zeros and that its LP-00 passed for a leader, after which the eye sweep's aligner, which
takes either phase's four sync bits, found a pattern among those decisions. No rule on the bits can
tell a strongly biased LP-00 from a leader, so the logic must not look at them, and ``HS_SETTLE`` is
the receiver's settle time. Its
reset value of 5 words covers only the four words that the gearbox holds, which suits a leader that
starts with LP-00, and a transmitter that sends LP-00 first needs it raised
(``doc/logic.rst``, section Leader and settle time). We kept the restart of the agreement window,
the dropped votes and the 16 zero bits, since a zero word that the settle time leaves in can
otherwise still open the window or cast votes.

The bench's own payload check had the same fault. It searched the sync pattern from the first
delivered bit, and with 20 ns of LP-00 it found one among lane 1's decisions in the first burst
after training and counted 512 errors in a payload that the logic had received without error. It
now wants 32 zero bits ahead of the sync pattern (``benches/logic/checks.h``), with tests for a
pattern in LP-00 ahead of the leader and for a leader of 31 zeros.

The leader now arms the edge votes later in SYNC than the held words did, so we ran the model bench
at tt, ``python3 benches/model.py --corner tt`` (model, 10 ms of 4 kB bursts through the supply ramp
and temperature sweep). Its worst sampling error was 0.0624 UI with no error in 65,536,000 bits,
where the sign-off run of cda9aef gave 0.062 UI. The other corners of the model bench were not run.

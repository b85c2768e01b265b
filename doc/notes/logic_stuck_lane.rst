A stuck data lane that timed out every lane
===========================================

A lane whose pads and LP signalling work but whose HS data is stuck trims normally, since ``cal``
shorts the sampler inputs, and takes part in every training burst, so neither the saturated-trim
rule nor the absent-lane rule fails it. With its data stuck at 0 the vote counter armed on the
leader and never saw a non-zero word, so its agreement window never opened. Every step of the edge
sweep was then retried, the sweep ran to both ends of the line, and the half-UI retry ran a second
pass. The lane failed for want of a pair only at the end of that pass, and the 256-burst time-out,
counted from the start of training, then failed the other three lanes in the middle of their eye
sweep.

The logic bench cases ``stuck_at_0`` and ``stuck_at_1`` hold every HS bit of lane 2, leader to
trail, at one level, with its LP lines like every other lane's. We ran them on a copy of ``rtl/``
from commit 7d41c35 (``build/dev/stuck/rtl_head``, built with ``benches/logic/build.py --rtl``) and
on the mended RTL, with ``ermin_logic_bench --package rtl/ermin_pkg.sv --parameters P --case
stuck_at_0 --case stuck_at_1`` and P the parameters of ``benches/characterise.py --corner tt``
(model). The first two rows come from a scratch build of the cases with the leader starting at
LP-00, as every other case's does, and ``HS_SETTLE`` at its reset value.

.. list-table::
   :header-rows: 1

   * - RTL and burst
     - ``stuck_at_0``
     - ``stuck_at_1``
   * - commit 7d41c35, leader from LP-00
     - two edge passes of 101 bursts, lane 2 failed for want of a pair at burst 203, lanes 0, 1 and 3 failed by the time-out at burst 256
     - lane 2 failed for want of a pair at burst 121, the others trained in 187 bursts
   * - mended, leader from LP-00
     - lane 2 failed at burst 2, the others trained in 155 bursts, no error in 24,576 bits
     - the same
   * - commit 7d41c35, 40 ns of LP-00 before the leader (the cases as committed)
     - every lane failed for want of a pair at burst 53 (``doc/notes/logic_lp00_leader.rst``)
     - the same
   * - mended, 40 ns of LP-00, ``HS_SETTLE`` 24 (the cases as committed)
     - lane 2 failed at burst 2, the others trained in 154 bursts, no error in 24,576 bits, worst sampling error 0.036 UI
     - the same

The stuck-at-1 lane of commit 7d41c35 failed alone only because its vote counter armed on the
first words of SYNC, which the gearbox had taken while the DESER was still off and which the bench
delivers as zeros. Its agreement window then opened on the stuck ones, every code was inside, and
the lane found no pair in either pass.

The mend has three parts. Each lane counts its data words in SYNC that repeat one constant value,
all zeros or all ones. A burst that carries a sync byte shows it within ``SYNC_TIMEOUT`` words of
SYNC, so a run longer than that marks stuck HS data, and the sequencer fails the lane with the
no-pair flag at the end of the first EDGE or FINE burst in which it sees one. The judgement rests
on the lane's own data words alone. Decisions on LP-00 at the start of SYNC and on LP-11 at its
end can neither break such a run nor make one, since the stuck level fills the whole HS part in
between. The no-pair rule itself stays where it was, after both edge passes, because a data sample
on a crossing leaves about one phase in five without a pair in the first pass
(``doc/notes/logic_sweep_on_crossing.rst``), and failing a lane earlier would fail healthy ones.
Last, the time-out counts the bursts of each training phase on its own, so a lane that slows one
phase down does not spend the other lanes' time in the next.

The run-length rule of the first part later failed healthy lanes on long trails and missed a stuck
lane in short training bursts. The lane now counts its data words that hold both levels instead
(note Stuck-data rule on long trails and short training bursts).

With the mend both cases pass at the three corners of the sweep note (model, each with the
parameters of ``benches/characterise.py --corner C``).

.. list-table:: ``stuck_at_0`` and ``stuck_at_1`` on the mended RTL, identical for both levels
   :header-rows: 1

   * - Corner of the parameters
     - Lane 2 failed at burst
     - Others trained in
     - Errors in 24,576 bits
     - Worst sampling error (UI)
   * - tt
     - 2
     - 154
     - 0
     - 0.036
   * - ss_hot
     - 2
     - 154
     - 0
     - 0.051
   * - ff_cold
     - 2
     - 110
     - 0
     - 0.057

The two levels give the same figures because lane 2 fails in the first EDGE burst and the healthy
lanes see the same bits and seeds in both.

The whole logic bench, ``python3 benches/logic/run.py`` with the project's virtual environment
first on the path as sign-off runs it, passed all 19 cases on the model with the tt and ff_cold
parameters that it characterises itself. It took 599 CPU seconds, 390 of them for the two
characterisations, 72 for the Verilator build and about 137 for the cases.

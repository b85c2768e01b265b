Lane timeline from measured settling
====================================

The lane bench takes its burst timing from the reset values in ``rtl/ermin_pkg.sv``. Every enable
changes on a 2 ns word-clock edge as the lane state table says, and each LP change reaches the pads
half a word from an edge, so the bench does not depend on the exact channel delay.

Clock gate delay
----------------

The gate must open only after BIAS, both CTLEs and CLKRX have settled. The block deck
``benches/blocks/settling.sp`` enables them together from their STOP operating point, with HS zero on
the data pads and the forwarded clock on the clock pads at 20 mV a side (the channel's 14 dB at
4 GHz), and with the closed clock gate as the CLKRX load. A current or common mode counts as settled
within 2% or 2 mV of its final value, and CLKRX once every ck and ckb pulse lies within 5 ps (2% of a
period) of its final width. Schematic, run with ``python3 benches/blocks/settling.py CORNER``.

.. list-table:: Settling after enable (ns), schematic
   :header-rows: 1

   * - Corner
     - BIAS
     - data CTLE
     - clock CTLE
     - CLKRX
   * - tt
     - 0.31
     - 0.54
     - 0.60
     - 1.89
   * - ss_cold
     - 0.51
     - 0.67
     - 0.73
     - 2.27
   * - ss_hot
     - 0.32
     - 0.45
     - 0.56
     - 2.53
   * - ff_cold
     - 0.29
     - 0.51
     - 0.56
     - 1.38
   * - ff_hot
     - 0.30
     - 0.43
     - 0.47
     - 1.51

CLKRX is slowest, because its slicers are AC coupled and their coupling capacitors charge from the
LP state. Four times its worst settling, 2.53 ns at ss_hot, is 10.1 ns, which rounds up to six words,
so ``GATE_DELAY_WORDS_RESET`` is 6 (12 ns).

LP filter and hold
------------------

An LP state must have been stable for at least three times the worst skew between a lane's two LP
lines (2 ns) before it is accepted. The filter accepts a state after ``LP_FILTER_WORDS_RESET`` equal
synchronised samples, which guarantees only (``LP_FILTER_WORDS_RESET`` − 1) words of stability, so
the value is 4 (6 ns). The first cut used 3, which accepted an intermediate state of 4.1 ns, twice the
skew. A state that lasts one word longer than the filter is always seen in one synchronised sample
and the four that follow, and the bench places every LP change mid-word at the pads, so the bench
transmitter holds LP-01 and LP-10 for exactly five words (10 ns).

The burst
---------

.. list-table:: Burst timeline at 8 Gb/s (ns), from ``benches/burst.py``
   :header-rows: 1

   * - Event
     - Time
   * - LP-01 at the pads
     - 5
   * - REQUEST (BIAS, CTLEs, CLKRX, clock termination)
     - 16
   * - ``div_rstb`` released
     - 18
   * - ENTRY (data termination)
     - 26
   * - clock gate opens
     - 28
   * - SYNC (both DESERs)
     - 36
   * - sync byte at the pads
     - 37
   * - DATA (edge tap and edge DESER off)
     - 46
   * - LP-11 at the pads
     - 57
   * - TRAIL (data tap and data DESER off)
     - 62
   * - STOP (gate closed, data CTLE and termination off)
     - 68
   * - shared clock path off
     - 70
   * - ``div_rstb`` held
     - 72
   * - taps reopen
     - 74
   * - end of the run
     - 75.6

The payload is 144 bits, one PRBS7 period and 17 bits of margin. LP power is read from 3.5 to 4.5 ns,
before the burst, and from 74.5 to 75.5 ns, after it, and the row takes the worse. The first lane
simulated 94 ns.

A leader shorter than the logic's
---------------------------------

The logic takes its leader only after ``HS_SETTLE`` words of SYNC and wants two zero words and 16 zero
bits ahead of the sync byte, so it needs 8 ns of HS-0 after SYNC entry (``doc/logic.rst``, section
Leader and settle time). The lane deck sends the sync byte 1 ns after SYNC, as it did before that rule,
with 11 ns of HS-0 at the pads ahead of SYNC. A burst of the deck's shape would not be aligned by the
logic, and the deck's DATA entry stands for the one that a burst with a longer leader gives.

We keep the short leader because the receive path holds the same state through the words it leaves
out. The samplers and both DESERs are on, the clock path runs and the data pads carry HS-0 from the
ENTRY state on, so 7 ns more leader would repeat the first nanosecond of SYNC. At tt it would cost
about 2,800 Newton iterations a nanosecond on the accurate deck, about 19,000 in all, which takes the
deck past twice the iterations of the 5 ps deck that the lane's budget allows. The row
``lane-leader`` in ``signoff/pending`` holds it until the deck's cost leaves room for the whole leader.

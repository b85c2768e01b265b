Clock gate runts seen at the clock nets
=======================================

The byte-clock pulse check of the first lane could not see a runt from the clock gate, because the
divide-by-4 swallows it. The lane bench now measures three figures of its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``clock_pulse_min_ps``
     - narrowest high or low pulse on gck, gckb, ckd, ckdb, cke and ckeb, from the first rise after ``gate_en`` rises to the last fall after the gate has closed and drained, so a runt at either end counts
   * - ``ckd_edges_before_bclk``
     - ckd rising edges from the gate's opening to the first bclk rise
   * - ``byte_phase_spread_ps``
     - worst spread among the k-th rising edges of bclk, the data DESER's byte clock and bclke, paired by count and not folded, so a DESER one bit off shows 125 ps

The block deck ``benches/blocks/gate_runts.py`` holds the clock gate, four inverter stand-ins for
the delay-line taps with their entry stages as the gate's load, both tap gates, DIV and both DESERs.
Eight trials release the dividers with the clocks stopped, open the gate at eight phases of ck
31.25 ps apart and close it at eight others. We ran it at tt on the product and on a copy with
``tests/faults/clkgate_latch_bypass.patch``, a deliberate test bug that feeds the enable straight to
the gate NANDs.

.. list-table:: Gate runts at tt, schematic (``python3 benches/blocks/gate_runts.py tt``)
   :header-rows: 1

   * - Figure
     - Product
     - Latch bypassed
   * - narrowest clock pulse (ps)
     - 123.6
     - 10.3
   * - ckd edges before the first bclk rise
     - 2 in every trial
     - 2, and 3 in one trial
   * - byte phase spread (ps)
     - 5.2
     - 5.2

The product figures are the same before and after the fix below. The narrowest pulse and the edge
count catch the bypass. The byte phase spread does not in this deck,
because DIV and both DESERs hang on stand-in taps of equal delay and so count the same runts. In the
lane the two taps differ by half a UI, so a runt can reach one DESER and not the other.

Runt at the closing of gckb
---------------------------

The first lane run with these figures (``python3 benches/lane.py --corner tt``, schematic) gave a
narrowest clock pulse of 73.8 ps at tt and 74.5 ps at ff_hot. It is the last gckb pulse at STOP,
which ends 23 ps after ``gate_en`` falls, sooner than any path through the gate's latches. The state
table turns CLKRX off on the same word-clock edge as ``gate_en``, and CLKRX pulls ck and ckb low at
once, so it cuts the ckb pulse in flight before the gate has closed. The runt stops at the tap gates,
which closed in DATA and TRAIL, so DIV and the DESERs do not count it, and the byte figures stay
clean. It goes away only if CLKRX (with the clock CTLE, clock termination and BIAS) turns off at
least a word after ``gate_en``, which is a change to the state table.

Reading the gate for this runt, we found a race of its own. The ck latch opens as ck falls, which is
when ckb rises, while the ckb latch, clocked from a buffered ckb, stayed open for the buffer's delay.
The ckb latch now opens while ck is high, from the ck latch clocks, and the ck clock buffer, which
now clocks two latches, has two fins and the ckb buffer one. The ck and ckb inputs still see the same
load. The lane run with this gate gave the same 73.8 ps at tt, so the race was not the cause.

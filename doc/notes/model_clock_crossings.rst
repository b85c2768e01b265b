Clock front end deck gave a false 19 ps phase spacing
=====================================================

The model takes the clock path from the crossing of the forwarded clock at the pads to ``gck``
from its own deck, ``benches/blocks/model_clock.sp``, which sends the bench transmitter's clock
through the channel and the clock lane's TERM, CTLE, CLKRX and CLKGATE. Its first runs at tt gave
1.6 ps from the rising pad crossing to ``gck`` and 20.7 ps from the falling crossing to ``gckb``,
so the even and odd phases seemed 19 ps apart, while ``gckb`` itself followed ``gck`` by 124.86 ps.

There were two causes.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - The pad crossing was searched in the 240 ps before the ``ck`` edge, on the view that every stage delays.
     - ``ck`` rose 7.6 ps before the pad crossing it was matched to. Waveforms of the tt run showed the CTLE output crossing 18 ps ahead of the pads, because the CTLE leads a 4 GHz sine below its first pole. We now search half a period either side for the pads and half a period before for ``ck``.
   * - The transmitter started from a zero, as a pulse source does.
     - The pads kept a differential offset from the channel's slow skin-effect tail, so at 4.8 ns the pad clock was high for 105.8 ps and low for 144.2 ps. Both lines now start at the common mode, which removes the step, and the crossings lie 125.3 ps apart.

With both changes the tt run gives 11.5 ps to ``gck`` and 11.2 ps to ``gckb``
(``python3 benches/spice.py tt benches/blocks/model_clock.sp`` with the cells of the deck's
run line, schematic). The lane bench's timing run also starts the forwarded clock from a zero and
reads its crossings before 6 ns, so its clock-to-data offset may carry part of the same error.

Cross-coupled pair in the clock receiver draws current in STOP
==============================================================

The first clock receiver had a weak cross-coupled inverter pair between its two slicer outputs
to square the edges. In STOP both amplifier outputs rest at ground, so both slicers drive their
outputs high, and each inverter of the pair then pulls one of them low against a slicer. The
receiver drew 73 µA at tt in STOP, more than the whole gated budget.

We removed the pair. The slicers alone give a crossing-point duty-cycle error below 0.1 ps at tt,
and in STOP every node of the receiver rests at a rail.

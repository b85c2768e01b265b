Lane with no operating point
============================

The first timing run of the whole lane stopped before its first time point. Gmin and source
stepping both failed, with singular-matrix warnings on internal nodes of the delay line's
varactor devices, and ngspice named the data pad as the node in trouble. Each block converged on
its own bench, but the lane with every code and enable on ideal sources did not.

The lane decks now start without an operating point (``uic``) while the supply ramps from 0 V in
0.3 ns, and every code, trim and enable reaches the lane through 100 Ω as a logic output would.
The gated lane settles well before the LP-power window, which is the last nanosecond of STOP.

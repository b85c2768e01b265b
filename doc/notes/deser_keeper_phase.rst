Keeper enabled on the wrong clock phase
=======================================

The first ``ermin_deser`` netlist had no DC operating point, and ngspice reported a singular
matrix and then NaN on every node. The clocked keeper of the static slave in the byte register and
divider flops had its PMOS gated by the inverted clock and its NMOS by the clock. That turns the
keeper on while the slave pass gate writes and leaves the slave floating for the whole low phase,
which is also the state that STOP holds for good.

We swapped the two keeper gates so that the keeper conducts only while the clock is low. The
operating point then converges at once, and the block bench shows the expected bytes.

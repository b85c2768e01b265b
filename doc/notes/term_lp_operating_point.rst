Operating point of the gated termination diverges at ss_cold
============================================================

The termination bench first solved the LP state (switch off, pads at 0.7 V and 0 V) with a plain
``op``. At ss_cold this converged only through gmin stepping, onto a solution in which the
internal temperature nodes of every BSIM-CMG device in the cell sat near 10\ :sup:`16` and the
pad current read 10\ :sup:`24` nA. No error was printed, so the runner took the figures as valid.
The same bench had converged with a 5000-fin switch.

The bench now starts from the HS state, where the operating point is benign, and reaches the LP
state by a short transient that turns the switch off and moves the pads to the rails. The
leakage is read at the end of the transient. Any other bench that solves a large device with
its full supply across it in an ``op`` should be checked for the same fault.

Lane runs stopped with a collapsed time step
============================================

The lane deck at ff_hot stopped at 78.8 ns, as the data lane left HS for LP-11, and the 10 Gb/s
timing run at tt stopped at 5.1 ns. Both ended with "timestep too small" at a step of
2.5e-24 s, with ngspice naming the data pad. A short deck of the front end alone did not fail.

Merging close breakpoints (``minbreak=1e-13``) cured the 10 Gb/s run but broke the ff_cold timing
run at 4.6 ns, and a larger ``gmin`` or a longer Newton iteration limit did not cure that one.
The 10 Gb/s run also reached its end with a 1 ps maximum step, which would double the lane's
time, or with ``itl4=100``, which lets Newton iterate longer at a hard time point before the step
is cut. The lane decks now carry ``itl4=100`` and keep the default breakpoint handling.

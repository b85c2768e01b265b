Lane timing run with a 5 ps maximum step
========================================

To shorten the lane deck we tried a maximum time step of 5 ps in place of 2 ps. The timing run
then stopped with "timestep too small" in the first nanoseconds, while the same deck with 2 ps
ran to the end in 3457 points. The lane decks keep the 2 ps maximum step, so the lane costs
about 20 CPU seconds per simulated nanosecond at tt.

Edge sweep with a data sample on a crossing
===========================================

The edge sweep finds E1 and E2 as the ends of the range of edge codes whose bits agree with the data
bits of the same clock pulses, with the data tap fixed at code 512. With timing jitter added to a
behavioural testbench, one lane's data sample sat on one of its own crossings. Its data bits were
then noisy, the agreement never became clean, and the lane reported E2 − E1 of a few codes where
the others had most of a UI. Its pair pulled the shared E1 and E2 away from the other lanes.

A lane whose E2 − E1 is under three quarters of the widest lane's is now taken to have sampled on a
crossing, and the sweep runs once more with the data tap moved by that widest span in half steps,
about half a UI. A first fix failed the lanes that were short in the second pass, and a lane that
had been clean in the first pass then failed, because the move put its own data sample near its
other crossing, or its E2 beyond code 511. The crossing codes do not depend on where the data tap
sits, so each lane now keeps the wider of its two results, and only a lane short in both passes
fails. To keep training within the 256-burst limit with the second pass, the coarse step is now
8 codes and the fine stage is a binary search of three bursts a window.

Heavy per-phase trim loads compress the trim at ss_hot
======================================================

Each deskew phase carries its own 5-bit trim so that the even and odd clocks can be moved apart to
null their mismatch skew. The trim must give at least ±20 ps around code 16 at every corner with
steps of at most 2 ps at ss_hot. We first put all trim varactors on the two stages either side of
the chain, in place of their idle cells, so the code carries keep equal neighbours.

With 10 fins a code on those two stages (up to 155 fins a stage) the trim steps fell from 1.74 ps
at code 0 to 1.02 ps at code 31 at ss_hot, and the range above code 16 was only 17.8 ps there and
18.8 ps at ff_cold. Spreading 11 fins a code over three stages, the third being the output buffer,
raised the steps but compressed them the same way, from 2.42 to 1.47 ps at ss_hot, with 2.4 ps
steps against the 2 ps target. A stage carrying more than about 120 fins no longer settles within
the half period at ss_hot, so each added fin adds less delay than the one before.

We now use 8 fins a code, 3 on each end of the chain and 2 on the buffer, which holds every trim
stage under 100 fins. The steps at ss_hot then lie between 1.53 and 1.77 ps and the range is
−27.3 and +24.3 ps around code 16. Weighting the buffer more heavily (2, 2 and 3 fins a code)
compressed the steps again, from 1.61 to 1.22 ps, and left 19.6 ps above code 16.

All figures are schematic, from ``benches/blocks/deskew_trim.sp`` run on each candidate cell with
the corner header that ``benches/spice.py`` writes.

Delay-line code table wrapped past a clock period
=================================================

The first code table read each tap's delay as the time from a clock edge to the next output
edge. The line's intrinsic delay at code 0 is close to 700 ps at tt, almost three clock periods,
so the output edge that followed a chosen clock edge belonged to an earlier clock and the table
came out negative.

The table now takes each tap's phase modulo the clock period, averaged over the settled edges,
and unwraps it along the table's codes, which lie 64 codes (about 55 ps) apart, well inside half
a period. Only the delay added against code 0 is used.

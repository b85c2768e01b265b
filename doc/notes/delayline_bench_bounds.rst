Delay line bench segments too short for the measured edges
==========================================================

The delay line bench changes both taps' codes while the clock runs, so each segment has to last
until the measured ck and ckb edges no longer feel the next code change. Its first version took the
line's delay bounds from the carry block deck, 0.6 ns at code 0 and 1.1 ns at full code at tt, 0.78
and 1.35 ns at ss_hot, and ended each segment that bound and 60 ps after the measured ckb edge.

Both first runs, ``python3 benches/delayline.py --corner tt --folder build/dev/dl_tt --seeds`` and
the same at ss_hot, on the working tree over commit b163fe6, failed on their last segment with an
output edge missing. The run stopped at the end of the last segment, before the measured edges had
passed the tap gates and deskews behind the line. The transient now runs 0.5 ns past the last
segment.

The waveforms of the other 35 segments showed a second fault. On ck the edge launched three periods
after a code change came within 0.025 ps of those launched one and two periods after it at every
output. On ckb, whose measured edge comes half a period later, the edge three periods after the
change differed from the two before it by up to 0.41 ps (ckdb, where the codes changed from 64 to
127) and 0.35 ps (ckeb, from 63 to 64), while those two agreed. That is more than the steps the
monotonic row reads need. The measured edge was the one closest to the next code change.

We lengthened the segments. The bounds are now the delay to ckd in these runs less 150 ps, plus 5%,
with ss_cold taken as ss_hot and the fast corners as 0.87 of tt, which adds 0.18 to 0.2 ns to every
segment. In the tt and ss_hot runs of commit eecb6d4 the three edges after each change then agree
within 0.025 ps on every output at tt and within 0.062 ps at ss_hot. The run also saves the line's
four outputs and fails when a measured edge reaches one of them after the next code change.

That check does not explain the fault. The same runs show the line itself taking only 418 ps at
code 0 at tt and 547 ps at ss_hot, and the tap gate and deskew the rest of the 894 and 1081 ps to
ckd, so the first segments had left the measured edges a few hundred picoseconds to spare in the
line, and the next change found them in the tap gate or the deskew. We have not found how a line
code change reaches an edge there. The clock gate's ckb latch is clocked from the ck phase, so the
ck edges behind the measured ckb edge, which the change does move, are one candidate. At ss_hot
with wire_scale = 2 the fault is back with the longer segments. The last ckb edge differs from the
two before it by up to 0.39 ps on ckeb (codes 255) and 0.18 ps on ckdb (codes 63), and the
line-output check passes. That run's ckeb step at 447 to 448 is 2.42 ps against 1.95 ps on cke.
Segments that last until the measured edges and the edges one period behind them have reached the
outputs would test the candidate, at about 0.3 ns more a segment.

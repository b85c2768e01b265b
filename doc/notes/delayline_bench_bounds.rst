Delay line bench segments shorter than the line
===============================================

The delay line bench changes both taps' codes while the clock runs, so each segment has to last
until the measured ck and ckb edges have left the line, or the next code change moves them. Its
first version took the line's delay bounds from the carry block deck, 0.6 ns at code 0 and 1.1 ns at
full code at tt, 0.78 and 1.35 ns at ss_hot. Those bounds were about 10% over the line's delay when
they were set, and the line has grown slower since its pull-ups went from two to four fins.

Both first runs, ``python3 benches/delayline.py --corner tt --folder build/dev/dl_tt --seeds`` and
the same at ss_hot, on the working tree over commit b163fe6, failed on their last segment with an
output edge missing. The run stopped at the end of the last segment, when the measured edges had
left the line but not yet the tap gates and deskews behind it. The waveforms of the other 35
segments showed the second fault. At tt the delay to ckd at code 0 was 894.5 ps, and with the tap
gate and the deskew taking at least 150 ps of it the line alone took more than its 0.6 ns bound.
On ck the edge launched three periods after a code change came within 0.025 ps of those launched one
and two periods after it at every output. On ckb, whose measured edge leaves half a period later, it
differed from both by up to 0.41 ps (ckdb, where the codes changed from 64 to 127) and 0.35 ps
(ckeb, from 63 to 64), more than the
steps the monotonic row reads need. We take this as the next code change reaching that edge
before it had left the line. The run did not save the line's outputs, so this is inferred from the
timing and not seen on the edge itself.

The bounds now come from these runs: the delay to ckd at tt and ss_hot less 150 ps, plus 5%, with
ss_cold taken as ss_hot and the fast corners as 0.87 of tt. The run saves the line's four outputs
and fails when a measured edge reaches one of them after the next code change, so a bound that is
too short at a corner not yet run shows as a failure, not as a wrong step. The transient now runs
0.5 ns past the last segment so that its edges reach the outputs.

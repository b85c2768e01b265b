Tracking remainders read back as unsigned
=========================================

The sequencer keeps each lane's deskew and edge phase remainders between bursts in signed packed
arrays (``acc_deskew`` and ``acc_phase``). One element of such an array reads as unsigned, so a
negative remainder, for example −5 in a 12-bit element, came back as 4,091. The lane then moved its
deskew or phase trims down at the next tracking burst in place of carrying the remainder. The
Verilator logic bench showed it only as a wider sampling error, since every case still passed. We
found it while checking a rework of the sequencer against the old one cycle by cycle over random
stimulus, where a print of the element in Verilator gave 4,091 for −5.

The fix casts each element back to signed where the lane is read (``signed'(acc_deskew[lane])``), as
the pass votes already were. On the logic bench (a run of all 27 cases and the 10 ms tt
drift, ``--drift --duration-ms 10 --start-vdd 0.7 --start-temperature -20``, model, tt parameters
from one characterisation) every case still passes, and the worst sampling error over the drift fell
from 0.0795 to 0.0595 UI. In ``ctle_tail`` it fell from 0.0576 to 0.0282 UI and in ``lp_skew`` from
0.0411 to 0.0245 UI. Two cases rose a little (``bursts_in_stop`` 0.0282 to 0.0312 UI, ``lane_skews``
0.0331 to 0.0379 UI). The data deskews still move in 353 to 384 of the drift run's 500 tracking
bursts against 357 to 375 before, so the dither of ``tracking-deskew-dither`` has another cause.

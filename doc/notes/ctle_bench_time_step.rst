Ctle bench stopped with a collapsed time step
=============================================

The ctle bench (``benches/ctle.py``) runs the data CTLE through the channel into its four
samplers, clocked as in the lane. Its first setting, the trapezoidal rule at a 10 ps maximum step
with the default charge tolerance, took the fewest Newton iterations (10,920 at tt). In the
``signoff sim`` run at ff_cold with slow passives (rterm 80, rscale 1.15, cscale 1.10) on commit
6092eea it stopped at 8.624 ns with "Timestep too small" and "cause unrecorded", 1,414 Newton
iterations into its last time point. With the sampling clocks running from time zero, as in an
earlier version of the deck, the same setting had finished there.

At the stop the odd edge sampler had just been clocked with its inputs 10 mV apart. In a second
stop, at 2.689 ns with a 9.85 ps step and ``chgtol=1e-15``, ckd and ckdb had each swung 0.67 V
within the last step.
With ``set ngdebug`` ngspice names no node.

Attempts
--------

Each attempt reran the deck that ``signoff sim`` wrote for that run with ``ngspice -b``, with only
the option or step named changed, and over small changes of the maximum step, since a stop of this
kind moves with the step sequence (``lane_breakpoints.rst``).

.. list-table:: ff_cold, slow passives, schematic, deck of commit 6092eea
   :header-rows: 1

   * - Setting
     - Maximum steps tried (ps)
     - Runs that stopped
     - Newton iterations of the runs that finished
   * - trapezoidal, default charge tolerance
     - 9, 9.7 to 10.3, 11
     - 2 of 9 (10 and 10.1)
     - 15,119 to 23,823
   * - the same with ``itl4=100``
     - 10
     - 1 of 1, at the same instant
     -
   * - the same with ``xmu=0.4``
     - 9.8, 10, 10.1
     - 1 of 3
     - 14,752 and 23,047
   * - the same with ``rshunt=1e8``
     - 9.5 to 10.5
     - 2 of 9
     - 12,803 to 23,772
   * - the same with ``gmin=1e-10``
     - 9.5 to 10.5
     - 2 of 9
     - 12,186 to 24,023
   * - ``chgtol=3e-15``
     - 9.5 to 10.5
     - 2 of 9
     - 10,892 to 20,157
   * - ``chgtol=1e-15``
     - 9.5 to 10.5 (15 steps)
     - 1 of 15 (9.85)
     - 13,218 to 21,960
   * - trapezoidal, 8 ps
     - 7.8 to 8.3
     - 1 of 6
     - 14,400 to 17,965
   * - trapezoidal, 7 ps
     - 6.8 to 7.3
     - 0 of 6
     - 14,204 to 16,603
   * - Gear, 10 ps
     - 9.8 to 10.3
     - 0 of 6
     - 22,146 to 26,134
   * - trapezoidal, 5 ps
     - 4.7 to 5.3
     - 0 of 9
     - 15,061 to 16,356

The trapezoidal rule does not damp a node whose time constant lies far below the step, and a
StrongARM regenerating at ff and −20 °C has such nodes. Every setting that damps them better
(a smaller step or Gear) finished, but we have not found the device at the cause.

Fix
---

The bench runs the trapezoidal rule at 5 ps with the default charge tolerance. Through
``python3 benches/ctle.py --corner C`` on the working tree over commit 6092eea, each of the nine
cases (five corners and four crossings) finished at 4.9, 5 and 5.1 ps, 27 runs, with 15,124 to
16,382 Newton iterations a run, against 10,786 to 20,912 for the runs at 10 ps with ``chgtol=1e-15``.
Gear at 10 ps took 19,490 at tt and put the eye height 12 mV below the run at 2.5 ps with
``chgtol=1e-17``, so it is not used. The step costs about 43% more Newton iterations than 10 ps at tt, which keeps the bench over
its share of the CPU budget (``signoff/pending``, ``ctle-budget``).

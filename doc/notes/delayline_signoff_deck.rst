Delay line sign-off deck too costly, then too coarse for the thinnest carries
=============================================================================

The delay line bench first ran both taps through the tap gates and both deskews into the lane's clock
loads, at a 1.5 ps step with Gear and ngspice's default charge tolerance. Its carry deck took 1,672 to
2,020 CPU seconds a corner, so seven sign-off runs would have cost about four CPU hours, and its steps
had never been held against a converged run.

The sign-off deck
-----------------

The sign-off deck runs the line alone. Both tap gates stay in the deck, open, so each line output sees
the load it has in the lane, and every net of the line's outputs and the tap gates' outputs carries the
lane's 0.15 fF × wire_scale. The deskews and the clock loads behind them are gone, which takes the
deck from about 890 devices to 566, and the edges are timed at the line's four outputs. The codes and
their order are those of the path deck, every carry of every bit with every higher bit clear and with
every higher bit set and both ends, on both taps side by side.

Each segment now times the first rising edge of either phase that is launched two periods or more
after the code change, and the other phase's edge half a period later. The path deck waited three
periods and always timed ck first. A segment ends 20 ps after the later edge's bound, which is the line's own
delay from the line-alone runs plus 4%, and doubled wire loads add 8% at code 0 and 5% at full code at
ss_cold and ss_hot, so the bound grows by 8% for each unit of wire_scale above 1. The run still fails
when a measured edge has not left the line at the next change. At tt the transient is 49.9 ns against
the path deck's 75.4 ns.

Waiting after a code change
---------------------------

We first waited one period, as the path deck's edges one to three periods after a change had agreed
within 0.062 ps at tt and ss_hot. On the line alone at ff_cold they do not. In a run with a
three-period wait (Gear at 1.5 ps, the path deck's bounds), we timed every edge launched after each
change and compared each with the edge of the same phase launched three periods after it.

.. list-table:: Line-alone deck at ff_cold, edges against the edge three periods after the change, schematic
   :header-rows: 1

   * - Wait (periods)
     - Largest change of a step (ps)
     - Where
   * - 1 (ck)
     - 0.238
     - ckd, 767 to 768
   * - 1.5 (ckb)
     - 0.064
     - ckdb, 767 to 768
   * - 2 (ck)
     - 0.024
     - ckd, 767 to 768
   * - 2.5 (ckb)
     - 0.004
     - ckdb, 767 to 768

With a one-period wait the data tap's 767 to 768 step read 0.656 ps on ckd and 0.831 ps on ckdb,
against 0.894 ps on both after three periods. The deck therefore waits two periods, which costs about
9 ns of transient a corner. We have not found what settles so slowly. The lane changes codes only in
STOP with the line empty, so the slow part is the bench's and not the lane's.

The time step
-------------

We compared each candidate with the same deck run to convergence, Gear at 0.5 ps and a charge tolerance
of 1e-16 C. These runs used the path deck's schedule with one period of wait and the path deck's looser
bounds (57.4 ns at tt, 52.0 ns at the fast corners, 65.7 ns at ss_hot), on the working tree over commit
50a65e5. The table gives, over the four outputs, the largest difference in the thinnest three and the
largest step of each output, and in any step. CPU seconds are from a machine with three to eight other
runs beside each run, and they vary by about 10% between identical decks.

.. list-table:: Line-alone carry deck against the converged run, schematic
   :header-rows: 1

   * - Corner
     - Integration, step, charge tolerance
     - Thinnest three and largest (ps)
     - Any step (ps)
     - CPU s
   * - tt
     - Gear, 1.5 ps, default
     - 0.011
     - 0.069
     - 762
   * - tt
     - Gear, 1.75 ps, default
     - 0.037
     - 0.103
     - 680
   * - tt
     - Gear, 2 ps, default
     - 0.055
     - 0.136
     - 634
   * - tt
     - Gear, 2 ps, 1e-16 C
     - 0.128
     - 0.149
     - 725
   * - tt
     - Gear, 3 ps, default
     - 0.335
     - 0.342
     - 480
   * - tt
     - trapezoidal, 2 ps, 1e-16 C
     - 0.080
     - 0.111
     - 618
   * - ff_cold
     - Gear, 1.5 ps, default
     - 0.083
     - 0.121
     - 709
   * - ff_cold
     - trapezoidal, 1.5 ps, default
     - 0.049
     - 0.049
     - 666
   * - ff_cold
     - Gear, 1 ps, default
     - 0.020
     - 0.037
     - 868
   * - ff_cold
     - trapezoidal, 1 ps, default
     - 0.011
     - 0.012
     - 888
   * - ff_cold
     - Gear, 0.75 ps, default
     - 0.007
     - 0.014
     - 1,075
   * - ff_hot
     - Gear, 1.5 ps, default
     - 0.107
     - 0.107
     - 645
   * - ff_hot
     - Gear, 1 ps, default
     - 0.038
     - 0.044
     - 863
   * - ff_hot
     - trapezoidal, 1 ps, default
     - 0.008
     - 0.015
     - 747
   * - ss_hot
     - Gear, 1.5 ps, default
     - 0.043
     - 0.043
     - 776
   * - ss_hot
     - Gear, 2 ps, default
     - 0.093
     - 0.093
     - 624

A tighter charge tolerance made a 2 ps step worse, not better. With it the truncation test cut the step
between breakpoints and the run took 25% more time points, whereas at 1.5 ps and below the maximum
step alone set the steps. The
trapezoidal rule at 1.25 ps stopped at ff_cold with "timestep too small", and ``maxord=3`` or ``4``
left Gear's figures unchanged to the last digit. The crossings are not the error. Timing the 1.5 ps
run's edges through a cubic through four points in place of a straight line moved no step by more than
0.01 ps, and the converged run's by 0.002 ps.

The fast corners' edges are the sharpest, so they need the finest step. The deck runs Gear at 1.5 ps at
tt, ss_cold and ss_hot, and the trapezoidal rule at 1 ps at ff_cold and ff_hot. At ss_hot Gear at
1.5 ps leaves the thinnest steps within 0.016 ps but the largest step 0.043 ps off. The specification's
accuracy bound applies at tt, ff_cold and ff_hot, and neither figure is near the delay rows' bars.

The deck as it stands
---------------------

``make delayline-accuracy CORNER=C`` runs the sign-off deck and the same deck run to convergence side by
side and compares the three thinnest steps and the largest step of each output. On the working tree over
commit 50a65e5 with the bench as committed, every one of those steps lay within 0.0107 ps of the converged
run at tt, 0.0111 ps at ff_cold and 0.0077 ps at ff_hot (schematic). The thinnest carry is the data
tap's 511 to 512 at ff_hot, +0.124 ps against +0.119 ps converged.

Cost
----

Each run's share of the tt lane deck's CPU time is bounded at 0.28. The three attempts were these.

.. list-table:: Attempts at the delay line deck's cost, schematic
   :header-rows: 1

   * - Attempt
     - Cost
     - Why it does not stand
   * - The line alone, Gear at 1.5 ps, one period of wait, the line-alone bounds (41.2 ns at tt)
     - about 550 CPU s at tt, scaled from the run of 57.4 ns, 0.24 of the lane deck
     - steps up to 0.107 ps from the converged run at ff_hot and 0.083 ps at ff_cold, and a step 0.24 ps from its settled value at ff_cold
   * - Larger steps, a tighter charge tolerance, the trapezoidal rule at 1.5 to 3 ps, higher Gear order
     - 480 to 725 CPU s at tt on the run of 57.4 ns
     - every one left a thin or largest step more than 0.02 ps from the converged run at tt or ff_cold (table above)
   * - Gear at 1.5 ps at tt and the slow corners, the trapezoidal rule at 1 ps at the fast corners, two periods of wait
     - 127,221 Newton iterations at tt, 134,803 to 140,028 at the slow corners, 170,865 and 171,245 at ff_cold and ff_hot; 677 to 1,010 CPU seconds a run in the clean-clone CI run of commit 45c95aa, and 337.7 to 470.0 in that of commit 869ced5
     - 0.30 to 0.44 of the tt lane deck's CPU time in the run of 45c95aa (that deck took 2,281.5 s) and 0.29 to 0.41 in the run of 869ced5 (1,151.65 s), against the budget of 0.28

The third attempt is the sign-off deck. Its cost is over the bound at every corner and most at the fast
corners, where the trapezoidal rule at 1 ps takes 1,050 time points a nanosecond, and the row ``delayline-budget`` stays
in ``signoff/pending``. What would still cut it without a coarser step or a shorter wait is the tap gates'
latches and output stages, about 36 of the deck's 566 devices, in place of which copies of the tap gates'
input devices alone would load the line.

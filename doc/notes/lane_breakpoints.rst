Lane runs stopped with a collapsed time step
============================================

The lane deck at ff_hot stopped at 78.8 ns, as the data lane left HS for LP-11, and the 10 Gb/s
timing run at tt stopped at 5.1 ns. Both ended with "timestep too small" at a step of
2.5e-24 s, with ngspice naming the data pad. A short deck of the front end alone (channel,
termination, bias and CTLE through the same HS to LP-11 change at ff_hot) did not fail.

We tried three cures, each on the decks that had failed.

.. list-table::
   :header-rows: 1

   * - Option
     - Result
   * - ``minbreak=1e-13`` (close breakpoints merged)
     - the 10 Gb/s timing run reached its end, but the ff_cold timing run, which had passed, stopped at 4.6 ns
   * - ``gmin=1e-10`` or ``itl4=100`` with ``minbreak``
     - the ff_cold timing run still stopped at 4.6 ns
   * - ``itl4=100`` alone (Newton may iterate longer before the step is cut)
     - every timing run and the 10 Gb/s run passed, but the ff_hot lane deck stopped at 57.8 ns, again at the data pad

A 1 ps maximum step also carried both failing timing runs through, but it doubles the lane's
run time. The lane decks carry ``itl4=100``. The ff_hot lane deck is not cured, and the rows it
feeds stay in ``signoff/pending``. We have not found which device at the data pad loses Newton
convergence there.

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

Attempt four
------------

With the supply net renamed (see ``lane_supply_node.rst``), the timing run at tt with a 5 ps maximum
step stops at 0.8993 ns with "timestep too small" at ``dp``, which reproduces the failure in a 1 ns
deck of about 25 CPU seconds. At that time no source has a breakpoint and the data channel still
carries nothing from the transmitter, since its T line delays by 1.405 ns. We changed one thing at a
time.

.. list-table::
   :header-rows: 1

   * - Change (1 ns timing run at tt, 5 ps step)
     - Result
   * - termination switch off, data transmitter held static, ``itl4=400``, ``trtol=50``, KLU, ``maxord=2``
     - stops at the same instant, or 6.5 ps later with the transmitter static
   * - gate tunnelling or GIDL switched off in every model card
     - stops at 0.8993 ns
   * - CTLE input pair in lvt in place of slvt
     - stops at 0.8993 ns
   * - trapezoidal integration
     - stops at 0.549 ns
   * - maximum step of 6 ps
     - stops at 0.9000 ns
   * - maximum step of 4 or 4.5 ps
     - reaches 1 ns
   * - data CTLE inputs disconnected from the pads, or the data channel replaced by 50 Ω and its pad capacitance
     - reaches 1 ns
   * - T lines of either channel replaced by resistors, or every CTLE device in lvt
     - reaches 1 ns

The stop does not move with the Newton or truncation settings, so it is not a tolerance, but it
goes away with changes far from the data pad that only alter the step sequence. Comparing every node
of the 5 ps and 2 ps runs at 0.899 ns shows the two in different power-up logic states (DESER and
divider masters resolved the other way) and the deskew chains and an edge sampler switching at the
last step, with nothing unusual at ``dp``. We have not found the device at the cause, so the lane decks
keep the 2 ps maximum step, with which the first lane reached its end at tt and the other corners.

Attempt five
------------

In the sign-off run of commit e42deae (new deskew trims, delay line pull-ups, clock CTLE enable) the
timing run at ff_cold, with the 2 ps step that every other corner passed, stopped at 0.845 ns with
"timestep too small" at ``dp``, before anything from the transmitter reaches the data pad, and the
ff_hot lane deck, which had reached its end with the cells of an hour before, stopped at 32.8 ns in
ENTRY, again at ``dp``. We reran
that deck alone from its run folder, changing only the maximum step.

.. list-table::
   :header-rows: 1

   * - Maximum step (ff_cold timing run, 6 ns)
     - Result
   * - 2.1 ps
     - stops at 0.845 ns
   * - 2 ps
     - stops at 0.845 ns
   * - 1.8 ps
     - stops at 3.858 ns
   * - 1 ps
     - reaches 6 ns

The stop again moves with the step sequence alone. A 1 ps step would carry the ff_cold lane through
at about twice its CPU time, which the lane's budget cannot take, so the bench keeps 2 ps and the
ff_cold and ff_hot lane rows stay in ``signoff/pending`` until the cause is found.

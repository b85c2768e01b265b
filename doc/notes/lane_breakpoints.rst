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

Attempt six, the cause
----------------------

The node that ngspice names is not the one at fault. With ``set ngdebug`` in ``.spiceinit`` the
1 ns timing run at tt with a 5 ps step reports "non-convergence, node txdp is nan" from the failing
time point on. Every node is NaN after the first failed step, so the convergence test stops at the
first node and leaves the trouble node of an earlier iteration (``dp``) in the message. Every
smaller step then starts Newton from that NaN iterate and fails again, down to 6e-24 s.

To find the device we compiled the kit's BSIM-CMG source with OpenVAF into a copy that prints the
instance name and its terminal voltages whenever a Newton iterate puts more than 3 V across a gate
or a channel, and ran the failing decks on it. The first iterates out of range are a regenerating
latch near its balance point, in the edge sampler ``xsee`` and the edge DESER's retime latch in the
tt run (0.85 ns) and in the odd edge sampler's output stage and ``xdese.xodd_retime`` with the
sampler trims at code 1 (0.42 ns). Within one iterate their nodes move from near the rails to −2.5 V,
then to ±30 V, where the model returns NaN. Both happen as a latch resolves from power-up or
samples an input at its balance point. There the cross-coupled gain cancels the capacitors'
conductance C/h, the Jacobian is nearly singular, and one Newton update is unbounded. A 1 ps step
doubles C/h and keeps the Jacobian away from singular, which is why a smaller step always passed,
and why any change that moved one step shifted the stop.

The kit's ``bsimcmg.osdi`` has no ``$limit``, so ngspice limits none of its iterates, where its
built-in MOSFET models limit each one with ``fetlim``. We now build the kit's own Verilog-A source
with ``fetlim`` on the gate to source and gate to drain voltages (``devices/bsimcmg_limited.py``,
``make osdi``) and every deck loads that model. Limiting only bounds the iterates, so a transient
converges to the same waveform within ngspice's tolerances.

.. list-table:: Decks of this note on the limited model (``build/osdi/bsimcmg_limited.osdi``)
   :header-rows: 1

   * - Deck
     - Kit model
     - Limited model
   * - 1 ns timing run at tt, 5 ps step
     - stops at 0.851 ns
     - reaches 1 ns
   * - the same with every sampler trim at code 1
     - stops at 0.424 ns
     - reaches 1 ns
   * - 6 ns timing run at ff_cold, 2 ps step
     - stops at 0.845 ns
     - reaches 6 ns
   * - 1 ns timing run at tt, 5 ps step, termination switch replaced by 2 Ω
     - reaches 1 ns
     - reaches 1 ns, same 287 time points, waves within 9 µV

``tests/test_bsimcmg_limited.py`` checks that the limiting lines replace exactly the kit's lines and
that an inverter chain with a pass gate gives the same crossing times, within 0.1 ps, on both
models. A circuit with a latch can settle to a different operating point on the two models, since
its balance point is a valid solution for both, so block decks that compute an operating point
with a latch in it may start from another state than before. The lane decks start from ``uic`` and
are not affected.

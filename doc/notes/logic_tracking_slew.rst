Tracking too slow for the supply ramp, then too fast to sit still
=================================================================

At the specification's supply ramp (0.665 to 0.735 V in 1 ms) the model's clock path moves by
about 98 ps/ms at tt, worked out from ``path_per_v`` of −1.88/V on 744 ps of clock path in the
parameters of ``benches/characterise.py --corner tt``. The first tracking rule moved E1 and E2 by at most one
code a burst, 0.86 ps, which at one burst every 20 µs follows only 43 ps/ms. ``fast_drift`` and
the model bench lost the drift, and the first joint run of ``python3 benches/model.py --corner tt``
ended with a sampling error of 0.50 UI.

The common loop now accumulates the trained lanes' net votes and moves E1 and E2 by one code for
every ``TRACK_VOTES_PER_STEP`` votes, at most ``TRACK_STEPS_MAX`` codes a burst. With the reset
values first planned, 2 votes a step and 8 steps, the pair followed the drift but no longer sat
still. Each lane casts at least the three votes of the sync byte a burst, so four lanes in
agreement move the pair by six codes, more than the width of the region in which the votes are
mixed. A copy of the harness that printed the codes after training (``lane_skews``, tt) showed E1
alternating between 199 and 211 from burst to burst, and every lane's sampling error swinging
between −0.06 and +0.07 UI with it.

.. list-table:: ``ermin_logic_bench --parameters`` (tt) ``--write 0x14=N``, model, seed 1
   :header-rows: 1

   * - ``TRACK_STEPS_MAX``
     - ``bursts_in_stop``
     - ``phase_sweep``
     - ``phase_skew``
     - ``fast_drift``
   * - 8
     - fail, 0.112 UI
     - fail, 0.117 UI
     - fail, 0.111 UI
     - fail, 0.115 UI
   * - 3
     - pass, 0.084 UI
     - pass
     - pass, 0.048 UI
     - pass, 0.090 UI
   * - 2
     - pass, 0.067 UI
     - pass
     - pass, 0.045 UI
     - fail, 0.367 UI, the drift lost

Three codes a burst is the least that followed the ramp in that run, so ``TRACK_STEPS_MAX`` resets
to 3 and ``TRACK_VOTES_PER_STEP`` to 2. It is not enough. In the full run of
``python3 benches/logic/run.py``, with its own characterisation, ``fast_drift`` failed at 0.104 UI,
and the 10 ms drift run of the model bench stays outside ±0.1 UI at every setting we tried.

.. list-table:: Model bench drift run, ``ermin_logic_bench --drift --duration-ms 10 --write 0x14=N`` with the model bench's parameters and start conditions, worst sampling error in UI
   :header-rows: 1

   * - ``TRACK_STEPS_MAX``
     - tt (0.7 V, from −20 °C)
     - ss_hot (0.665 V, from 85 °C)
   * - 3
     - 0.114
     - 0.147
   * - 4
     - 
     - 0.137
   * - 5
     - 0.131
     - 
   * - 6
     - 
     - 0.175
   * - 8
     - 0.232
     - 0.138

With 3 votes a code and 4 codes a burst (``--write 0x13=3 --write 0x14=4``) the same drift runs
gave 0.095 UI at tt and 0.132 UI at ss_hot. On the parameters of the full logic bench run that
setting passed ``fast_drift`` at 0.086 UI, where the reset values gave 0.104, but failed
``end_guard`` at 0.133 UI, where they gave 0.112. Each figure is one run with seed 1, and runs of
one setting on different characterisations differ by about 0.015 UI, so these differences do not
yet pick a setting.

At ss_hot with 3 codes a burst the loop runs at its limit through each supply ramp and lags (196 of
500 bursts over 0.1 UI), and with 8 it lags less but limit-cycles (25 bursts over 0.1 UI). No
setting of the two registers serves both. A lasting cure would be a second-order loop that learns
the drift rate, so that the correction on top of it can stay at one code a burst. We have not built
it.

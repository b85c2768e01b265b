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
setting of the two registers serves both.

Second-order loop
-----------------

We then added a drift-rate register to the common loop (``doc/logic.rst``, tracking). The net
votes of each burst times 2\ :sup:`−TRACK_RATE_SHIFT` add to a signed rate in codes a burst with 12
fraction bits, the pair moves by the rate's whole codes each burst, and the proportional term of
the first-order loop rides on top. The rate shift shares register 0x13 (``TRACK_GAIN``) with the
votes a code, because the sequencer's settings are wired in ``rtl/ermin_logic.sv``. With the rate
shift at 0 the loop is the first-order loop bit for bit. On the same parameter files the drift runs
at the reset values gave 0.1136 UI at tt and 0.1465 UI at ss_hot before and after the change.

We tuned on the bench binary with the parameter files of the model bench's own characterisation at
tt and ss_hot, with its start conditions (tt from 0.7 V and −20 °C, ss_hot from 0.665 V and 85 °C),
in ``ermin_logic_bench --drift --duration-ms 10 --write 0x13=0xRV --write 0x14=P``, where R is the
rate shift, V the votes a code and P the proportional limit. Each figure is the worst sampling error
of one run with seed 1, model, with the LP filter still at three words, and an empty cell is a run
we did not make.

.. list-table:: Drift run, worst sampling error in UI
   :header-rows: 1

   * - Rate shift
     - Votes a code
     - Codes a burst, at most
     - tt
     - ss_hot
   * - off
     - 2
     - 3
     - 0.114
     - 0.147
   * - off
     - 4
     - 5
     - 
     - 0.138
   * - 4
     - 3
     - 5
     - 0.133
     - 0.121
   * - 5
     - 2
     - 2
     - 
     - 0.149
   * - 5
     - 3
     - 3
     - 
     - 0.141
   * - 5
     - 3
     - 4
     - 0.106
     - 0.131
   * - 5
     - 3
     - 5
     - 0.115
     - 0.124
   * - 5
     - 3
     - 6
     - 0.133
     - 0.144
   * - 5
     - 4
     - 6
     - 
     - 0.132
   * - 6
     - 2
     - 4
     - 0.144
     - 0.128
   * - 6
     - 3
     - 4
     - 0.127
     - 0.127
   * - 7
     - 2
     - 3
     - 
     - 0.200
   * - 7
     - 3
     - 4
     - 
     - 0.141
   * - 7
     - 3
     - 5
     - 
     - 0.142
   * - 7
     - 4
     - 4
     - 
     - 0.163
   * - 7
     - 4
     - 5
     - 
     - 0.128
   * - 7
     - 4
     - 6
     - 
     - 0.138
   * - 7
     - 5
     - 6
     - 
     - 0.141
   * - 8
     - 3
     - 4
     - 
     - 0.140
   * - 8
     - 3
     - 5
     - 
     - 0.134
   * - 8
     - 3
     - 6
     - 
     - 0.123
   * - 8
     - 4
     - 5
     - 
     - 0.134
   * - 8
     - 4
     - 6
     - 
     - 0.138
   * - 8
     - 5
     - 6
     - 
     - 0.132
   * - 9
     - 3
     - 4
     - 
     - 0.143

The rate lowers the ss_hot figure from 0.147 to 0.121 to 0.128 in its best settings, but none of
them brings tt below its 0.114 as well, and none is under 0.1 UI at either corner. The burst logs
(``--csv``) show why. On a ramp the rate takes up the slope, and the moves a burst then swing
between about −1 and +6 codes as the rate hunts around it. At each reversal the rate still holds
the old slope, and the pair keeps moving the wrong way for two to four bursts. With the rate shift
at 6 and 2 votes a code the tt run peaked at 0.144 UI four bursts after the top of a ramp, while
the first-order loop at the same point stayed at 0.066.

A small script of the loop alone (12 votes a burst, each late with the normal probability of the
phase error over a spread of 1.5 codes, lane offsets of 0.5 codes, triangular drift of ±3 codes a
burst) agrees on the ranking. Its best settings leave the rate off and use 3 votes a code with 4
or more codes a burst, for a worst phase error of 5.6 codes, and every rate shift from 3 to 9 did
worse. The votes of the sync byte are too few to tell a drift change from noise within a burst or
two, and the specification's ramp turns within one burst.

After the LP filter went to four words we repeated the best setting on the current tree, with the
parameter files of ``python3 benches/model.py --corner tt`` and ``--corner ss_hot`` in
``build/dev/H``. Rate shift 5 with 3 votes a code and 5 codes a burst gave 0.127 UI at tt and
0.146 UI at ss_hot, where the reset values gave 0.131 and 0.157. That is better by about as much as
one run differs from the next, and still far outside the limit.

The reset values therefore stay at the first-order loop (rate off, 2 votes a code, 3 codes a
burst), and the drift run still fails at both corners. What is left to try is a finer phase
detector, for example votes over part of the payload with the edge deserialiser kept on longer in
DATA, which would give far more than twelve votes a burst. That is a change of the lane state
machine and its power, outside this loop.

Sign-off run of commit e42deae
------------------------------

In the model bench of the sign-off run of commit e42deae (reset values, rate off, the delay line
with 4-fin pull-ups) the worst lane's sampling error over the 500 tracking bursts was:

.. list-table:: ``training.csv`` of the model bench, worst lane a burst, model
   :header-rows: 1

   * - Corner
     - Mean (UI)
     - Least (UI)
     - Worst (UI)
   * - tt
     - 0.057
     - 0.020
     - 0.122
   * - ss_cold
     - 0.108
     - 0.023
     - 0.205
   * - ss_hot
     - 0.074
     - 0.023
     - 0.197
   * - ff_cold
     - 0.064
     - 0.025
     - 0.117
   * - ff_hot
     - 0.044
     - 0.013
     - 0.104

The worst lane never comes closer than 0.013 UI to its centre, and at ss_cold it sits beyond
0.1 UI on average, so a steady error of the trained point adds to the lag at the ramp's turns. The
next step is to find which lane and which phase carry that steady part before the loop is changed
again.

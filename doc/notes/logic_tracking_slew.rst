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

Votes over part of the payload
------------------------------

The edge tap and the edge deserialiser now stay on for the first ``EDGE_VOTE_WORDS`` words of DATA,
and the vote counters keep counting on the words read in pairs, so a lane votes on about eight
payload transitions a word besides the sync byte's three. With so many votes a fixed number of votes
a code no longer suits, because the count changes with the words and the trained lanes. The
proportional term is now ``TRACK_FULL_CODES`` (register 0x13, bits 3:0) times the net votes over all
votes, in 1/16 codes, so that the loop's gain is the same for any count (``doc/logic.rst``,
tracking).

We tuned on the bench binary with the parameter files of ``python3 benches/characterise.py --corner
tt`` and ``--corner ss_hot`` in ``build/dev/J/char_tt`` and ``build/dev/J/char_ss_hot``, with the
model bench's start conditions, in ``ermin_logic_bench --drift --duration-ms 10 --write 0x13=F
--write 0x14=S --write 0x15=N``. Each figure is the worst sampling error of one run with seed 1,
model. The rows with 4 and 6 codes and 8 words ran on a build that divided with the language's
divider, which gave the same 0.0559 UI at tt with 8 codes as the restoring division of the later
build.

.. list-table:: Drift run with payload votes, worst sampling error in UI
   :header-rows: 1

   * - Codes at full agreement (F)
     - Codes a burst, at most (S)
     - Payload words (N)
     - tt
     - ss_hot
   * - 4
     - 4
     - 8
     - 0.091
     - 
   * - 6
     - 6
     - 8
     - 0.070
     - 
   * - 8
     - 8
     - 8
     - 0.056
     - 0.069
   * - 12
     - 12
     - 8
     - 
     - 0.067
   * - 8
     - 8
     - 4
     - 
     - 0.079
   * - 8
     - 8
     - 16
     - 0.058
     - 0.057
   * - 8
     - 8
     - 32
     - 
     - 0.074
   * - 6
     - 6
     - 16
     - 
     - 0.091

Every setting with 8 or more codes at full agreement stays inside ±0.1 UI at both corners, where the
best setting of the sync-byte loop left 0.106 and 0.121 UI. Four or six codes lag on the ramps. More
words help up to 16, and 32 words did not improve on 16 within the spread of about 0.015 UI between
runs. The reset values are therefore 8 codes, 8 codes a burst and 16 words.

We first also scaled the thresholds of the deskew, phase-trim and difference counts down by the
payload votes, so that ``VOTE_THRESHOLD`` kept its meaning in sync-byte votes. The deskews then
walked apart, lane 0 from 27 to 0 and lane 3 from 51 to 55 in the 10 ms run at tt with 8 codes and
8 words, and the run ended at 0.395 UI with missed sync bytes. In 4 ms runs of the same build the
scaled threshold at 1 (``--write 0x06=1``) held the deskews and ended at 0.061 UI, and frozen counts
(``--write 0x06=255``) ended at 0.109 UI. We have not found why the slower deskew count walks apart. The counts keep their raw thresholds, so with payload votes each lane's deskew and
edge trims may step by one code every burst.

With those reset values the model bench, ``python3 benches/model.py --corner CORNER --folder
build/dev/J/model_CORNER``, characterised each corner afresh and ran its 10 ms drift.

.. list-table:: Model bench with payload votes, worst lane over 500 tracking bursts, model
   :header-rows: 1

   * - Corner
     - ``sampling_error_ui``
     - Sign-off run of commit e42deae
   * - tt
     - 0.067
     - 0.122
   * - ss_cold
     - 0.073
     - 0.205
   * - ss_hot
     - 0.079
     - 0.197
   * - ff_cold
     - 0.069
     - 0.117
   * - ff_hot
     - 0.049
     - 0.104

Every corner is inside ±0.1 UI with no payload error. The margin is 0.02 UI at ss_hot, about the
spread between runs on different characterisations, so the row is met but not by much.

With the drift rate turned on as well (``--write 0x13=0x68``, rate shift 6, on the parameter files
and start conditions of those model bench runs) the drift ended at 0.073 UI at tt and 0.075 UI at
ss_hot, and rate shift 4 (``--write 0x13=0x48``) at 0.089 UI at ss_hot, against 0.067 and 0.079
with the rate off. The payload votes leave the rate nothing clear to gain, so it stays off at reset.

The runs above divided combinationally in the update cycle, and with that divider the synthesis
check of ``make lint`` ran for more than 15 minutes before we stopped it, against 80 seconds for
the RTL before the change. The division is now serial, eight steps of one word after the update
strobe, and the check takes 76 seconds. The drift run of the serial build
(``build/dev/J/new8/ermin_logic_bench --drift`` on the parameter file and start conditions of
``build/dev/J/model_tt``) wrote a ``training.csv`` identical burst for burst to that of the tt
model bench run above, and so did the same check at ss_hot.

Loop gain for the present CTLE
------------------------------

With the CTLE's common-mode feedback and 96-fin input pairs the model bench missed the row in the
clean-clone run of commit 8e36c8c. Its worst lanes ended at 0.0858, 0.1002, 0.1064, 0.0707 and
0.0745 UI at tt, ss_cold, ss_hot, ff_cold and ff_hot, where the run of commit 024988e had left
0.085, 0.087, 0.079, 0.069 and 0.051. The logic and the drift had not changed.

We ran ``python3 benches/model.py --corner ss_hot`` on commit 8e36c8c and on commit 209caf6, the
tree before the CTLE changed, and got 0.1064 and 0.0791 UI, the first figure equal to that of the
sign-off run. Swapping groups of the two parameter files in the drift run of commit 8e36c8c
(``ermin_logic_bench --drift`` with the model bench's start conditions) gave 0.0596 UI with the old
CTLE and receiver rows, 0.0821 with the old sampler rows and 0.0880 with the old clock rows, so no
single group carries the change, and the same parameters with seeds 2 to 4 gave 0.089 to 0.094 UI.
The mean of the worst lane over the 500 tracking bursts rose from 0.041 to 0.053 UI.

The burst logs show where the worst bursts fall. The edge tap checks E1 and E2 on alternate bursts,
and E2 − E1, read from ``codee`` on three bursts in a row, lags the UI in codes through each supply
ramp. At 0.73 V and −10 °C the UI spans about 183 edge codes by the model's ``range_per_v`` and
``range_per_c``, and E2 − E1 stood near 172. When E2 reached the end guard there, both codes moved
by E2 − E1, 11 codes short of one UI, and the next burst gave the run's worst figure, 0.106 UI,
which the loop then took about ten bursts to pull back. The lag between ramp turns adds to it, so
the loop has to follow the ramp more closely.

.. list-table:: Drift run, ``ermin_logic_bench --drift --duration-ms 10 --write 0x13=F --write 0x14=F`` with the model bench's start conditions, worst sampling error in UI, model, parameters of ``python3 benches/characterise.py --corner CORNER`` on commit 8e36c8c
   :header-rows: 1

   * - F
     - Seed
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 5
     - 1
     - 
     - 
     - 0.093
     - 
     - 
   * - 6
     - 1
     - 
     - 
     - 0.116
     - 
     - 
   * - 8
     - 1
     - 0.071
     - 0.099
     - 0.106
     - 0.061
     - 0.075
   * - 8
     - 2
     - 
     - 0.105
     - 0.094
     - 
     - 
   * - 8
     - 3
     - 
     - 0.105
     - 0.091
     - 
     - 
   * - 10
     - 1
     - 
     - 
     - 0.065
     - 
     - 
   * - 10
     - 2
     - 
     - 
     - 0.095
     - 
     - 
   * - 10
     - 3
     - 
     - 
     - 0.081
     - 
     - 
   * - 12
     - 1
     - 0.063
     - 0.085
     - 0.066
     - 0.075
     - 0.063
   * - 12
     - 2
     - 0.079
     - 0.091
     - 0.073
     - 0.060
     - 
   * - 12
     - 3
     - 
     - 0.091
     - 0.061
     - 
     - 
   * - 12
     - 4
     - 
     - 0.095
     - 0.079
     - 
     - 
   * - 14
     - 1
     - 
     - 0.083
     - 0.070
     - 
     - 

The ss_hot runs took the parameter file of the model bench run above. Lower gains lag on the ramps.
Twelve codes lower the worst figure at four corners of five with seed 1, and at ss_cold and ss_hot
with every seed that we ran with both 8 and 12 codes, so ``TRACK_FULL_CODES`` and
``TRACK_STEPS_MAX`` reset to 12. Two further changes on top of 12 codes did not help at ss_cold. A
vote threshold of 2 (``--write 0x06=2``), which moves E2 alone twice as readily, gave
0.086 UI there and 0.065 at ss_hot, and a finer eye sweep (``--write 0x0B=6``) gave 0.092 and 0.094
with seeds 1 and 2. The fifteen cases of the logic bench all passed with 12 codes (the bench binary
of commit 8e36c8c with ``--write 0x13=12 --write 0x14=12`` on the tt and ff_cold parameter files
above).

ss_cold keeps the least margin, 0.085 to 0.095 UI over four seeds, so the row is met there by about
the spread between seeds. A difference loop that follows the UI's codes through a ramp, or an
end-guard move by a span the loop has tracked, would remove the error that the wrap adds. Neither
is built.

Driving the edge pair into the end guard
========================================

The ``end_guard`` case of the logic bench must bring E1 or E2 within 15 ps of an end of the delay
line, so that the sequencer moves both by one UI in STOP, and then count the moves. Training puts the
pair near the middle of the line, and nothing in the ordinary conditions walks it that far.

We tried three ways of driving it there.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Temperature swept from -20 to 85 °C in 1 ms at 0.735 V after training, bursts every 20 µs
     - no move. E1 trained at code 238 of 511 and stayed there, because the model's clock path moves by only about 40 ps over the whole range, against about 190 ps to the low guard.
   * - A first training to find E1, then a clock-to-data phase chosen to put E1 30 ps above code 0, and the same sweep both ways
     - no move. The sequencer's sweep does not take the first transition above code 0, so E1 trained at 238 again and the phase shift only changed which lanes trained.
   * - A clock path drift of 100 ps/ms after training, played by the harness as a shift of both delay-line codes that the model sees, with bursts every 2 µs
     - one move by one UI in STOP and no move back (model, ff_cold parameters characterised by ``python3 benches/logic/run.py``, E1 from 186 to 39 with the drift turned at -168 ps)

The first two attempts were run with a hand-written trial parameter file, not with characterised
parameters, so their codes only show where the sweep put E1. The third is the case as it stands. In
that run the case still failed, on a sampling error of 0.104 UI at lane 1 while the drift came back,
which is a finding about tracking and not about the guard.

The drift is played through the codes because the model's lane skews are fixed when it is built.
A drift of ``x`` ps adds ``x`` divided by the line's mean step to ``codee``, and twice that to
``coded`` (in half steps), before the codes reach the model. The logic sees only its own codes, so it
has to track the drift exactly as it would track a slow clock path. The drift turns 0.3 ms after the
first move and comes back as far as it went, so a sequencer that moved to and fro near a guard would
show more than one move back. If the logic loses the drift, the codes that the model sees leave the
line and the case fails with that reason.

With the tracking rule of ``doc/notes/logic_tracking_slew.rst`` the case still moves the pair once
and never back, and still fails on the sampling error, 0.112 UI at lane 3 in the full run of
``python3 benches/logic/run.py`` (model, ff_cold parameters). A copy of the harness that printed the
codes every 25 bursts showed every lane sampling early during the drift, by about 0.04 UI on
average and by up to 0.10 UI on lane 3, from before the first move to after the return. The guard
move is therefore not the cause. The error is the tracking loop's lag behind the drift and its
dither, the same as in ``fast_drift``, and the case stays failing until that loop changes.

The codes that left the line
----------------------------

In the full run of ``python3 benches/logic/run.py`` on commit e42deae the case stopped with "the
codes leave the line (codee −11)". The cause was the case's setup, not the logic. The harness played
the drift as a shift of the codes that the model saw, so the model's codes were the logic's codes
less the drift over the line step. The logic walked its codes up the line as the drift grew, while
the model's codes stayed where the model's crossings were. The move by one UI at the top guard then
put the model's codes one UI below the codes they had trained at, near the bottom of the model's
line, and the tracking dither took the model's ``codee`` below 0, where the model has no line,
although the logic's own codes were well inside it. A real clock path drift moves the crossings
along the line that the logic's codes address, so only the logic's codes must stay on it.

The harness now plays the drift as an extra delay of the model's whole clock path
(``Receiver::set_clock_shift_ps``, updated with the conditions every microsecond), and the model sees
the logic's own codes. With that setup and the payload votes of ``logic_tracking_slew.rst``,
``build/dev/J/new4/ermin_logic_bench --parameters build/dev/J/char_tt/model_parameters.txt
--parameters-ff-cold build/dev/J/char_ff_cold/model_parameters.txt --case end_guard --write 0x13=8
--write 0x14=8`` (model, ff_cold parameters) passed with two moves, one of them back, E1 from 159
to 160, and a worst sampling error of 0.062 UI.
In the full run of ``python3 benches/logic/run.py --folder build/dev/J/logic_final2`` with the
reset values (model, ff_cold parameters of that run) it passed with two moves, one of them back, E1
from 159 to 161, and 0.051 UI.

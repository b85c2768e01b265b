Lane timing run with a 5 ps maximum step
========================================

To shorten the lane deck we tried a maximum time step of 5 ps in place of 2 ps. The timing run
then stopped with "timestep too small" in the first nanoseconds, while the same deck with 2 ps
ran to the end in 3457 points. The lane decks keep the 2 ps maximum step, so the lane costs
about 20 CPU seconds per simulated nanosecond at tt.

The stop was a Newton iterate that the kit's model let run away in a regenerating latch
(``lane_breakpoints.rst``, attempt six). On the model built with Newton limiting the 5 ps step carries
the lane deck through, and we compared it with 2 ps on the same deck and codes. The decks are those
of the sign-off run of commit e42deae, rerun alone with only the model and the step changed, and the
figures come from that run's measurements (schematic).

.. list-table:: Lane deck, 75.6 ns, one burst from STOP
   :header-rows: 1

   * - Corner, model, maximum step
     - Errors / bits
     - Eye height (mV)
     - Eye width (UI)
     - Energy (pJ/bit)
     - Time points
     - CPU seconds
   * - tt, kit model, 2 ps (the sign-off run)
     - 0 / 144
     - 138.4
     - 0.734
     - 0.4415
     - 42,217
     - 1832
   * - tt, limited model, 5 ps
     - 0 / 144
     - 135.6
     - 0.750
     - 0.4422
     - 19,248
     - 1071
   * - ff_hot, limited model, 2 ps
     - 0 / 144
     - 104.5
     - 0.719
     - 0.6708
     - 42,222
     - 1916
   * - ff_hot, limited model, 5 ps
     - 0 / 144
     - 108.2
     - 0.734
     - 0.6724
     - 19,258
     - 1126

On the same model at ff_hot the 5 ps step moves the eye height by 3.7 mV, and at tt the limited
model with 5 ps differs from the kit model with 2 ps by 2.8 mV, in the other direction. The width
moves by one 1/64 UI phase. The eye limit is 40 mV and the model agreement ±20 %.
Energy moves by 0.2 %. The lane decks therefore use 5 ps, which takes 41 % off the deck's CPU time.
The CPU seconds were taken with five to eight other runs on the machine's eight cores.

Clock edges after the delay line
--------------------------------

The eye above is the data path's. The clock path through the delay line and the deskew has about
forty inverting stages, and their edges move with the step. On the tt lane deck of the table above
we compared the rising edges of ``gck`` (before the line), ``ckd`` and ``cke`` (after it) over the
payload with those of the 2 ps run, all on the same codes (schematic).

.. list-table:: Mean edge shift against the 2 ps run at tt, over 72 ``ckd`` and 41 ``cke`` edges
   :header-rows: 1

   * - Step and truncation tolerance
     - ``gck`` (ps)
     - ``ckd`` (ps)
     - ``cke`` (ps)
     - CPU seconds
   * - 5 ps, ``trtol`` 7 (the lane decks)
     - −0.2
     - +8.0
     - +8.7
     - 1071
   * - 5 ps, ``trtol`` 2
     - −0.2
     - +7.3
     - +7.9
     - 1075
   * - 5 ps, ``trtol`` 1
     - −0.2
     - +5.4
     - +5.7
     - 1393
   * - 10 ps, ``trtol`` 1
     - −0.3
     - +5.3
     - +5.7
     - 1367
   * - 10 ps, ``trtol`` 7
     - −1.8
     - +12.6
     - not matched, one edge more
     - 787
   * - 5 ps, ``chgtol`` 1e-16
     - −0.0
     - −0.4
     - −0.6
     - 1853
   * - 10 ps, ``chgtol`` 1e-16
     - −0.1
     - −0.4
     - −0.6
     - 1802

At the default tolerances the step bounds the error, because the charge tolerance ``chgtol`` of
1e-14 C exceeds the charge on a small node of this kit, so the truncation test of those nodes hardly
ever cuts a step. A tighter ``trtol`` alone does not cure it. With ``chgtol`` at 1e-16 C the 5 and
10 ps runs agree within 0.01 ps and lie within 0.6 ps of the 2 ps run, so the 2 ps run is close to
the converged solution and the 5 ps run at the default tolerances places the clock after the delay
line about 8 ps late. Their eye, errors, energy and LP power agree with the 2 ps run (135.1 mV,
0.750 UI, 0 errors, 0.441 pJ/bit). Each costs as much as the 2 ps run, 30 CPU minutes a deck at tt,
which the lane's budget of 20 minutes all in cannot take. The lane decks keep 5 ps at the default
tolerances, and the clock figures of the lane (sampling point, pulse widths, byte phase spread) carry
the 8 ps. The row ``lane-clock-step`` in ``signoff/pending`` holds it until a setting between the two
is found that is both accurate and cheap enough.

Sources without breakpoints
---------------------------

The 5 ps deck still took about 250 time points a nanosecond where the step alone gives 200, in STOP
as in DATA. The transmitter's PWL sources put a breakpoint on every corner of every edge, 16 a
nanosecond on the forwarded clock alone, and after each breakpoint ngspice restarts the step from a
tenth of the gap to the next one. The transmitter now drives the channel from B sources that read the
same PWL table at the simulator's own time points, so no edge sets a breakpoint. We compared both on
the tt deck of the sign-off run of commit 77138f2, rerun with only the sources changed (schematic).

.. list-table:: tt lane deck, 75.6 ns, 5 ps maximum step
   :header-rows: 1

   * - Transmitter sources
     - Newton iterations
     - Time points
     - Eye height (mV) / width (UI)
     - ``ckd`` against the converged run (ps)
   * - PWL V sources
     - 76,169
     - 19,245
     - 132.1 / 0.750
     - +9.0
   * - B sources
     - 66,522
     - 15,224
     - 133.1 / 0.750
     - +10.3

The B sources take 13% off the Newton iterations, and the lane's cost follows them. Errors, energy
(0.4962 and 0.4964 pJ/bit) and LP power (1.886 µW before the burst) agree.

Settings tried for the clock error
----------------------------------

On the same deck and codes we looked for a setting between the 5 ps step and the converged one. The
reference is the PWL deck with ``chgtol`` at 1e-16 and a 10 ps step. All other rows use the B sources.
Offsets are the sampling point of the trained codes from the transistor eye centre, even and odd.

.. list-table:: tt lane deck against the converged run (schematic)
   :header-rows: 1

   * - Setting
     - Newton iterations
     - ``ckd`` (ps)
     - ``cke`` (ps)
     - Offset even / odd (UI)
   * - ``chgtol`` 1e-16, 10 ps, PWL sources (reference)
     - 154,539
     - 0
     - 0
     - +0.019 / +0.043
   * - ``chgtol`` 1e-16, 20 ps
     - 145,488
     - +0.2
     - +0.3
     - +0.022 / +0.046
   * - ``chgtol`` 3e-16, 20 ps
     - 97,407
     - +4.2
     - +4.1
     - +0.045 / +0.069
   * - ``chgtol`` 1e-15, 10 ps
     - 61,115
     - +14.4
     - +14.3
     - +0.125 / +0.153
   * - 5 ps (the lane decks)
     - 66,522
     - +10.3
     - +10.1
     - +0.098 / +0.125
   * - 5 ps, ``maxord`` 3 or 4
     - 66,434 and 67,046
     - +10.3
     - +10.1
     - +0.098 / +0.125

A higher Gear order changes nothing, because the step never grows past the 5 ps cap. The trapezoidal
rule at 5 ps and with ``chgtol`` at 1e-15 or 3e-16 ran slower than Gear on the same settings, and we
stopped those runs before the burst. A 20 ps step with ``chgtol`` at 1e-15 stopped with "timestep too
small" 0.2 ns into the supply ramp, and a 50 ps step at 0.5 ns. We also paced the step with a pair of
sine sources on large capacitors, switched on only while the receive path runs, with a 50 ps maximum
step elsewhere. The 10 GHz pair held about 8 ps steps, with 3,293 rejected time points and 67,203
Newton iterations, as many as the 5 ps step, and placed ``ckd`` 18 ps late, so the larger steps of STOP
cost as many iterations as they saved.

No setting is both accurate and cheaper than the 5 ps step. Below about 4 ps of error the deck needs about
1.5 times its present iterations, more than the lane's budget. The converged run also shows what
the step hides. On accurate clocks the trained codes sample 0.019 and 0.043 UI after the transistor eye
centre, so the model's clock path agrees with the transistors' within 0.04 UI.

The CPU seconds of these runs varied by up to 20% for the same counts, from 914 s to 1111 s for the
5 ps deck with two to eight other runs on the machine, so the tables give counts.

Accurate lane decks
-------------------

The lane's timing figures now come from the lane deck itself, run accurately. We looked for the
cheapest setting whose clock edges lie within 2 ps of a converged run. The decks are the tt and ss_hot
decks that ``python3 benches/lane.py --corner C`` wrote on commit eace211, which carry the codes of the
characterisation before the clock path deck (603, 393 and 26 at tt). Each was run alone with only the
integration method, the charge tolerance and the maximum step changed, and
``benches/clock_convergence.py RUN --reference REF`` compared the rising edges of ``gck``, ``gckb``, the four
sampling clocks and the three byte clocks from the gate opening to the end of the run (schematic).

A run at 1e-16 C is not yet converged. Against Gear at 1e-17 C with a 10 ps step, the Gear run at 1e-16 C
places ``ckd`` 2.0 ps late and a run at 5e-17 C 1.0 ps late, so the error falls about in proportion to
the charge tolerance and the 1e-17 C run lies within a few tenths of a picosecond of the limit. We take
that run as the reference. The earlier sections compared with a run at 1e-16 C, whose ``ckd`` lies 2.0 ps
late on average against it.

.. list-table:: tt lane deck against Gear at 1e-17 C with a 10 ps step (291,320 Newton iterations), schematic
   :header-rows: 1

   * - Method, ``chgtol``, maximum step
     - Newton iterations
     - Time points
     - ``ckd`` mean / worst (ps)
     - Worst edge of any timing net (ps)
   * - Gear, 1e-16 C, 20 ps
     - 149,518
     - 39,269
     - +1.99 / +2.28
     - 2.77
   * - Gear, 1.5e-16 C, 20 ps
     - 127,093
     - 32,354
     - +3.02 / +3.59
     - 4.27
   * - Gear order 3, 1e-16 C, 20 ps
     - 149,650
     - 39,323
     - +1.99 / +2.58
     - 3.08
   * - Gear, 5e-17 C, 10 ps
     - 190,255
     - 51,404
     - +1.00 / +1.32
     - 1.59
   * - trapezoidal, 1e-16 C, 20 ps
     - 80,718
     - 18,906
     - +2.84 / +4.25
     - 6.63
   * - trapezoidal, 5e-17 C, 20 ps
     - 103,260
     - 25,661
     - +1.26 / +2.06
     - 4.00
   * - trapezoidal, 3e-17 C, 20 ps
     - 119,517
     - 30,743
     - +0.67 / +2.94
     - 2.94
   * - trapezoidal, 3e-17 C, 10 ps (the lane decks)
     - 123,030
     - 32,019
     - +0.60 / +1.14
     - 1.48

The trapezoidal rule has a smaller truncation error than second-order Gear for the same step, so at the
same accuracy it takes larger steps. At 3e-17 C with a 20 ps step every ``ckd`` and ``cke`` edge over
the payload lies within 0.8 ps of the reference, with a mean of +0.6 ps. One edge of each misses 2 ps.
It is the first ``ckd`` and ``cke`` edge after the clock gate opens (+2.94 and +2.93 ps), where the pulse
runs into a line that has rested since STOP with the step grown to its limit, and the trapezoidal
estimate of the truncation error lags the first transition. A 10 ps limit keeps the step short enough
there, brings every edge of every timing net within 1.48 ps for 3% more iterations, and is the setting
of the lane decks. The timing figures of the 20 ps run agree with the reference's, 117.69 against 117.68 ps for the narrowest clock pulse and 9.34
against 9.33 ps for the byte phase spread, and the sampling point of the same codes lies +0.043 / +0.043 UI
(even / odd) from the eye centre against +0.026 / +0.026 UI. That difference is one phase step of the
eye (1/64 UI), whose centre each run finds on its own waveform. Higher Gear order and a looser charge
tolerance buy nothing. Energy (0.4955 pJ/bit) and the LP power after the burst agree with the reference
within 0.1%, and the LP power before it reads 1.745 against 1.886 µW.

.. list-table:: ss_hot lane deck against Gear at 1e-17 C with a 10 ps step (213,291 Newton iterations), schematic
   :header-rows: 1

   * - Method, ``chgtol``, maximum step
     - Newton iterations
     - Time points
     - ``ckd`` mean / worst (ps)
     - Worst edge of any timing net (ps)
   * - Gear, 1e-16 C, 20 ps
     - 109,543
     - 28,294
     - +3.00 / +4.09
     - 4.60
   * - trapezoidal, 3e-17 C, 20 ps
     - 91,829
     - 23,549
     - +1.00 / +2.19
     - 2.21
   * - trapezoidal, 3e-17 C, 10 ps (the lane decks)
     - 94,613
     - 24,634
     - +0.96 / +1.94
     - 1.94

At ss_hot the 20 ps step again misses 2 ps only on the first edges after the gate opens, +2.22 ps on
``ckd``, and the 10 ps step keeps every edge within 1.94 ps. On the 10 ps deck the narrowest clock pulse
reads 119.22 against 119.29 ps in the reference and the byte phase spread 9.08 against 9.35 ps. The
sampling point of that deck's codes lies +0.061 / +0.061 UI from the eye centre against +0.056 / +0.057 UI
in the reference, and +0.089 / +0.090 UI with Gear at 1e-16 C.
The lane's budget allows twice the Newton iterations of the 5 ps deck in the sign-off run of commit
7d41c35, 131,816 at tt and 124,334 at ss_hot. The 10 ps deck takes 1.87 times at tt and 1.52 times at
ss_hot.

Present cells and codes
-----------------------

The runs above used the cells and codes of commit eace211. We ran the tt lane deck of the clean-clone
sign-off run of commit 50a65e5 again, with its trained codes and the present CTLE, sampler, delay line
and deskew, through ``benches/clock_convergence.py RUN`` against Gear at 1e-17 C with a 10 ps step
(292,341 Newton iterations, schematic).

.. list-table:: tt lane deck of commit 50a65e5 against Gear at 1e-17 C with a 10 ps step, schematic
   :header-rows: 1

   * - Net
     - Edges
     - Mean (ps)
     - Worst (ps)
   * - ``gck``
     - 160
     - +0.15
     - +0.45
   * - ``gckb``
     - 160
     - +0.14
     - +0.87
   * - ``ckd``
     - 133
     - +0.72
     - +1.02
   * - ``ckdb``
     - 133
     - +0.71
     - +1.28
   * - ``cke``
     - 133
     - +0.65
     - +0.98
   * - ``ckeb``
     - 133
     - +0.68
     - +1.21
   * - ``bclk``
     - 33
     - +0.94
     - +1.64
   * - ``bclkd``
     - 33
     - +0.96
     - +1.36
   * - ``bclke``
     - 33
     - +0.87
     - +1.29

Every sampling clock edge lies within 1.28 ps of the reference, and every edge of a timing net within
1.64 ps, on the byte clock ``bclk``. That is 0.16 ps more than on the cells of commit eace211 and within
the 2 ps that the lane's timing figures are allowed. We did not run the other corners again.

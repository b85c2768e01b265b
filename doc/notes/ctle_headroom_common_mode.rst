CTLE tails without headroom, and a common mode that followed the bias
=====================================================================

The crossed corners found two faults in the first data CTLE. With slow transistors at 0.665 V and
85 °C and fast passives, its PRBS7 eye through the channel closed to 42 mV and 0.36 UI
(``ctle_fast_passives_boost.rst``). Its output common mode, which is the samplers' input common
mode, ran from 0.200 V (ss, −20 °C, fast passives) to 0.326 V (ff, 85 °C, slow passives), while the
samplers are designed and judged between 0.2 and 0.3 V.

Both faults came from the tails. Each stage's output common mode is its tail current times its load,
and the tail current was a fixed multiple of the constant-gm bias, which gives 35 µA at ss_cold and
81 µA at ff_hot. With 48-fin input pairs the sources of the input devices sat so high that the
tails kept only 0.12 to 0.14 V at ss, 85 °C, and there a tail delivers less than its share, more so
at the low supply. When fast passives raise the bias current by 39%, the tails could not pass it on
as transconductance, and gain and boost fell together.

Attempts
--------

Each attempt below ran the AC deck (``benches/blocks/ctle_ac.sp``) and the eye deck
(``benches/blocks/ctle_eye.sp``, CTLE loaded by two 6.6 fF capacitors) on a variant of the cell at
the five locked corners and six crossings. The variants were not kept. The eye figures are those of
ss, 0.665 V, 85 °C with fast passives, the worst case throughout.

.. list-table::
   :header-rows: 1

   * - Variant
     - Output common mode, all cases (V)
     - Eye at the worst case (mV / UI)
   * - first cell
     - 0.199 to 0.324
     - 42.3 / 0.359
   * - a five-transistor amplifier sensing the outputs on PMOS gates and driving the second tails
     - 0.181 to 0.288
     - 49.7 / 0.453
   * - the amplifier into a common-source stage and a diode that masters the second tails
     - 0.221 to 0.293
     - 44.2 / 0.406
   * - the same, sensing the outputs through two 20 kΩ resistors
     - 0.233 to 0.270
     - 41.1 / 0.375
   * - the same, with 96-fin input pairs in both stages
     - 0.239 to 0.270
     - 121.6 / 0.703
   * - the same, with 700 Ω second-stage loads (the first mended cell)
     - 0.241 to 0.272
     - 130.2 / 0.703

In the first loop the amplifier's output sat up to 0.1 V from its mirror diode, and the mirror's
unequal drain voltages became an offset of up to 34 mV. The common-source stage keeps the amplifier
output at its diode's voltage. Sensing on PMOS gates then rectified the data swing and lifted the
fast corners by up to 25 mV, which the resistors remove. A held common mode alone did not open the
eye at the worst case, since the first stage still had no headroom. A larger input pair needs less
gate-source voltage for its current, so the tails keep 0.17 V and more there, and the boost at 4 GHz
comes back from 5.3 to 8.7 dB without moving the degeneration zero. A zero 15% lower (350 fF) with
96-fin pairs gave 132 mV and 0.72 UI at the worst case but narrowed ff, −20 °C with slow passives
from 0.72 to 0.66 UI, so the zero stays where it was.

A second set of attempts followed a review of the first mended cell (the last row above). The model's
characterisation fits the CTLE's response from the pads with one zero and three real poles, and at
ff_cold the harder peaking of the 96-fin stages left the fit 3.01° from its AC points, past its
limit of 3°, so the model, lane and logic benches all stopped there. Degeneration of 550 Ω with
400 fF brings the fit to 1.96° at ff_cold and 2.83° at ff, −20 °C with slow passives, and keeps 137
mV and 0.70 UI at the worst case, where 500 Ω would have left 95 mV and 0.61 UI. The same review drew
mismatch seeds for every device of the cell, and the common mode spread by 25 mV rms, almost all of
it from the 8-fin sense pair and the 4-fin mirror of the loop. With 64 and 32 fins it spreads by
9.6 mV rms (20 seeds at tt, 0.236 to 0.272 V). The larger amplifier raised the loop's crossover, and
its phase margin fell below 10° at ff, −20 °C, until the tail diode grew from 10 to 40 fins (with the
common-source stage at 32) and the compensation capacitor from 100 to 400 fF. The loop then keeps at
least 51.7° of phase margin, with crossovers of 0.72 to 1.72 GHz and 23 to 40 dB of DC loop gain, in
data and in calibration at ff, −20 °C with and without slow passives, at ss_cold and at ss, 85 °C
with fast passives. These loop and mismatch figures come from scratch decks that break the loop at
the common-source gate and from operating points of seeded cells, not from a bench of the project.

The lane bench at ff_cold on that cell (commit 3683c22, ``signoff sim``) carried PRBS7 without error
with an eye of 317.6 mV, but the model's eye stood 1.177 times above it, close to the specification's
1.2. The model is linear, and the second stage compressed the large swing of the fast corner. The
held common mode fixes each load's drop, so a smaller load draws more tail current for the same
swing. We compared the model's eye (``benches/model_eye.py --corner ff_cold``) with that of the bench
``ctle`` on cells with 700, 600, 550 and 500 Ω loads, which gave ratios of 1.234, 1.146, 1.143 and
1.137. The bench ``ctle`` reads the ff_cold eye about 5% below the lane, so 600 Ω should bring the
lane's ratio to about 1.09. It costs 0.1° more of the fit and about 12% more current in the second
stage, and we took it. In the clean-clone run of commit ebbf6d0 the lane's ratio at ff_cold was
1.117, between the two, and at tt 1.110, where it had been 1.10 on commit 005d34d.

The cell
--------

The input pairs of both stages have 96 fins, and each stage is degenerated by 550 Ω and 400 fF. The
second stage's tails are mastered by a 40-fin diode whose current comes from a common-source stage,
driven by an amplifier that compares the outputs' mean, taken through two 20 kΩ resistors, with 5/14
of the supply from a gated divider. A 400 fF capacitor on the amplifier output sets the loop's
dominant pole. The second-stage loads are 600 Ω. Calibration now lives in the CTLE: ``cal`` parks the first stage's tails at the
supply, its loads pull both first-stage outputs to ground, and the second stage gives the samplers
its own common mode through its own loads. The first stage's own offset therefore stays untrimmed,
as the whole CTLE's offset did with the first cell.

Results
-------

The figures come from ``python3 benches/crossed_corners.py --locked --blocks bias ctle ctle_eye ctle_cal``
and the same with ``--only tt`` on the cell of commit 83f3773 (schematic). The eye deck loads the CTLE with
capacitors. The bench ``ctle`` holds the same CTLE to its rows with the four samplers clocked as in
the lane (datasheet, section CTLE).

.. list-table:: Data CTLE, eye deck, AC deck and bias deck, schematic
   :header-rows: 1

   * - Case
     - Output common mode (V)
     - DC gain from the pads (dB)
     - Boost to 4 GHz (dB)
     - Eye (mV / UI)
     - Output with ``cal`` high, peak to peak (mV)
     - Settling after the enable (ns)
   * - tt
     - 0.251
     - 1.1
     - 11.6
     - 229.4 / 0.750
     - 0.91
     - 2.56
   * - ss_cold
     - 0.239
     - 1.2
     - 12.1
     - 198.1 / 0.719
     - 1.35
     - 4.15
   * - ss_hot
     - 0.236
     - −0.5
     - 10.0
     - 149.3 / 0.719
     - 0.81
     - 2.88
   * - ff_cold
     - 0.264
     - 2.3
     - 12.3
     - 276.3 / 0.781
     - 0.96
     - 2.13
   * - ff_hot
     - 0.263
     - 0.4
     - 10.3
     - 215.8 / 0.766
     - 0.61
     - 1.44
   * - ss, 0.665 V, −20 °C, fast passives
     - 0.239
     - 0.1
     - 9.8
     - 205.3 / 0.766
     - 1.18
     - 2.66
   * - ss, 0.665 V, 85 °C, fast passives
     - 0.234
     - −1.9
     - 7.9
     - 129.2 / 0.703
     - 0.76
     - 2.01
   * - ff, 0.735 V, −20 °C, slow passives
     - 0.263
     - 3.4
     - 14.7
     - 270.0 / 0.703
     - 0.97
     - 3.08
   * - ff, 0.735 V, 85 °C, slow passives
     - 0.263
     - 1.3
     - 12.4
     - 207.4 / 0.734
     - 0.60
     - 1.99
   * - ss, 0.735 V, −20 °C
     - 0.264
     - 1.4
     - 12.7
     - 214.0 / 0.703
     - 1.04
     - 3.90
   * - ff, 0.665 V, 85 °C
     - 0.237
     - 0.4
     - 9.9
     - 210.3 / 0.766
     - 0.73
     - 1.45

With ``cal`` high and PRBS7 at the pads the output difference keeps its mean within 0.6 µV of zero
and the common mode moves by at most 2.0 mV from its value with ``cal`` low. The boost at ff, −20 °C
with slow passives is 14.7 dB and its eye stays wide, so the response does not over-peak into a
narrower eye as the first 14 dB design did (``ctle_overpeaking.rst``). The settling after the enable
grew from 0.39 to 2.56 ns at tt and to 4.15 ns at ss_cold with the larger compensation capacitor.
Both CTLEs are enabled at the LP request, at least 12 ns before the clock gate opens and longer before
HS data.

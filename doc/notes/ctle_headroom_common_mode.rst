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
   * - the same, with 700 Ω second-stage loads (the present cell)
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

The cell
--------

The input pairs of both stages have 96 fins. The second stage's tails are mastered by a diode whose
current comes from a common-source stage, driven by an amplifier that compares the outputs' mean,
taken through two 20 kΩ resistors, with 5/14 of the supply from a gated divider. A 100 fF capacitor
on the amplifier output sets the loop's dominant pole. The second-stage loads are 700 Ω, so the held
common mode costs less current than the 600 Ω loads did. Calibration now lives in the CTLE: ``cal``
parks the first stage's tails at the supply, its loads pull both first-stage outputs to ground, and
the second stage gives the samplers its own common mode through its own loads
(``sampler_cal_common_mode.rst``).

Results
-------

The figures come from ``python3 benches/crossed_corners.py --locked --blocks bias ctle ctle_eye`` on
commit 005d34d and from the same script with ``--blocks ctle_cal`` (and ``--only tt``) on commit
ed1e2db, whose cells are those of 005d34d (schematic). The eye deck loads the CTLE with capacitors. The bench ``ctle`` holds
the same CTLE to its rows with the four samplers clocked as in the lane (datasheet, section CTLE).

.. list-table:: Data CTLE, eye deck and AC deck, schematic
   :header-rows: 1

   * - Case
     - Output common mode (V)
     - DC gain from the pads (dB)
     - Boost to 4 GHz (dB)
     - Eye (mV / UI)
     - Output with ``cal`` high, peak to peak (mV)
   * - tt
     - 0.255
     - −0.1
     - 12.9
     - 206.8 / 0.750
     - 0.80
   * - ss_cold
     - 0.241
     - 0.0
     - 13.5
     - 180.0 / 0.688
     - 1.25
   * - ss_hot
     - 0.246
     - −1.5
     - 11.2
     - 146.8 / 0.703
     - 0.69
   * - ff_cold
     - 0.267
     - 1.0
     - 13.3
     - 245.9 / 0.781
     - 0.84
   * - ff_hot
     - 0.272
     - −0.7
     - 11.3
     - 196.0 / 0.766
     - 0.50
   * - ss, 0.665 V, −20 °C, fast passives
     - 0.241
     - −0.9
     - 10.9
     - 189.0 / 0.750
     - 1.12
   * - ss, 0.665 V, 85 °C, fast passives
     - 0.245
     - −2.7
     - 8.7
     - 130.2 / 0.703
     - 0.67
   * - ff, 0.735 V, −20 °C, slow passives
     - 0.266
     - 2.0
     - 16.2
     - 237.3 / 0.719
     - 0.83
   * - ff, 0.735 V, 85 °C, slow passives
     - 0.271
     - 0.1
     - 13.7
     - 184.2 / 0.719
     - 0.49
   * - ss, 0.735 V, −20 °C
     - 0.267
     - 0.2
     - 14.2
     - 187.6 / 0.688
     - 0.93
   * - ff, 0.665 V, 85 °C
     - 0.246
     - −0.7
     - 10.8
     - 192.3 / 0.766
     - 0.61

With ``cal`` high and PRBS7 at the pads the output difference keeps its mean within 0.5 µV of zero
and the common mode moves by at most 2.4 mV from its value with ``cal`` low (ss, 85 °C, fast passives). The boost at ff, −20 °C
with slow passives is 16.2 dB and its eye stays wide, so the response no longer over-peaks into a
narrower eye as the first 14 dB design did (``ctle_overpeaking.rst``). The settling of the CTLE after
its enable, in ``benches/blocks/bias.sp``, grew from 0.39 to 1.36 ns at tt and to 1.76 ns at
ss_cold, well inside the LP states that precede HS data.

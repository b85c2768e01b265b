CTLE eye narrow with slow transistors, hot, and fast passives
==============================================================

The data CTLE loses boost and gain when fast passives (rterm 120 Ω, rscale 0.85, cscale 0.90)
meet slow transistors at 85 °C and 0.665 V. Its PRBS7 eye through the channel
(``benches/blocks/ctle_eye.sp``, schematic) closes to 0.36 UI at ±20 mV, below the 0.40 UI that
the specification sets for the lane's eye at the slow corners, while the same deck opens
0.61 UI at the locked ss_hot corner, whose passives are slow.

The figures come from ``ctle_ac.sp``, ``ctle_eye.sp`` and ``bias.sp`` as
``benches/crossed_corners.py`` runs them (``make crossed-corners``, and ``--blocks ctle_eye`` for the
eye), on the commits that the datasheet's section Crossed corners names.

.. list-table:: Data CTLE, ss, 0.665 V, 85 °C, schematic
   :header-rows: 1

   * - Figure
     - slow passives (ss_hot)
     - fast passives
   * - DC gain from the pads (dB)
     - −4.4
     - −6.3
   * - boost from DC to 4 GHz (dB)
     - 7.3
     - 5.3
   * - peak of the response (GHz)
     - 7.1
     - 10.0
   * - bias output current (µA)
     - 50.9
     - 70.7
   * - first and second tail source-drain voltage (V)
     - 0.138 / 0.136
     - 0.121 / 0.129
   * - eye height / width through the channel (mV / UI)
     - 81.5 / 0.61
     - 42.3 / 0.36

The zero of each stage sits at 1/(2π·Rdeg·Cdeg), so it moves up by 1/(0.85·0.90), about 31%,
between the two columns, and the load poles move up with the load resistors. The whole response
shifts up in frequency (peak from 7.1 to 10.0 GHz), leaving 2 dB less boost at 4 GHz. The
constant-gm bias raises its current by 39% as its resistor falls, which would hold gm·R
constant if the tails could carry it. At ss and 85 °C they are left with 0.12 to 0.13 V of
source-drain voltage, so the extra current is not delivered as transconductance, and the DC
gain falls by 1.9 dB. We have not separated the two causes by runs. Fast passives also narrow
the eye at ss and -20 °C (93 mV and 0.64 UI against 113 mV and 0.69 UI at ss_cold), and the
other crossings keep 88 mV and 0.63 UI or more. The slow-passive crossings gain boost (13.5 dB
at ff and -20 °C) without losing the eye (169 mV, 0.69 UI).

A fix could move the degeneration zero down by about 15% (Cdeg from 300 to 350 fF), since the
slow-passive end has room, then recheck every corner and crossing on the eye deck against the
over-peaking of ``doc/notes/ctle_overpeaking.rst``. A boost trim, a switched part of Cdeg set by
the logic at training, would hold the zero against cscale at the cost of a training step. Either
would leave the gain loss from the tails' headroom. The lane bench has not been run at this
crossing, so whether the lane's own eye misses the row here is not known.

Fix
---

The lane bench at ss_hot with fast passives (``signoff sim`` on commit 209caf6 with ``--at``, the
5 ps deck) then carried PRBS7 without error with an eye of 45.4 mV and 0.438 UI at the sampler input,
against 89.0 mV and 0.672 UI at ss_hot. Neither a lower zero nor a boost trim was needed in the end.
The tails had too little headroom to turn the bias's extra current into transconductance, and
96-fin input pairs give it back (``ctle_headroom_common_mode.rst``). At this crossing the eye deck
now opens 130.2 mV and 0.703 UI with 8.7 dB of boost at 4 GHz.

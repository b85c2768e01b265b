Sampler offset at the CTLE's common mode
========================================

The sampler bench and the offset bench fed the samplers from an ideal 0.25 V through 600 Ω. The
data CTLE of that time held no common mode of its own, and its outputs sat at 0.206 V at ss_cold and
0.297 V at ff_hot. The sampler then carried its own calibration short and two NMOS pass devices
between the CTLE and its input gates, so the offset that the trim search left was mostly the
difference between a seed's offset with ``cal`` high and with ``cal`` low, carried by the mismatch of
those devices, whose drive follows the common mode. At 0.25 V the worst residual over the twenty
seeds was 9.2 mV at tt. At the CTLE's own 0.206 V at ss_cold the offset bench fails. Seed 15 trims to
code +3 and keeps −10.7 mV there, against the specification's 10 mV.

.. list-table:: Offset bench at ss_cold with the cells of commit 209caf6, ramp ±16 mV in 0.5 mV steps
   :header-rows: 1

   * - Input common mode
     - Worst residual (mV)
     - Seed
     - Found codes
   * - 0.206 V, the CTLE's own then
     - 10.7
     - 15
     - −8 to +8

The common mode of the CTLE of that time comes from
``python3 benches/spice.py CORNER benches/blocks/ctle_ac.sp ermin_bias ermin_term ermin_ctle`` on
commit 209caf6 (0.2063 V at ss_cold, 0.2974 V at ff_hot), the failing run from
``python3 benches/offset.py --corner ss_cold --ramp-mv 16 --ramp-edges 65`` on the working tree over
commit 209caf6 with the bench's ``vcm`` set to 0.206 (470 CPU seconds), and the 9.2 mV at 0.25 V from
``python3 benches/offset.py --corner tt`` on the bench of commit 5d09d19 with the sampler cell of
commit 2c5e8ff. All figures of this note are from the schematic.

Cause
-----

Two things differed between calibration and data. The path through which the sampler was trimmed
was not the path through which it sampled, since ``cal`` switched devices inside the sampler, and the
benches judged that path at a common mode that the CTLE does not give. A finer trim step would only
shrink the part of the residual that the step quantises and would leave the difference between the
two paths.

Fix
---

The CTLE now holds its second stage's output common mode by feedback near 5/14 of the supply and
calibrates itself. With ``cal`` high its first stage turns off and the second stage hands the
samplers its own common mode through its own loads. The sampler has lost its ``cal`` port, its short
and its pass devices, so its input gates are ``inp`` and ``inn`` in both modes, and the residual no
longer carries the mismatch of calibration devices. Both benches now feed the samplers at the CTLE's
own common mode at the corner.

* The sampler bench holds the CTLE with its bias, termination and the transmitter's 0.2 V common mode
  through 50 Ω at its pads, with ``cal`` high, and adds the test input in series between each CTLE
  output and the sampler inputs.
* The offset bench finds the CTLE's output common mode from operating points of the CTLE with its
  bias and termination at the corner, with ``cal`` high for the calibration deck and low for the ramp
  deck, and feeds each seed from an ideal source at that level through a resistor equal to the CTLE's
  600·rscale Ω load of its own, so one seed's kickback reaches no other. ``--common-mode V`` sets both
  decks to V instead.

The CTLE's outputs do not show the same impedance in both modes. With ``cal`` high the second stage's
input pair has its gates at ground and conducts in triode, so the two outputs see each other through
the degeneration, and the impedance of each output to a differential current is well below that of
data.

.. list-table:: The CTLE's output as the samplers see it (``benches/blocks/ctle_output.sp``)
   :header-rows: 1

   * - Corner
     - Common mode, ``cal`` high / low (V)
     - Impedance at 100 MHz, ``cal`` high / low (Ω)
     - Impedance at 10 GHz, ``cal`` high / low (Ω)
   * - tt
     - 0.2560 / 0.2553
     - 381 / 614
     - 209 / 531
   * - ss_cold
     - 0.2413 / 0.2409
     - 503 / 713
     - 308 / 618
   * - ss_hot
     - 0.2469 / 0.2456
     - 437 / 694
     - 253 / 602
   * - ff_cold
     - 0.2674 / 0.2669
     - 321 / 526
     - 168 / 452
   * - ff_hot
     - 0.2735 / 0.2723
     - 290 / 518
     - 146 / 451

We therefore checked the offset bench's resistor against a CTLE a seed (``--path ctle``), with
``cal`` high in the calibration deck and low in the ramp deck and the ramp in series with each
CTLE's outputs. At tt and at ss_hot every seed trimmed to the same code on both paths, and the
residuals agree within one 0.5 mV step of the ramp. The CTLE a seed costs more than twice the CPU
time, so the bench keeps the resistor.

.. list-table:: Offset bench, load path against a CTLE a seed
   :header-rows: 1

   * - Corner
     - Worst residual, load path (mV)
     - Worst residual, a CTLE a seed (mV)
     - Seeds whose code differs
     - Seeds whose residual differs
     - CPU s, load path / a CTLE a seed
   * - tt
     - 5.71 (seed 17)
     - 5.71 (seed 17)
     - 0
     - 1, by 0.5 mV
     - 295.8 / 650.5
   * - ss_hot
     - 6.79 (seed 9)
     - 6.79 (seed 9)
     - 0
     - 0
     - 308.5 / 735.7

With the new cells and benches the worst residual over the twenty seeds is 6.79 mV, at ss_cold and
ss_hot. With the inputs at 0.2 V and at 0.3 V, the ends of the range for which the samplers are
designed, it is 6.79 mV at ss_hot at both and 6.29 and 5.79 mV at ss_cold. At every corner each seed's residual lies on the side that its
decision with equal inputs at its found code predicts, within the ramp's 0.25 mV, so what is left is
the trim step. The datasheet, section "Sampler offset after trim", gives every corner.

Runs
----

The impedance table comes from
``python3 benches/spice.py CORNER benches/blocks/ctle_output.sp ermin_bias ermin_term ermin_ctle`` on
commit 331d7d9. The load path's figures come from ``signoff sim signoff/ermin.toml offset --corner CORNER``
on commit 54eaa35. The CTLE a seed comes from ``python3 benches/offset.py --corner CORNER --path ctle``,
at tt on the working tree over commit 005d34d, whose offset bench then differed from that of commit
2977001 only in comments, and at ss_hot on the working tree over commit 54eaa35. The runs at 0.2 V and
0.3 V are ``python3 benches/offset.py --corner CORNER --common-mode 0.2`` and ``--common-mode 0.3``, at
ss_hot on the working tree over commit 54eaa35 and at ss_cold on commit 38c57a0, whose bench is the same. CPU times were taken with five to ten other runs on the machine.

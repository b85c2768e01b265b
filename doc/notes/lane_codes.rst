The logic's codes sample the transistor eye late
=================================================

The lane bench now runs the transistor lane with the codes that the logic trained on the model at
the same corner. With those codes the lane carried PRBS7 without error, but its data samplers take
the payload later than the centre of the transistor eye. The bench measures this as
``sampling_offset_even_ui`` and ``sampling_offset_odd_ui``, the circular mean over the payload of
each sampler's clock edge plus the characterised sampler aperture, against the middle of the eye's
open width at ±20 mV.

.. list-table:: ``PATH=build/venv/bin:$PATH signoff sim -j 1 signoff/ermin.toml lane --corner tt``, schematic
   :header-rows: 1

   * - Run
     - Codes (coded, codee, data deskew)
     - Even sampler
     - Odd sampler
   * - tt, 8 Gb/s
     - 598, 391, 26
     - +0.040 UI (+5.0 ps)
     - +0.040 UI (+5.0 ps)
   * - tt, 10 Gb/s
     - 675, 409, 28
     - +0.093 UI (+9.3 ps)
     - +0.065 UI (+6.5 ps)
   * - tt, wire loads doubled
     - 462, 323, 26
     - +0.128 UI (+16.0 ps)
     - +0.129 UI (+16.1 ps)

The 8 and 10 Gb/s runs used a 2 ps maximum step and the run with doubled wire loads a 5 ps step.
At tt the eye opening at the sampling phase is 183 mV against 189 mV at the centre, and with doubled
wire loads 165 mV against 184 mV, so the lane keeps a wide margin. Still, 5 ps is 40% of the 12.5 ps
sampling budget, 16 ps is more than all of it, and the budget has no line for either.

Where the offset comes from
---------------------------

We split the offset with the saved waveforms of the same runs. The model's sampler input for the
bits of the burst (``ermin_eye --wave`` on the run's own parameter file) was aligned and measured with
the same eye as the transistor one. Its eye centre lies 2.1 ps earlier than the transistor one at
tt and 1.4 ps earlier at 10 Gb/s, so the channel and CTLE of the model agree with the transistors
to about one eye phase step (1/64 UI). With doubled wire loads it lies 1.7 ps earlier. The rest
lies in the clock path. The transistor samplers take their input 7.1 ps later than the model places
them at tt (both phases), 10.7 ps (even) and 7.8 ps (odd) later at 10 Gb/s, and 17.8 ps later with
doubled wire loads. The gap grows by about 10.7 ps when the wire loads double, so most of it follows
the wire loads of the clock path.

The model interpolates the delay line between codes 0, 512 and 1023 (data) and 0, 256 and 511
(edge). We ran the lane's delay-line code table deck (``decks.table_deck``, schematic, tt) at the
trained codes. It gives 205.7 ps at data code 598 and 269.4 ps at edge code 391, where the model
interpolates 207.3 and 271.7 ps. That error moves the transistor sampling point 1.5 ps earlier than
the model expects, not later, so the line's curvature does not explain the offset. The fixed
clock path (``clock_data_ps``) and the sampler aperture come from block decks whose clock source and
loads stand in for the lane's. Since the gap follows ``wire_scale``, we expect that those decks leave
out wire loads that the lane's clock nets carry, but we have not found which.

Next steps
----------

The codes stay as the logic trained them, since the bench must show what the logic does. The
model's clock path should be checked net by net against the lane deck's own wire loads and ckd
edges at a known code. The row ``model_agreement`` compares eye heights only, so it does not see
this offset, and ``sampling_offset_even_ui`` and ``sampling_offset_odd_ui`` are printed for it.

With the 5 ps step
------------------

The lane decks now run with a 5 ps maximum step, which places ``ckd`` 8.0 ps later than the 2 ps
step at tt (``lane_time_step.rst``). The runs of ``signoff sim signoff/ermin.toml lane --corner tt``
and ``--corner ss_hot`` on that step, with the edge samplers voting over the payload, gave
+0.108 / +0.109 UI (even / odd) at tt on codes 598, 390 and 26, within one code of those above, and
+0.106 / +0.107 UI at ss_hot, both without error. At tt the 8.0 ps of the step (+0.064 UI) and the
+0.040 UI of the 2 ps run add up to the offset seen. A run with a tight charge tolerance agrees with
the 2 ps run within 0.6 ps, so we take the sampling point of the trained codes to lie about 0.04 UI
(5 ps) late at tt, from the model's clock path, and the lane bench to show 0.064 UI more from its
step. The row ``lane-sampling-offset`` in ``signoff/pending`` holds it until the model's clock path is
corrected.

Against a converged run
-----------------------

We ran the tt deck of the clean-clone sign-off run of commit 77138f2 again with the charge tolerance
at 1e-16 C, whose clock edges agree with a 2 ps step within 0.6 ps (``lane_time_step.rst``). On that
run's codes (600, 388 and 25) the data samplers take the payload +0.019 UI (even) and +0.043 UI (odd)
after the transistor eye centre, where the sign-off run itself gave +0.091 and +0.114 UI. So the model's
clock path lies within 0.04 UI of the transistors' at tt, and the rest of the offset that the lane
bench prints comes from its 5 ps step, which places ``ckd`` 9.0 ps late with the PWL sources of that
run and 10.3 ps late with the B sources that the decks now use (schematic).

The clock path deck
-------------------

The model's fixed clock path now comes from the lane itself. ``benches/blocks/model_path.sp``
instantiates ``ermin_lane`` and measures from ``ck`` to ``ckd``, ``ckdb``, ``cke`` and ``ckeb``, so it
covers the clock gate, the delay line, both tap gates, both deskews with their per-phase trims and the
clock inputs of the four samplers, both DESERs and the divider, with the lane's connections and wire
loads. The receiver deck gives the pads to ``ck``, and the line and deskew decks give only the change
from code 0 and deskew 32. The tap gate that the model had left out adds 8.05 ps at tt.

.. list-table:: ``PATH=build/venv/bin:$PATH signoff sim signoff/ermin.toml model --corner tt``, schematic
   :header-rows: 1

   * - Figure
     - before (commit 7d41c35)
     - now
   * - ``clock_data_ps``
     - 647.37
     - 654.58
   * - ``clock_edge_ps``
     - 647.37
     - 653.42
   * - ``coded``, ``codee`` after training
     - 689, 436
     - 670, 428

The deck's edges lie about 1 ps late against a converged run of the same deck (the note "Clock path
deck against a converged run"). We have not rerun the transistor lane with the new codes, so the
sampling offsets above are those of the old characterisation.

On accurate clocks
------------------

The lane decks now run on the trapezoidal rule at 3e-17 C, whose sampling clocks lie within 0.8 ps of
a converged run over the payload (``lane_time_step.rst``, section Accurate lane decks). We ran the tt
lane before and after the clock path deck on those settings with a 20 ps step, whose payload edges
agree with those of the 10 ps step that the decks now take within 0.25 ps (schematic).

.. list-table:: Sampling point of the trained codes at tt, accurate lane decks, schematic
   :header-rows: 1

   * - Characterisation of the clock path
     - Codes (coded, codee, data deskew)
     - Even / odd (UI)
     - Run
   * - line and deskew decks, no tap gate
     - 603, 393, 26
     - +0.043 / +0.043
     - the deck of ``python3 benches/lane.py --corner tt`` on commit eace211, rerun with the trapezoidal rule at 3e-17 C
   * - the lane's own clock path (``model_path.sp``)
     - 580, 382, 26
     - −0.022 / −0.021
     - ``python3 benches/lane.py --corner tt`` on commit 4b4d88a, before the review fixes of the stuck-lane mend
   * - the same codes as the first row, Gear at 1e-17 C (the reference)
     - 603, 393, 26
     - +0.026 / +0.026
     - as the first row

The clock path deck moves the trained data code by 23 half steps, about 8 ps at the tt line step, which
is the tap gate's 8.05 ps that the old decks left out. The sampling point moves from 0.043 UI late to
0.022 UI early, both well inside the ±0.1 UI of the lane rows. Against the reference the remaining
offset is about 0.02 UI, within two phase steps of the eye measurement (1/64 UI each).

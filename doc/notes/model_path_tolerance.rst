Clock path deck against a converged run
=======================================

The clock path deck (``benches/blocks/model_path.sp``) runs the lane subcircuit from ``ck`` to the
sampling clocks. We first ran it with ``chgtol`` at 1e-16 C and a 5 ps maximum step, the setting that
agreed with a 2 ps step within 0.6 ps on the lane deck. Against runs of the same deck with tighter
tolerances it placed ``ckd`` about 4 ps late, so that setting is not accurate enough for the model's
fixed clock path.

.. list-table:: ``ck`` to ``ckd`` at tt, codes 0, deskews 32, trims 16, the deck run alone with only the tolerance and step changed, schematic
   :header-rows: 1

   * - ``chgtol`` (C), maximum step
     - second edge (ps)
     - third edge (ps)
     - Newton iterations to 1.5 ns
     - CPU seconds
   * - 1e-16, 5 ps
     - 656.20
     - 655.76
     - 3,871 (to 1.75 ns)
     - 77
   * - 1e-17, 5 ps
     - 652.25
     - 652.17
     - 6,780
     - 119
   * - 1e-17, 1 ps
     - 651.99
     - 652.01
     - 7,800 (to 1.7 ns)
     - 143
   * - 1e-18, 1 ps
     - not run
     - 651.50
     - 11,762
     - 212
   * - 1e-19, 1 ps
     - 651.30
     - not run
     - 14,360 (to 1.35 ns)
     - 230

Each tenfold tighter charge tolerance moved the edge by a fifth or less as much as the one before (3.6,
0.6 and 0.2 ps), so the converged edge lies within about 0.1 ps of the 1e-19 run. The deck runs at 1e-17
with a 5 ps step. Against the 1e-19 run its second edges lie 0.95 ps (``ckd``), 0.89 ps (``ckdb``),
0.95 ps (``cke``) and 0.88 ps (``ckeb``) late, so the model's fixed clock path carries about 1 ps. That
is not well under 1 ps. A run at 1e-18 would leave about 0.3 ps at 1.8 times the cost, and the deck
already costs 119 CPU seconds a run against 77 at 1e-16.

At 1e-16 the second to sixth edges after the gate opens wandered by up to 0.6 ps (656.20, 655.76,
655.55, 655.59 and 655.62 ps), while at 1e-17 the second, third and fourth agree within 0.1 ps, so the
wander was the solver's. The first edge lies up to 1.4 ps off the later ones at 1e-17, because the clock
receiver starts from its operating point with a shorter first period, so the deck takes the second.

A reference with ``reltol`` at 1e-4 stopped in its transient operating point with "timestep too small",
and KLU made the 1e-16 run slower (88 against 77 CPU seconds), so neither is used. The lane deck's own
converged reference was a run at 1e-16, so its clock edges may lie a few picoseconds late as well. We
have not rerun the lane deck to check.

Operating point at a moved supply
---------------------------------

In the first model bench run with the deck (``signoff sim signoff/ermin.toml model --corner tt``) the
runs with the supply moved to 0.665 V and the temperature moved to 55 °C stopped in their transient
operating point, every node NaN after gmin and source stepping failed, while the run at the corner
itself passed. With 1 GΩ from every node to ground (``rshunt``), as the line and deskew decks already
carry, the operating point converges, so the deck carries it too.

Moved supply and temperature without the path deck
--------------------------------------------------

The drift coefficients ``path_per_v`` and ``path_per_c`` first came from two more runs of the path deck,
one with the supply moved and one with the temperature moved. Those two runs took about two thirds of a
full characterisation (468 of 1,012 CPU seconds at tt in the clean-clone run of commit 8ba36ee), and a
full characterisation runs five times in the model bench and twice in the logic bench. The line deck at
code 0 and the deskew deck at mid range are run moved in any case for ``range_per_v`` and
``range_per_c``, and together they hold all of the path but the clock gate and the tap gate, about 17 ps
of 652 ps at tt. We now scale the nominal path by their relative change instead.

.. list-table:: Change of ``path_data_ps`` (ps) with the supply or the temperature moved, the path deck against the scaled path, from the model bench folders of the clean-clone run of commit 8ba36ee, schematic
   :header-rows: 1

   * - Corner
     - supply, path deck
     - supply, scaled
     - temperature, path deck
     - temperature, scaled
   * - tt
     - +40.20
     - +40.16
     - +14.44
     - +14.17
   * - ss_cold
     - −46.85
     - −46.42
     - +22.22
     - +22.04
   * - ss_hot
     - −45.35
     - −45.18
     - −14.43
     - −14.07
   * - ff_cold
     - +28.81
     - +28.68
     - +14.41
     - +14.26
   * - ff_hot
     - +28.94
     - +28.73
     - −11.03
     - −10.72

The scaled change lies within 0.43 ps of the deck's, at most 2.8% of it (ff_hot, temperature), and its
size comes out a little smaller at every corner. A 2.8% error in a coefficient moves the model's clock by 0.3 ps over the whole move, which is well
inside the model's clock error of about 1 ps.

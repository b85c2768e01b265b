Edge sweep with a data sample on a crossing
===========================================

The edge sweep finds E1 and E2 as the ends of the range of edge codes whose bits agree with the data
bits of the same clock pulses, with the data tap fixed at code 512. With timing jitter added to a
behavioural testbench, one lane's data sample sat on one of its own crossings. Its data bits were
then noisy, the agreement never became clean, and the lane reported E2 − E1 of a few codes where
the others had most of a UI. Its pair pulled the shared E1 and E2 away from the other lanes.

A lane whose E2 − E1 is under three quarters of the widest lane's is now taken to have sampled on a
crossing, and the sweep runs once more with the data tap moved by that widest span in half steps,
about half a UI. A first fix failed the lanes that were short in the second pass, and a lane that
had been clean in the first pass then failed, because the move put its own data sample near its
other crossing, or its E2 beyond code 511. The crossing codes do not depend on where the data tap
sits, so each lane now keeps the wider of its two results, and only a lane short in both passes
fails. To keep training within the 256-burst limit with the second pass, the coarse step is now
8 codes and the fine stage is a binary search of three bursts a window.

Every lane on a crossing
------------------------

The reviewer's cases ``single_lane_sweep`` (lane 0 alone) and ``matched_sweep`` (four lanes with
no skew between them) step the clock-to-data phase over one UI in 16 steps. Training failed lane 0
with "no transition pair" at 3 of 16 phases alone and at 2 of 16 matched. The burst trace of
``ermin_logic_bench --parameters build/dev/J/char_tt/model_parameters.txt --case single_lane_sweep
--verbose`` (tt parameters, model) at 23.4 ps shows why. With the data sample on a crossing the
edge bits disagreed with the data bits from the first code of the sweep, so the coarse sweep took
E2 at 256 and E1 at 248, and the fine stage left a span of a few codes. Every usable lane was that
short, so the widest span was short too, no lane counted as short against 3/4 of it, and the move of
the data tap by that span in half steps was a move by nothing. The second pass repeated the first.

The retry now moves the data tap by a fixed 180 half steps, ``UI_CODES_TYPICAL`` in
``rtl/ermin_pkg.sv``. That is half a UI at the tt line step of 0.696 ps a code (356.1 ps over 1,023
half steps in the parameters of ``benches/characterise.py --corner tt``, schematic decks), and the
same script gives 0.760 ps at ss_hot and 0.677 ps at ff_cold, so the move lies between 0.49 and
0.55 UI at those corners. The constant first stood at 142, from a line step of 0.883 ps that the
delay line had before its pull-ups were added, which moved the data tap by only 0.40 UI at tt. A
lane also counts as short when its span is under half of those 180 codes,
whatever the other lanes found, so a retry runs when every lane is short. The coarse sweep no longer
fails a lane that finds no pair in the first pass. It gives the lane an empty window, which is short,
and the lane fails only if the second pass leaves it short as well.

.. list-table:: Phases of 16 at which a lane failed training, model, tt parameters
   :header-rows: 1

   * - Case
     - RTL of commit e42deae
     - With the fixed retry
   * - ``single_lane_sweep``
     - 3 (23.4, 31.3 and 39.1 ps), ``ermin_logic_bench --parameters build/dev/J/char_tt/model_parameters.txt --case single_lane_sweep``
     - 0, ``python3 benches/logic/run.py --folder build/dev/J/logic_final2``
   * - ``matched_sweep``
     - 2, the full run of ``python3 benches/logic/run.py`` on the RTL of commit e42deae
     - 0, same run as above

In the first command's run on a build with the retry, the three phases that needed it trained
lane 0 in 102 to 104 bursts and the other phases in 93 to 98, so the second pass costs under ten
bursts.

With ``UI_CODES_TYPICAL`` at 180 both cases pass at every phase at three corners. Each run is
``ermin_logic_bench --package rtl/ermin_pkg.sv --parameters P --case single_lane_sweep --case
matched_sweep`` on the model, with P the parameter file of ``benches/characterise.py --corner C``
in ``build/dev/J/char_C``.

.. list-table:: Phases of 16 at which a lane failed training, model, ``UI_CODES_TYPICAL`` = 180
   :header-rows: 1

   * - Corner of the parameters
     - ``single_lane_sweep``
     - ``matched_sweep``
   * - tt
     - 0
     - 0
   * - ss_hot
     - 0
     - 0
   * - ff_cold
     - 0
     - 0

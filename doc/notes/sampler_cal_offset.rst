Sampler offset with cal high differs from its offset on data
=============================================================

The offset bench trims each mismatch seed of ``ermin_sampler`` with its inputs shorted by ``cal``
and then measures the offset left at the found code with ``cal`` low. With the first cell, at every corner at least
18 of the twenty seeds keep more than 10.5 mV, against the specification's 10 mV, and at tt three
seeds run the search to code +15 and saturate.

The cause is in the cell, not in the mismatch. The sampler without mismatch at tt decides 0 with
``cal`` high at every code up to +11 and 1 from +12 on, so its search ends at +12. With ``cal`` low
the same sampler at code +12 turns from 0 to 1 at a differential input of −42.9 mV. Shorted by
``cal``, the sampler thus behaves as if its input carried about −43 mV, and the search trims that
amount into the data path. At tt the twenty seeds keep −15 to −53 mV.

With ``cal`` high the ``inn`` pass device is off and the ``inn`` gate reaches ``inp`` only through
the one-fin ``Nshort``, while the ``inp`` gate has its own two-fin pass device to the 600 Ω
source. When the tail turns on, the input pair couples the same kickback into both gates, but
the ``inn`` gate sits behind the larger impedance and moves further before the pair has decided.
The two gates then differ during the few picoseconds that set the decision, although they are
equal in DC. The note "Sampler calibration switch too weak to short the CTLE" checked the DC
residual only.

.. list-table:: Input gates of the sampler without mismatch at tt, code −15, equal inputs
   :header-rows: 1

   * - ``cal``
     - ``gate_p`` less ``gate_n`` at the clock edge (mV)
     - largest difference within 30 ps after it (mV)
     - swing of ``gate_p`` and ``gate_n`` there (mV)
   * - high
     - −0.12
     - −44.3, 11 ps after the edge
     - 77 and 114
   * - low
     - +0.02
     - +4.7, 15 ps after the edge
     - 65 and 65

The gate figures come from the first 1.2 ns of the cal deck that the nominal run below writes,
run once with ``cal`` high and once with ``cal`` low, each with the two gates added to its saved
vectors. The clock edge is the sampler clock's rise through half the supply.

We gave each gate the same devices to each input in both modes. ``Nshort`` is gone. A 2-fin
``Ncal_n`` from ``inp`` to the ``inn`` gate, on with ``cal``, matches ``Npass_p``, and a 2-fin
``Ncal_p`` from ``inn`` to the ``inp`` gate, always off, matches the load that ``Ncal_n`` puts on
the other gate. With ``cal`` high both gates now hang on ``inp`` through equal devices, so the
kickback moves them alike. The sampler without mismatch at tt then decides 0 up to code 0 and 1
from code +1 on, and at its found code 0 it turns at −0.7 mV with ``cal`` low. Over the twenty
seeds the worst residual is 6.2 mV at tt (seed 15) and 5.7 mV at ss_cold (seed 1), and no seed
saturates. The datasheet, section "Sampler offset after trim", gives every corner with the new
cell. The sampler bench's time to resolve 30 mV at ss_hot is the same to 0.01 ps.

All figures are from the schematic. The nominal figures of the old cell come from
``python3 benches/offset.py --corner tt --seeds 0 --sigma-mv 0 --ramp-centre-mv -42.9 --ramp-mv 2 --ramp-edges 81``
on commit 5d09d19, and the twenty seeds' residuals from
``python3 benches/offset.py --corner tt --ramp-mv 64 --ramp-edges 65`` on commit d81033a, whose
decks are those of 5d09d19. The figures of the new cell come from
``python3 benches/offset.py --corner tt --seeds 0 --sigma-mv 0 --ramp-mv 16 --ramp-edges 65`` and
``python3 benches/offset.py --corner CORNER`` on the bench of 5d09d19 with the new cell.

Uneven sampler trim steps
=========================

The offset trim of ``ermin_sampler`` switches binary-weighted capacitors onto one integrating
node. Our first sizes (0.15 to 1.2 fF, the largest bit on a 2-fin switch and the others on 1 fin)
gave a step of 8 mV from code 7 to code 8, against an average step of 3 mV. With the switches
scaled to the capacitors (1 to 8 fins on 0.1 to 0.8 fF) that step was 6 mV, and the least
significant bit moved the offset by only 1 mV, a third of its share. Two effects
add up. A 1-fin switch has enough on-resistance to hide part of its capacitor during the 10 to
15 ps of integration. The 0.15 fF wire load on each capacitor plate also leaves the capacitor
partly connected when its switch is off, and that residue is a larger fraction of a small
capacitor than of a large one.

We scaled the switch fins with the capacitor (1, 2, 4 and 8 fins) and sized the capacitors so that
the change in effective capacitance doubles from bit to bit (0.21, 0.33, 0.55 and 1.1 fF). At tt
the steps average 3.3 mV, and the step across the carry into the largest bit is 3 mV for trim4
low and 4 mV for trim4 high. We kept the steps a little above 3 mV so that the range still
reaches 45 mV either side of the untrimmed offset at ff_hot, where the trim is weakest. Since the residue
scales with ``wire_scale``, the steps change when the wire loads are doubled.

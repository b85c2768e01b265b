Weak tune-line drivers cost the delay line its monotonic carries
================================================================

The first delay line drove every tune line with the same two-fin inverter. The top bit's line
carries 32 varactors of 64 fins, the lowest bit's only eight fins, so the channel charge that the
clock pushes into a line during each edge moved the top lines most. A bit then lost delay in
proportion to the varactors on its line. At tt the top bit was worth 2.6% less per code than the
lower bits, and the carry from 255 to 256 stepped back by 5.1 ps. At ss_hot with every bit set
the ripple was large enough that the line swallowed clock pulses.

We now size each tune-line driver at one eighth of the varactor fins on its line, so every line
ripples by the same fraction and each bit keeps its binary weight. The line passes every pulse at
ss_hot with all bits set, and every carry steps forward at tt (``benches/blocks/delayline.sp``).

No operating point at the cold corners
======================================

With its byte register built from rvt devices, ``ermin_deser`` had no DC operating point at
ff_cold. Every node went to NaN, and gmin stepping, source stepping and the transient start all
failed, while the other corners converged. The failure needed all eight byte flops, since four of
them converged, and it went away when the byte register used lvt devices. The sampler later showed
the same failure at ss_cold and ff_cold for some trim codes, with every latch type that we tried.

We did not find a single device or node behind it. Both blocks converge at every corner and trim
code once ngspice adds a 10 GΩ shunt to every node (``.options rshunt=1e10``), and a tighter
``gmin`` or a looser ``abstol`` each fixes only one of the two cold corners. The sampler bench
carries the option, and any deck that solves an operating point with the sampler in it needs it
too. The shunts add at most 70 pA a node, a few nanowatts for a block, which matters when
leakage in STOP is read from a deck that carries the option.

No operating point for the DESER deck at ss, 0.735 V and -20 °C
================================================================

The DESER block deck (``benches/blocks/deser.sp``) stopped before its transient at the crossed
corner with slow transistors, the high supply of 0.735 V, -20 °C and slow passives. ngspice
printed "Transient solution failed" and left NaN on the clock and data drivers' nodes (``ck_a``,
``ck_b``, ``de``, ``do``) and -3.0 V on the divider's clock. Every later measurement then failed,
and the deck's own figures read 0 (eight byte errors and a setup margin of 0 ps). The same deck
reaches its operating point at the locked ss_cold corner, at 0.665 V, and at the other five
crossings.

This is the cold operating-point failure that ``doc/notes/cold_operating_point.rst`` records
for the byte register and the sampler. The deck does not carry the 10 GΩ node shunts
(``.options rshunt=1e10``) that cure it in the sampler deck. The DESER cell itself is not at
fault, since the failure lies in the solver's start and not in the circuit's behaviour.

We added the shunts to the DESER deck itself, as the sampler deck has them. With them the deck
solves at ss, 0.735 V and -20 °C and delivers every byte right, with the same setup margin as at
ss_cold (80 to 100 ps), from ``python3 benches/crossed_corners.py --workers 1 --only
ss_cold_high_supply ss_cold --blocks deser`` on commit 75763c9 (schematic), whose script added the
shunts to its copy of the deck. At ss_cold the shunts moved no figure but the DESER power, by
0.01 µW. The failed run was part of ``make crossed-corners`` on the working tree over commit
b163fe6.

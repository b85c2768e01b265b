Lane deck with no supply after the port list grew
=================================================

When the lane top gained the tap enables and the sixteen per-phase trim bits, its instance in the
lane decks grew from 85 to 107 nodes. The timing run then gave no clock edge at ckd, and the CTLE
outputs sat at ground. ngspice printed no warning. Its expanded netlist (``listing e``) showed every
device of the lane tied to ``{vdd}`` in place of the node ``vdd``, and ``i(vip)`` was exactly zero,
so the lane ran with a floating supply.

A deck of one resistor in a subcircuit shows the cause. ngspice 45 replaces an instance node that
has the name of a parameter (here ``.param vdd`` from the corner header) by that parameter, once the
instance has more than 100 nodes. With 100 nodes or fewer the node keeps its name.

The lane decks now call the supply net ``supply``, which no parameter shares. Block decks whose
instances have fewer than 100 nodes keep ``vdd``.

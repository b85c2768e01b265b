Deserialiser and divider on our own flip-flops
==============================================

Kit flip-flops would be the obvious choice for ``ermin_deser`` and ``ermin_div``. A kit cell
arrives in a deck as the kit's netlist with its parasitics, and it simulates about ten times
slower than a flop of plain transistors. The lane deck carries two deserialisers and the divider,
42 flops in all, so kit cells alone would stretch it to about an hour. We therefore draw our own
master-slave flops from transistors inside the two block files. The deserialiser has 238 devices
and the divider 38.

Every latch that holds its state while the clock rests low is static, with a clocked inverter as
keeper, because the gated clocks rest low in STOP for as long as the link is idle. A floating node
there would drift to mid-rail and draw current through the next gate. The shift flops are dynamic
and get a single clear device instead, which pulls the stopped hold node to ground whenever the
latched enable is low. The master latch of the byte register holds only while ``bclk`` is high,
500 ps at a time, so it stays dynamic. It relies on ``rstb`` being low in STOP, which holds
``bclk`` low there.

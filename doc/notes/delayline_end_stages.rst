Delay line slots must see the same neighbours on both sides of a carry
======================================================================

A varactor slot adds delay twice, once in its own stage and once in the next stage, which sees a
slower input edge, and the second part grows when the neighbouring stages are loaded too. The
first line was driven straight from the clock gate and drove an unloaded output buffer, and it
split the top bit into half slots at both ends. At the carry from 255 to 256 the lower bits then
had one more pair of loaded neighbours than the top bit, and the step was +0.8 ps at tt but
-0.46 ps at ss_hot.

We now alternate a top bit slot and a lower slot along the whole line, ending with the fine slot,
and put one stage loaded by an idle varactor in front of the chain and one behind it. Either side
of the top carry then has eight loaded slot pairs and one loaded stage next to an idle end. The
deskew cell is built the same way.

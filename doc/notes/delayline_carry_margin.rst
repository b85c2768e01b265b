Delay line carries need more than one margin fin a slot stage
==============================================================

The first line gave every slot stage 65 fins, one more than its 32 codes need, so that a slot is
worth 32.5 codes and every carry into a slot adds half a code. At ff_hot the edge tap's carry from
127 to 128 stepped back by 0.18 ps (538.154 to 537.978 ps). The data tap was worse. Its half step
is among the bits that every carry into a slot clears, which uses up the half code of margin, and
its carry from 255 to 256 stepped back by 0.61 ps. Both figures are schematic, from
``benches/blocks/delayline.sp`` and an earlier version of the carry bench below.

The review took the cause for small varactors giving 4 to 5% more capacitance a fin. We measured
the charge of one ``nmos_slvt`` varactor over a 0 to vdd gate ramp for 1 to 65 fins, on and off,
at tt, ss_hot and ff_hot, and it is the same a fin to within 0.01%. The fine bits are not heavy.
The slots are unequal instead. At ff_hot a slot of bit 5 adds 28.13 ps, a slot of bit 6 27.96 ps,
of bit 7 27.70 ps and of bit 8 27.87 ps, against 28.23 ps for 32.5 fine codes. The carry from 127
to 128 trades four bit-7 slots for two bit-6 slots, one bit-5 slot and the fine bits, and loses
0.7 of a code to that spread.

We gave every slot stage and both idle end cells 67 fins, three more than the codes need, so a
slot is worth 33.5 codes, and sized the tune-line drivers again at an eighth of their fins. A carry
into a slot then has 1.5 codes of margin on the edge tap and one code on the data tap. Each added
fin a stage moves every such carry by about 0.46 ps at ff_hot, so 66 fins would still have left
the data tap's 255 to 256 carry at −0.15 ps. No device was added. With the carry bench below, the
smallest carry at ff_hot is now +0.34 ps and every carry steps forward there.

The margin does not cure ss_hot. There, with the two top bits set, the carry into bit 6 steps back
by 2.5 ps on the edge tap (447 to 448) and 3.0 ps on the data tap (895 to 896), the same on the ck
and ckb chains. That carry moves the only unloaded slots of the line from the middle (stages 11, 12,
19 and 20) to its end (stages 27, 28, 31 and 32), leaving 26 loaded stages in a row. Our reading,
not yet isolated, is that such a run at ss_hot does not settle within the half period and so delays
less than the sum of its stages, as in ``delayline_stage_collapse.rst``. At about 0.46 ps a fin,
margin fins alone would need some six more a stage. Ordering the slots so that unloaded ones stay
spread at every code, or lighter slot stages on more stages, are the cures to try, and the row stays
open at ss_hot.

The carry bench, ``benches/blocks/delayline_carries.py``, steps the codes through one transient,
and three versions of it were wrong. With the clock running through each code change, the first
edges after the change ran close behind edges that had crossed it and came out up to 1.4 ps off,
and a change across most of the range squeezed a pulse in flight until it was lost at ss_hot, which
shifted every later delay by a period. Loading each code while the line is empty, as the lane does
in STOP, and measuring the third edge of a short burst then left heavy codes at ss_hot up to 2 ps
off, because the delay settles only once the line is full of edges (14 ps off on the first edge,
1.1 to 2.0 ps on the third at codes 447 and 448). Each burst now lasts the line's delay and two
periods more, and the bench fails on a lost, added or runt pulse in any burst.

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

The margin does not cure ss_hot. There, with the two top bits set, the carry into bit 6 stepped back
by 2.5 ps on the edge tap (447 to 448) and 3.0 ps on the data tap (895 to 896), the same on the ck
and ckb chains. That carry moves the only unloaded slots of the line from the middle (stages 11, 12,
19 and 20) to its end (stages 27, 28, 31 and 32), leaving 26 loaded stages in a row.

We ran the carry bench's own deck for just these codes at ss_hot and recorded every rising edge of
each burst and the mid-swing crossing of every stage of the edge tap's ck chain. The development
deck is ``build/dev/B2/short.py ss_hot --settle 2``, which builds the segments with the bench's
functions and saves the chain's nodes, and ``--settle 12`` gives bursts of 19 edges. It reproduces
the steps of the full bench to within 0.01 ps. The line had filled when the bench measured, so the
bench was not the cause. Inside a burst the delay settles
after six edges, and in the middle of a burst of 19 edges the carry steps back further, by 3.45 ps
(1123.92 to 1120.47 ps). The first edge of each burst, which starts from settled nodes, steps
forward by 1.98 ps (1136.12 to 1138.10 ps).

The stage delays show why. A two-fin pull-up did not bring a fully loaded slot stage to the rail
within a half period. The nmos varactor is at its largest near vdd, and its node peaked at 648 to
657 mV against 665 mV, so each falling output started lower and came about 1.1 ps early. How much
lower depends on how long the node had been high, and along a run of loaded stages the duty cycle
drifted. At code 448 the high phase before each measured fall shrank from 126.9 ps at stage 2 to
121.1 ps at stage 26, and the falls from stage 14 to stage 30 each came 0.3 to 0.6 ps earlier than
at code 447, where the unloaded slots in the middle reversed the drift. The slots that the carry
moves added 1.5 ps between them, as designed, and the drift took away about 5 ps.

The cure is at the pull-up, not at the slot order. Any order leaves some carry that joins loaded
runs, and lighter slot stages would need more of them. We gave the pull-up of every delay stage
more fins and ran the short deck at ss_hot and the range at ff_cold (codes 0 and full) for each.

.. list-table:: Pull-up fins of the delay stages, short deck, schematic
   :header-rows: 1

   * - Pull-up fins
     - Step 447 to 448 at ss_hot, running clock (ps)
     - First edge less running clock at 448, ss_hot (ps)
     - Range at ff_cold, edge tap, running clock (ps)
   * - 2
     - −3.45
     - 17.6
     - 435 (full bench)
   * - 3
     - +3.41
     - 2.1
     - 377.6
   * - 4
     - +1.46
     - 0.35
     - 345.8

Three fins overshot the other way, so the drift still ruled the step. With four the nodes reach
667 to 670 mV, a burst's first edge comes within 0.35 ps of the running clock's, and the carry steps
forward by about the 1.5 codes of margin. We took four fins. The line keeps its 502 devices, and the
range at ff_cold keeps 45 ps over the plan's 300 ps.

With the carry bench below, ``python3 benches/blocks/delayline_carries.py CORNER`` on the schematic,
the four-fin line steps forward at every carry at tt, ss_hot and ff_hot. The smallest carry is
0.31 ps at tt, 0.35 ps at ss_hot and 0.05 ps at ff_hot, the largest step 1.55 ps, and the data tap ranges
356, 389 and 364 ps. At ff_cold the smallest carry is 0.22 ps and the range 346 ps. The carry at
447 to 448 now adds 1.44 to 1.46 ps at ss_hot. The ff_hot margin
is thin, on the data tap's 511 to 512 carry, and more margin fins are the next thing to try there.

The carry bench, ``benches/blocks/delayline_carries.py``, steps the codes through one transient,
and three versions of it were wrong. With the clock running through each code change, the first
edges after the change ran close behind edges that had crossed it and came out up to 1.4 ps off,
and a change across most of the range squeezed a pulse in flight until it was lost at ss_hot, which
shifted every later delay by a period. Loading each code while the line is empty, as the lane does
in STOP, and measuring the third edge of a short burst then left heavy codes at ss_hot up to 2 ps
off, because the delay settles only once the line is full of edges (14 ps off on the first edge,
1.1 to 2.0 ps on the third at codes 447 and 448). Each burst now lasts the line's delay and two
periods more, and the bench fails on a lost, added or runt pulse in any burst.

The last edges of a burst were also off the running clock's delay, by up to 0.67 ps at ss_hot with
the four-fin pull-up, because they have no edges behind them. That is more than the smallest ff_hot carry.
The bench now runs each burst three periods past the measured edge, which came within 0.01 ps of
the running clock's delay in the two-fin short deck with bursts of 19 edges.

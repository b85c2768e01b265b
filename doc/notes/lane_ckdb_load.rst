Uneven load on the data clock phases
====================================

In the lane top, ckd drove the divider's input inverter besides its sampler and DESER, while
ckdb drove only its sampler and the DESER's dummy input. With a copy of the divider's input on
ckd, the clock-path bench measured -0.82 ps of ckd to ckdb spacing error at tt, against -0.09 ps
on the edge pair, which is more than half of the 1.5 ps even and odd budget.

The lane top now hangs an inverter of the same size on ckdb, so both phases carry the same load.

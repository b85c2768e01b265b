Ladder inductance fitted to zero
================================

With only 30 ps of delay left in the ladder, a free fit put all the series reactance into the
skin branches and set the plain inductor to zero. The coupling coefficient between the two lines
is then undefined and the netlist got a ``K`` element of NaN. We now fix each mode's inductance at
its characteristic impedance times the ladder delay and let the skin branches fit only the excess.
The coupling comes out at k = 0.089, from the 50 Ω and 60 Ω mode impedances.

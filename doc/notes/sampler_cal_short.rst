Sampler calibration switch too weak to short the CTLE
=====================================================

The first ``ermin_sampler`` put one 3-fin NMOS across ``inp`` and ``inn`` for ``cal``. At an input
common mode of 0.25 V its gate overdrive is small, and we measured about 2.7 kΩ per switch. The
CTLE's output is 1.2 kΩ differential, so even with the four samplers' switches in parallel about
a third of the data signal remained across the inputs. With PRBS data on the lane, every trim code
inside that residual eye gives equal ones and zeros, so a trim search could stop anywhere in it.

We now pass each input through a 2-fin slvt NMOS to the gate of its input device. With ``cal``
high the ``inn`` pass device opens and a third device ties the ``inn`` gate to the ``inp`` gate.
Both gates then carry exactly the same voltage, and the residual across them is below a
microvolt at tt. The pass devices add about 3.6 kΩ in series with a gate of well under 1 fF,
a few picoseconds of delay that every sampler shares.

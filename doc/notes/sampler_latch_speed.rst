Slow rising output of the sampler's NOR latch
=============================================

The first ``ermin_sampler`` held its decision in a NOR SR latch. A rising ``q`` had to wait for
``qb`` to fall first and then climb through a two-high PMOS stack, so the rising output came
6 to 10 ps after the falling one. At ss_hot with the wire loads doubled the sampler took 57 ps to
resolve 30 mV, close to the 60 ps of the specification.

We replaced the NOR latch with one whose outputs are pulled up and down directly by the StrongARM
outputs, through an inverter for each pull-up, and held by a pair of minimum inverters. Both edges
of ``q`` now take the same path length. The same case resolves in 51 ps, and the rising and falling
outputs are within 2 ps of each other at tt.

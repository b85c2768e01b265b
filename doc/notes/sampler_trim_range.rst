Sampler trim range short at the fast corners
============================================

With the calibration short mended, the offset bench trimmed all twenty seeds within 8.7 mV at
tt, ss_cold, ss_hot, ff_cold and ff_hot, but seed 14 needed more than code −15 at both fast corners.
Its decisions turned at code −14 as the codes rose and at −15 as they fell, so at −15 the search
saw a 1 after a 1, asked for a lower code and reported the trim saturated. The logic marks a lane
failed when a trim saturates. The trim range at ff_cold was ±39 mV, short of the ±45 mV that the
plan gives the sampler, because at ff the integrating nodes discharge fastest and a trim
capacitor moves the threshold least.

We made every trim capacitor a fifth larger (0.25, 0.40, 0.66 and 1.32 fF) and kept the switches.
Seed 14 then trims at code −12 at both fast corners, the twenty seeds need −12 to +11 there and
−9 to +8 at tt, and no search saturates. The step grows to about 4 mV at tt, and the worst
residual over the seeds went from 6.2 to 9.2 mV at tt (seed 15) and from 8.7 to 7.3 mV at ss_hot,
within the specification's 10 mV. The sampler bench's time to resolve 30 mV at ss_hot moved from
41.04 to 41.27 ps.

The figures are from ``python3 benches/offset.py --corner CORNER`` on the bench of commit 5d09d19
with the cells before and after the change (schematic).

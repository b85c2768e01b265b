Characterisation path window at 10 Gb/s
=======================================

``signoff sim signoff/ermin.toml lane --corner ss_hot --at rterm=120 --at rscale=0.85 --at
cscale=0.90`` on commit ebbf6d0 also ran the 10 Gb/s stretch case at that crossing. Its
characterisation stopped with "path: path_data_ps = 840.65 ps lies outside 0 to 800 ps".

Cause
-----

``path_delays`` in ``benches/characterise.py`` accepts a path from a clock edge to a sampling clock
only within four clock periods, so that a rise paired with the wrong cycle cannot pass for a delay.
At 8 Gb/s four periods are 1,000 ps. At 10 Gb/s they are 800 ps, and the clock path at ss, 85 °C
takes about 840 ps (``clock_data_ps`` is 855.9 ps at ss_hot in the model bench's parameters of
commit 8e36c8c), so the window, not the lane, ends the run. The failure does not depend on the fast
passives.

Fix
---

None yet. A window set from the corner's expected path rather than from the clock period would
serve every rate, but the path deck must then also run long enough to pair the later rise, and we
have not checked that. The specification binds 10 Gb/s at tt only, where the path is shorter and
the stretch run passes in sign-off.

Planted circuit faults that the design followed
===============================================

Two planted circuit faults stand in ``signoff/ermin.toml``. ``delayline_edge_varactor_flavour`` must
move a row of the model, and ``ctle_reference_flavour_slip`` is aimed at the short ctle bench. Each is a
slip that we first had to find, since the tracking loops and the characterisation absorb most slips.
The candidates below were set aside, each with its cause.

The fault that moves the model
------------------------------

The model bench characterises every block again from the faulted copy, so a slip that only shifts a
characterised delay is trained out. We first edited the supply sensitivity of the clock path,
``path_per_v``, in the clean parameter files of the clean-clone CI run of commit 45c95aa and ran the
drift on the model (``ermin_logic_bench --drift --duration-ms 10`` with the model bench's start
conditions).

.. list-table:: Clock path more sensitive to supply, model
   :header-rows: 1

   * - Corner
     - ``path_per_v`` against clean
     - Worst sampling error (UI)
   * - tt
     - 2.5, 3.0, 4.0 and 5.0 times
     - 0.0703, 0.0791, 0.0929, 0.1429
   * - ss_cold
     - 3.0 and 4.0 times
     - 0.1030, 0.1331
   * - ff_hot
     - 3.0 and 4.5 times
     - 0.0786, 0.0955

The loop keeps the sampling error within the limit at tt up to 4 times the clean sensitivity and at
ff_hot up to 4.5 times, while ss_cold fails from 3 times, so a slip would have to make the path about
five times as sensitive to fail every corner. The line's stage devices on the sram flavour made the
line 1.6 times slower at ff_hot, but they slowed the codes as much as the path, so the drift in codes
a burst barely changed (``model_line.sp`` through ``benches/characterise.py`` on a patched copy of
commit 45c95aa, schematic).

Scaling both tap tables of the same parameter files by 0.5 lost one or two lanes in training at tt,
ss_cold and ff_hot, and at 0.7 the ff_hot run failed at 0.1730 UI through the end guard's wraps rather than the drift (model). Scaling
either table by 0.74, or the data table by 1.25, failed all four lanes in training and printed no
sampling error, which is no catch.

The same varactor slip on the data tap trains every lane but gave 0.1945 UI at ss_cold and only
0.1106 UI at ff_hot (``benches/characterise.py --corner C`` on a patched copy of commit 45c95aa, then the
drift on the model). We chose the edge tap, which gave 0.1293 UI at ff_hot. Its thinnest margin is at ss_hot, where
one lane trains and its 0.1091 UI lies 0.009 UI over the limit.

The fault on the ctle bench
---------------------------

The first candidate gave the common-mode mirror's output device ``Nmirror_o`` 3 fins for 32, a
dropped digit. It raised the output common mode to 0.3297 V at tt, 0.3048 V at ss_cold, 0.3332 V at
ss_hot, 0.3305 V at ff_cold and 0.3600 V at ff_hot (``signoff sim signoff/ermin.toml ctle --corner
C`` on a patched copy of commit 45c95aa, schematic). The shift follows the mirror ratio in weak
inversion and shrinks in the cold, so ss_cold missed by only 4.8 mV, and we set it aside. A slip that
closes the eye would more likely void the run, since the bench prints no eye when no phase is open
by 20 mV either side.

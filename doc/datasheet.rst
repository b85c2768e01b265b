ERMIN receive lane datasheet
============================

ERMIN receives one data lane and the forwarded clock lane of a source-synchronous, D-PHY-style link at 8 Gb/s. The clock arrives at 4 GHz, both of its edges sample data, and the byte clock is 1 GHz. Every block is a hand-written SPICE subcircuit on ASAP7 at 0.7 V ±5% from -20 to 85 °C, simulated pre-layout with an estimated 0.15 fF wire load on every local net. All figures here come from schematic simulations in ngspice. Nothing has been extracted, because nothing analog is drawn on ASAP7.

Lane
----
.. list-table:: Lane bench on the logic's trained codes, schematic, accurate decks, from the clean-clone run of commit ebbf6d0
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Specification
   * - PRBS7 errors / bits compared after sync
     - 0 / 144
     - 0 / 144
     - 0 / 144
     - 0 / 144
     - 0 / 144
     - at most 0, at least 127 bits
   * - eye height, least opening over the central 0.40 UI (mV)
     - 232.0
     - 202.6
     - 151.6
     - 297.0
     - 223.3
     - at least 40 at ss
   * - eye width at ±20 mV (UI)
     - 0.781
     - 0.719
     - 0.719
     - 0.828
     - 0.812
     - at least 0.40 at ss
   * - best eye height at one phase (mV)
     - 307.6
     - 284.8
     - 221.8
     - 369.9
     - 295.8
     - 
   * - energy per bit, data state with the edge samplers on (pJ/bit)
     - 0.527
     - 0.382
     - 0.434
     - 0.667
     - 0.746
     - at most 1.7 at tt
   * - lane power, data state (mW)
     - 4.21
     - 3.06
     - 3.47
     - 5.34
     - 5.97
     - 
   * - LP power before / after the burst (% of data state)
     - 0.047 / 0.026
     - 0.081 / 0.039
     - 0.175 / 0.158
     - 0.014 / 0.006
     - 0.136 / 0.130
     - at most 5, the worse of the two
   * - model eye over transistor eye
     - 1.110
     - 1.023
     - 0.988
     - 1.117
     - 1.088
     - 0.8 to 1.2
   * - sampling point of the trained codes from the eye centre, even / odd (UI)
     - −0.028 / −0.004
     - −0.070 / −0.019
     - +0.008 / +0.010
     - −0.031 / −0.031
     - −0.043 / −0.042
     - within ±0.1
   * - trained codes coded, codee, data deskew
     - 579, 382, 28
     - 543, 361, 27
     - 672, 417, 29
     - 648, 421, 25
     - 497, 337, 25
     - 
   * - narrowest pulse on gck, gckb, ckd, ckdb, cke, ckeb (ps)
     - 117.7
     - 116.4
     - 119.5
     - 115.2
     - 115.8
     - 
   * - ckd edges before the first bclk rise
     - 2
     - 2
     - 2
     - 2
     - 2
     - 
   * - byte phase spread of DIV and both DESERs (ps)
     - 7.4
     - 11.2
     - 9.3
     - 8.6
     - 10.0
     - 
   * - narrowest byte-clock high / low pulse (ps)
     - 499.8 / 499.4
     - 499.6 / 499.5
     - 498.6 / 499.7
     - 500.0 / 499.3
     - 499.8 / 499.4
     - 
   * - early / late votes in the sync window
     - 2 / 1
     - 1 / 2
     - 2 / 1
     - 2 / 1
     - 2 / 1
     - 
   * - Newton iterations / time points in 75.6 ns
     - 123,755 / 32,099
     - 113,790 / 29,884
     - 95,565 / 24,790
     - 161,030 / 41,999
     - 133,194 / 34,587
     - at most twice the 5 ps deck's
   * - CPU minutes of the lane bench under CI's load, characterisation and training included
     - 38.0
     - 34.5
     - 29.8
     - 46.0
     - 39.4
     - 

The eye height is the least opening over the central 0.40 UI and the width the longest run of phases with ones above +20 mV and zeros below −20 mV, so a 40 mV by 0.40 UI window must fit. The model eye is the C++ model's eye at the sampler input for the same bits, from parameters that the same run characterised at the corner. The sampling point is the circular mean over the payload of each data sampler's clock edge plus its characterised aperture, against the middle of the eye's open width. In these runs the edge samplers and the edge DESER voted through the whole 144-bit payload, so the energy includes them. A 4 kB burst runs them for 16 of its 2,048 words. Every deck loads the kit's BSIM-CMG built with Newton limiting. The lane decks run on the trapezoidal rule at a charge tolerance of 3e-17 C with a 10 ps maximum step, which kept every clock edge of the timing figures within 1.5 ps of a run at 1e-17 C at tt and within 1.94 ps at ss_hot on the lane of commit 8ba36ee (``doc/notes/lane_time_step.rst``). We have not repeated that comparison on the present CTLE. The ff_cold deck's 161,030 Newton iterations are past its budget of 135,272, twice the 67,636 of the 5 ps deck in the run of commit 7d41c35 (``lane-budget-ff-cold`` in ``signoff/pending``).

.. list-table:: Stretch runs of the clean-clone sign-off run of commit ebbf6d0, 5 ps step, schematic
   :header-rows: 1

   * - Run
     - Errors in 144 bits
     - Eye height (mV)
     - Eye width (UI)
     - Model over transistor eye
     - CPU minutes
   * - tt at 10 Gb/s
     - 0
     - 176.3
     - 0.688
     - 1.048
     - 21.1
   * - ss_cold, wire loads doubled
     - 0
     - 195.2
     - 0.719
     - 1.123
     - 19.8
   * - ss_hot, wire loads doubled
     - 0
     - 151.1
     - 0.719
     - 0.987
     - 19.5

Against the clean-clone run of commit 024988e, before the CTLE gained its common-mode feedback and 96-fin input pairs, the eye heights rose from 137.6, 116.5, 89.0, 180.0 and 104.4 mV and the widths from 0.750, 0.688, 0.672, 0.797 and 0.719 UI at tt, ss_cold, ss_hot, ff_cold and ff_hot. The energy per bit at tt rose from 0.495 to 0.527 pJ/bit, and the CTLE's block deck draws 1,759 µA at tt where the first cell drew 1,566 (section Blocks). The model eye over the transistor eye was 1.003, 1.009, 0.963, 1.072 and 1.050 then. The ratio rose by 0.107 at tt and by 0.014 to 0.045 at the other corners, and it stays inside 0.8 to 1.2 with 0.083 to spare at ff_cold. We have not traced the rise at tt.

An earlier single-corner run at ss_hot and 10 Gb/s, which the specification does not bind, stopped in training because the model's pulse response at that rate filled the transform window of ``ermin_eye``. The transform now takes twice the points (``doc/notes/model_transform_window.rst``). A later run at ss_hot with fast passives and 10 Gb/s stopped earlier, in the characterisation's path deck (section Crossed corners, note "Characterisation path window at 10 Gb/s"). We have not run ss_hot at 10 Gb/s with the locked passives since.

Margin scan at tt
~~~~~~~~~~~~~~~~~

The lane rows place the sampling instant at each clock edge plus the characterised sampler aperture, the figure the model also trains with, so an error in that aperture would move training and measurement together. The margin scan needs no aperture. It runs the accurate tt lane deck with the data tap stepped away from the trained code (580) in eighths of a UI on each side until the lane fails, and then bisects each edge of the error-free range down to 1/32 UI. A run fails when it shows bit errors or when the lane finds no sync byte at all. The eye opening in the table is the least one minus the greatest zero at the phase where each data sampler takes its input, and the sampling point is the lane bench's own figure against the eye centre.

.. list-table:: ``make margin-scan`` at tt, first invocation on commit 66afa33 and second on commit ed122d7, schematic, accurate decks, 144 payload bits a run
   :header-rows: 1

   * - Data code offset (UI)
     - Data code
     - Errors
     - Eye opening at the sampling phase, even / odd (mV)
     - Sampling point from the eye centre, even / odd (UI)
     - Newton iterations
   * - −16/32
     - 400
     - no sync byte found
     - not measured
     - not measured
     - 116,874
   * - −14/32
     - 423
     - no sync byte found
     - not measured
     - not measured
     - 120,970
   * - −13/32
     - 434
     - no sync byte found
     - not measured
     - not measured
     - 120,901
   * - −12/32
     - 445
     - 0 in 144
     - 28.3 / 28.6
     - −0.401 / −0.401
     - 122,107
   * - −8/32
     - 491
     - 0 in 144
     - 100.6 / 101.0
     - −0.276 / −0.276
     - 125,496
   * - −4/32
     - 535
     - 0 in 144
     - 149.6 / 149.8
     - −0.156 / −0.155
     - 126,624
   * - 0
     - 580
     - 0 in 144
     - 183.3 / 183.3
     - −0.022 / −0.021
     - 121,765
   * - +4/32
     - 625
     - 0 in 144
     - 173.9 / 173.5
     - +0.093 / +0.094
     - 125,620
   * - +8/32
     - 669
     - 0 in 144
     - 130.6 / 130.1
     - +0.228 / +0.229
     - 123,194
   * - +12/32
     - 714
     - 0 in 144
     - 59.0 / 58.8
     - +0.357 / +0.357
     - 121,286
   * - +14/32
     - 736
     - 0 in 144
     - 19.8 / 19.1
     - +0.419 / +0.420
     - 120,993
   * - +15/32
     - 747
     - no sync byte found
     - not measured
     - not measured
     - 119,646
   * - +16/32
     - 758
     - no sync byte found
     - not measured
     - not measured
     - 118,131

The error-free range runs from −12/32 to +14/32 UI, 0.81 UI wide, and its middle lies +0.031 UI (+1/32) from the trained code, within the 0.1 UI the scan allows. The trained code thus samples about 4 ps early of the middle of the range, in the same direction as the lane bench's own figure of −0.022 / −0.021 UI from the eye centre. Each edge is known to 1/32 UI, so the middle is known to about ±1/64 UI, and the decks place the clock edges within 1.48 ps of a converged run (``doc/notes/lane_time_step.rst``). The last runs inside the range kept 28.3 mV (early side) and 19.1 mV (late side) of opening at the sampling phase, and one step further out the lane found no sync byte at all. The scan ran 13 lane decks. The first invocation stopped at −14/32 UI, where the lane found no sync byte and the scan then took that for a fault of its own. It now counts such a run as failing, and a second invocation with ``MARGIN_OPTIONS=--resume`` measured again the eleven decks that had run to their end, after checking that each deck's text was the one it would write, and ran the two decks of the second round. The plot is ``doc/plots/margin_tt.png``.

Lane cost
~~~~~~~~~

The lane decks now drive the channel from B sources, which set no breakpoints, and the training holds the corner's supply and temperature, so the characterisation leaves out its moved decks. Both change the cost and not the circuit. The deck also saves only the vectors it writes.

.. list-table:: Cost of the lane bench at tt, schematic
   :header-rows: 1

   * - Run
     - Newton iterations / time points
     - Characterisation CPU seconds
     - CPU minutes, all in
   * - sign-off run of commit 77138f2
     - 76,169 / 19,245
     - 194
     - 22.5
   * - sign-off run of commit cda9aef
     - 65,908 / 15,229
     - 132
     - 17.1
   * - ``signoff sim signoff/ermin.toml lane --corner tt`` on the work tree before the fixes of review W
     - 65,908 / 15,229
     - 112
     - 14.7

The B sources take 13% off the Newton iterations and the held characterisation 81 of its 194 CPU seconds at tt. In the sign-off run of commit cda9aef the eight lane runs took 15.4 to 17.9 CPU minutes, 134.8 in all, against the budget's 20 at tt, 40 at the slowest run and 220 summed. An earlier ``signoff sim`` run at tt, before the deck saved only the vectors it writes, took 18.1 CPU minutes for the same counts. The CPU time of one deck has varied by up to 20% between runs on this machine, so the counts are the figures to compare. The model's larger transform moved the tt codes by three data-tap codes (``doc/notes/model_transform_window.rst``).

Ports of the lane top
---------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``dp dn``
     - in
     - data lane pads
   * - ``cp cn``
     - in
     - clock lane pads
   * - ``bias_en clkctle_en clkrx_en``
     - in
     - REQUEST enables of BIAS, the clock CTLE and CLKRX, which turn off one word after the gate closes
   * - ``ctle_en``
     - in
     - REQUEST enable of the data CTLE
   * - ``clkterm_en term_en``
     - in
     - clock-lane termination (REQUEST) and data-lane termination (ENTRY)
   * - ``gate_en``
     - in
     - clock gate, opened six word clocks (12 ns) after REQUEST
   * - ``dtap_en etap_en``
     - in
     - tap gates after the delay line, closed in TRAIL and DATA and reopened in STOP behind the closed gate
   * - ``ddes_en edes_en``
     - in
     - capture enables of the data and edge DESERs
   * - ``div_rstb``
     - in
     - common reset of DIV and both DESER dividers, changed only while the clock gate is closed
   * - ``cal``
     - in
     - shorts every sampler's inputs for offset trim
   * - ``coded9..coded0``
     - in
     - data tap code, coded0 is a half step
   * - ``codee8..codee0``
     - in
     - edge tap code
   * - ``dskd5..dskd0 dske5..dske0``
     - in
     - data and edge deskew codes
   * - ``trde4..0 trdo4..0 tree4..0 treo4..0``
     - in
     - trims of the data even, data odd, edge even and edge odd samplers (bit 4 is the sign)
   * - ``ptde4..0 ptdo4..0 ptee4..0 pteo4..0``
     - in
     - per-phase trims of the data even, data odd, edge even and edge odd clocks, 16 nominal
   * - ``d7..d0 e7..e0``
     - out
     - data and edge bytes, d0 the oldest bit
   * - ``bclk bclke``
     - out
     - byte clock of the data DESER (from DIV) and of the edge DESER

Blocks
------

Each figure below comes from the block's own deck in ``benches/blocks/``, run with ``python3 benches/spice.py CORNER DECK CELLS`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Deck
   * - BIAS
     - output current (µA)
     - 51.8
     - 34.9
     - 50.9
     - 57.0
     - 81.2
     - bias.sp
   * - BIAS
     - settling to 2% (ns)
     - 0.38
     - 0.49
     - 0.44
     - 0.32
     - 0.31
     - bias.sp
   * - TERM
     - switch resistance (Ω)
     - 1.57
     - 2.21
     -
     -
     - 1.23
     - term.sp
   * - CTLE
     - supply current (µA)
     - 1759
     - 1317
     - 1519
     - 2090
     - 2456
     - ctle_ac.sp
   * - CTLE
     - boost from DC to 4 GHz (dB)
     - 11.6
     - 12.1
     - 10.0
     - 12.3
     - 10.3
     - ctle_ac.sp
   * - CTLE
     - output common mode (V)
     - 0.251
     - 0.239
     - 0.236
     - 0.264
     - 0.263
     - ctle_ac.sp
   * - CTLE
     - PRBS7 eye through the channel into fixed loads, height (mV) / width (UI)
     - 229 / 0.75
     - 198 / 0.72
     - 149 / 0.72
     - 276 / 0.78
     - 216 / 0.77
     - ctle_eye.sp
   * - CLKRX
     - crossing-point duty error (ps)
     - −0.07
     -
     -
     -
     - −0.12
     - clkpath.sp
   * - DELAY LINE
     - range, codes 0 to 511 (ps)
     - 439
     -
     - 475
     - 423
     -
     - delayline.sp
   * - DELAY LINE
     - largest measured step (ps)
     - 1.15
     -
     - 1.20
     - 1.05
     -
     - delayline.sp
   * - DESKEW
     - range, codes 0 to 63 (ps)
     - 80.7
     -
     - 89.3
     - 77.5
     -
     - deskew.sp
   * - DESKEW
     - largest measured step (ps)
     - 1.31
     -
     - 1.70
     - 1.31
     -
     - deskew.sp
   * - SAMPLER
     - resolve 30 mV, untrimmed (ps)
     - 30.7
     - 38.0
     - 41.1
     - 23.6
     - 26.2
     - sampler.sp
   * - SAMPLER
     - trim range (mV)
     - ±49
     - ±49
     - ±58
     - ±39
     - ±45
     - sampler.sp
   * - DESER
     - setup margin of the first capture (ps)
     - 87.5
     -
     - 90
     - 87.5
     - 87.5
     - deser.sp

The CTLE rows come from ``python3 benches/crossed_corners.py --locked --blocks bias ctle ctle_eye ctle_cal`` (and ``--only tt``) on the cell of commit 83f3773, and the section CTLE below gives its bench with the samplers. The other rows of the table above come from the first lane's block decks. The delay line and the deskew have changed since (heavier slots and pull-ups in the line, per-phase trims in the deskew), and their present figures are in the two sections below. Neither has been swept over every code, because the delayline bench is not built yet. The sampler rows come from the first cell, whose calibration short and pass devices are gone and whose trim bank has changed since, and the next sections give the sampler's present resolve time and offset after trim.

CTLE
----

The data CTLE (``analog/ermin_ctle.sp``) has two source-degenerated stages with 96-fin slvt input pairs. Each stage's degeneration is 550 Ω with 400 fF, scaled by the passives' spread (rscale and cscale), and the loads are 500 Ω in the first stage and 600 Ω in the second. An amplifier compares the mean of the outputs, taken through two 20 kΩ resistors, with 5/14 of the supply and sets the second stage's tail current through a common-source stage and a 40-fin diode, so the samplers' input common mode stays near 0.25 V whatever the bias gives. With ``cal`` high the first stage is off and its loads pull its outputs to ground, so the second stage hands the samplers equal inputs at its own common mode through its own loads, the path that data takes. The first stage's own offset is therefore not trimmed. The clock CTLE is the same cell with ``cal`` tied low. The design and its attempts are in the note "CTLE tails without headroom, and a common mode that followed the bias".

.. list-table:: Ports of ``ermin_ctle``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``inp``, ``inn``
     - in
     - differential input from the termination
   * - ``outp``, ``outn``
     - out
     - differential output to the four samplers
   * - ``ib``
     - in
     - bias current from ``ermin_bias``
   * - ``en``
     - in
     - enable, low in LP, which parks every tail at the supply
   * - ``cal``
     - in
     - calibration, high while the samplers trim
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V supply and ground

The bench ``ctle`` (``benches/ctle.py``) drives PRBS7 from the bench transmitter through the channel and the termination into the CTLE, loaded by its four samplers with the lane's wire loads and clocked as in the lane, the data clocks at the eye centre and the edge clocks half a UI away. It reads the eye and the output common mode at the sampler inputs over one whole PRBS7 period with the lane bench's own eye measurement. It runs at every corner and, with ``at``, at the slow corners with fast passives (rterm 120 Ω, rscale 0.85, cscale 0.90) and at the fast corners with slow passives (rterm 80 Ω, rscale 1.15, cscale 1.10). The deck runs on the trapezoidal rule with a 5 ps maximum step, the largest that finished every case (note "Ctle bench stopped with a collapsed time step").

.. list-table:: Bench ``ctle``, clean-clone run of commit ebbf6d0, schematic
   :header-rows: 1

   * - Corner
     - Eye height (mV)
     - Eye width (UI)
     - Output common mode (V)
     - Data clocks from the eye centre (UI)
     - Newton iterations
     - CPU s
   * - tt
     - 232.60
     - 0.781
     - 0.2508
     - −0.026
     - 15,800
     - 37.2
   * - ss_cold
     - 213.27
     - 0.750
     - 0.2385
     - −0.029
     - 15,824
     - 35.7
   * - ss_hot
     - 160.21
     - 0.766
     - 0.2357
     - −0.056
     - 15,208
     - 37.8
   * - ff_cold
     - 289.48
     - 0.844
     - 0.2637
     - +0.012
     - 15,267
     - 32.1
   * - ff_hot
     - 227.78
     - 0.828
     - 0.2631
     - −0.018
     - 15,766
     - 32.7
   * - ss_cold, fast passives
     - 209.54
     - 0.813
     - 0.2392
     - −0.004
     - 15,739
     - 36.7
   * - ss_hot, fast passives
     - 140.95
     - 0.766
     - 0.2341
     - −0.045
     - 15,301
     - 33.6
   * - ff_cold, slow passives
     - 289.53
     - 0.734
     - 0.2631
     - −0.023
     - 15,776
     - 42.8
   * - ff_hot, slow passives
     - 216.66
     - 0.766
     - 0.2629
     - −0.050
     - 15,920
     - 37.5
   * - Specification's limit for the lane, and the project's rows
     - at least 40
     - at least 0.40
     - 0.2 to 0.3
     -
     -
     -

Every case keeps at least 140.95 mV and 0.734 UI, and the output common mode stays between 0.234 and 0.264 V. The least eye is at ss_hot with fast passives, where the first CTLE left 42 mV and 0.36 UI into fixed loads. The data samplers' kickback notches the eye near its centre, so two runs that differ only slightly can align on peaks 12 ps apart and their eye heights can differ by about 6 mV. The nine runs took 326 CPU seconds under CI's load, 0.14 of the tt lane deck's 2,281 seconds in the same run, against the budget's 0.05 (``ctle-budget`` in ``signoff/pending``).

The planted circuit fault ``ctle_reference_flavour_slip`` writes the reference input of the CTLE's common-mode amplifier, ``Nsense_ref``, as ``pmos_rvt`` where its partner ``Nsense`` is ``pmos_slvt``, the flavour of the cell's switches copied onto the pair. The kit's rvt card sets the gate work function 117 mV from the slvt card's, so the amplifier balances only when the sensed common mode stands that much above ``vref``. The output common mode then rises by 119.5 to 123.0 mV, to 0.3713 V at tt, 0.3587 V at ss_cold and ss_hot, 0.3832 V at ff_cold and 0.3839 V at ff_hot, while the eye stays open at 114.23 mV or more (the fault's run inside the clean-clone CI of commit 869ced5, where sign-off applies the patch to a copy and reruns bench ``ctle`` at each corner, schematic, with the same figures as ``signoff sim signoff/ermin.toml ctle --corner C`` on a patched copy of commit 45c95aa). ``ctle_common_mode`` thus fails at every corner, and the crossed-passives common-mode rows fail with it at 0.3561 to 0.3839 V in the runs on 45c95aa. The five decks that the fault reruns took 102.9 CPU seconds in that CI run. The candidate set aside is in the note "Planted circuit faults that the design followed".

Sampler resolve time
--------------------

The sampler bench (``benches/sampler.sp``, bench ``sampler``) holds the even data sampler as the lane drives and loads it. The data DESKEW at mid code drives ckd from an inverter pair like the tap gate's output, ckd also clocks the DESER and the divider, and q feeds the DESER. The odd sampler, the DESER's ckdb input and the divider's dummy inverter load ckdb. Both samplers hang on the data CTLE of the corner, with its bias, its termination and the transmitter's 0.2 V common mode through 50 Ω at its 200 fF pads, and with ``cal`` high, so that its outputs sit at its own common mode and the samplers see its output impedance. The test input is added in series between each CTLE output and the sampler inputs, with every wire load of the lane, and the trims are at zero. The input changes sign every period, 145 ps after the source clock rises and so at least 52 ps before the ckd edge that samples it. The deck takes the time from the fifth and the sixth rise of ckd at mid-swing to the next crossing of q at mid-swing, one rising and one falling, and the figure is the slower of the two. From the seventh edge the input grows to 200 mV, so that a sampler too slow or too offset to resolve 30 mV within the period still toggles there and its time comes out past the next edge rather than voiding the run. The deck also prints the CTLE's output common mode over the measured periods and prints no resolve time when it lies outside 0.2 to 0.3 V, since a bias that did not start would leave the samplers near 0 V. The deck runs on Gear integration with a 2 ps step at a charge tolerance of 1e-17 C, which leaves the resolve time within 0.05 ps of a run at 0.25 ps and 1e-18 C at ss_hot (39.871 against 39.829 ps). Its measurement is tested on known waveforms in ``tests/test_sampler_deck.py``.

.. list-table:: Sampler bench, untrimmed, clean-clone run of commit ebbf6d0, schematic
   :header-rows: 1

   * - Corner
     - Resolve 30 mV (ps)
     - Wire loads doubled (ps)
     - CTLE output common mode (V)
     - ckd rise after the source clock (ps)
   * - ss_cold
     - 35.91
     - 46.65
     - 0.2388
     - 272.0
   * - ss_hot
     - 39.52
     - 50.72
     - 0.2368
     - 292.4

Before the CTLE came into the deck, ``signoff sim signoff/ermin.toml sampler --corner C`` on commit 005d34d, with the samplers behind 600 Ω from an ideal 0.25 V and the same sampler cell, gave 36.56 and 47.55 ps at ss_cold and 39.99 and 51.42 ps at ss_hot. The CTLE's lower common mode and its output impedance thus move the resolve time by 0.9 ps at most. The specification binds 60 ps at the slow corners, and sign-off runs the bench only there. The CI run does not print the decks' CPU time. ``signoff sim signoff/ermin.toml sampler --corner ss_hot`` on commit ebbf6d0 took 100.5 CPU seconds for ss_hot and its wire-doubled run, with four crossed-corner decks running beside it, so the four runs take about 200. The budget gives them 0.23 of the tt lane deck's CPU time, 525 seconds where that deck took 38.0 CPU minutes in the run of the table. The CTLE, its bias and its termination add 49 devices to the deck's 314, and at ss_hot the deck took 9,727 Newton iterations over 2,739 time points against 9,627 over 2,743 without them (commits 33de15e and 005d34d).

The planted layout fault ``sampler_wire_unit_slip`` writes the wire load of the plate of the sampler's largest trim capacitor on the p side, ``plate_p3``, as 0.15 pF instead of 0.15 fF. The plate then stays near ground, so its 1.32 fF capacitor loads ``sidep`` as trim code +8 would, and the untrimmed sampler no longer resolves 30 mV. It toggles only on the 200 mV input, and the bench gives 535.6 ps at ss_cold and 539.7 ps at ss_hot (``signoff sim signoff/ermin.toml sampler --corner C`` on a copy of commit 33de15e with the patch applied). The same slip on the plate of the n side gives 787.8 and 792.1 ps. The fault first slipped the wire load of the p input gate, a net that left the cell with the pass devices. Of the other wire loads of the cell, 0.15 pF on ``sidep``, ``siden`` or ``clkb`` leaves q stuck even at 200 mV at ss_hot, which voids the run, and 0.15 pF on ``tail`` leaves the sampler resolving within 39.2 ps (the decks of the table's runs at commit 33de15e with the slip patched into a copy of the cell, run with ngspice at ss_hot, and the n-side plate at both corners).

Sampler offset after trim
-------------------------

The offset bench trims twenty mismatch seeds of the sampler with the logic's own search and measures the offset that each keeps. Every device of a seed's sampler gets its own ``delvtrand``, drawn from a normal distribution of σ = 25 mV/√nfin with seeds 1 to 20, so every corner and run draws the same devices. Each sampler has its own copy of the deskew's output stages as clock driver, loaded by the DESER and divider clock inputs as ckd is in the lane, and q drives the DESER's first capture stage.

The samplers take the data CTLE's own output common mode at the corner. The bench first finds it from two operating points of the CTLE with its bias, its termination and the transmitter's 0.2 V common mode through 50 Ω at its pads, one with ``cal`` high and one with ``cal`` low, and fails when either lies outside the 0.2 to 0.3 V for which the samplers are designed. Each seed then takes its inputs from an ideal source at that level through a resistor of its own equal to the CTLE's 600·rscale Ω load, so no seed's kickback reaches another. ``--common-mode V`` runs both decks at V instead.

The first transient holds the twenty samplers side by side with equal inputs at the CTLE's common mode with ``cal`` high, what the CTLE hands them in calibration, and steps the trim through every code from −15 to +15 and back, one clock edge a code, so each code is decided once after a 0 and once after a 1. Icarus then runs ``ermin_trim_search`` with the parameters of the lane logic and 8 samples an observation. At each code that the search drives on its trim bus, it observes the decision from the table of the sampler's last decision. The transient has no noise, so the sampler would decide the same at that code in a running search. The second transient holds every sampler at its found code, at the CTLE's common mode with ``cal`` low, under one differential ramp from −10.5 to +10.5 mV, 0.5 mV a clock edge, through the same resistors. The residual is the midpoint between the first input decided 1 and the last decided 0. A seed whose search saturates, whose decisions fall anywhere as the code rises, or whose ramp turns back over more than 2 mV fails the bench, which then prints no residual.

Both decks run on the trapezoidal rule with a 2 ps maximum step and ngspice's default tolerances. We ran the first sampler cell without mismatch at tt with the ramp at 0.05 mV an edge around its turn (``python3 benches/offset.py --corner tt --seeds 0 --sigma-mv 0 --ramp-centre-mv -42.9 --ramp-mv 2 --ramp-edges 81`` on commit 5d09d19), once so and once with ``--method gear --max-step 1p``. At code +12 the decisions turn to 1 between −42.90 and −42.85 mV in the first run and between −42.80 and −42.75 mV in the second, so the 2 ps step leaves the offset within 0.1 mV of the 1 ps run. Both runs decide every code alike with ``cal`` high. In both the decisions turn to 1, back to 0 and to 1 again within 0.1 mV. Gear at 2 ps moved the turn by 0.5 mV, and Gear at 3 ps moved the flip code with ``cal`` high by one (the same command with ``--method gear --max-step 2p`` and ``3p`` on the working tree over commit 57fa69c, whose decks are those of 5d09d19).

.. list-table:: Offset bench, clean-clone run of commit ebbf6d0, schematic, ramp ±10.5 mV
   :header-rows: 1

   * - Corner
     - CTLE common mode, ``cal`` high / low (V)
     - Worst residual (mV)
     - Seed
     - Found codes
     - Saturated seeds
     - CPU s
   * - tt
     - 0.2512 / 0.2508
     - −5.71
     - 17
     - −7 to +4
     - 0
     - 424.0
   * - ss_cold
     - 0.2388 / 0.2386
     - +6.79
     - 7
     - −7 to +4
     - 0
     - 455.8
   * - ss_hot
     - 0.2368 / 0.2358
     - +6.79
     - 9
     - −5 to +4
     - 0
     - 451.4
   * - ff_cold
     - 0.2640 / 0.2637
     - −4.72
     - 19
     - −8 to +5
     - 0
     - 473.8
   * - ff_hot
     - 0.2639 / 0.2632
     - −4.21
     - 19
     - −7 to +5
     - 0
     - 481.7

Every corner meets the specification's 10 mV over all twenty seeds with at least 3.2 mV to spare, and no search saturates. The least margin is at ss_cold and ss_hot, whose worst residuals agree within 0.001 mV. At every corner each seed's residual lies on the side that its decision with equal inputs at its found code predicts, within the ramp's 0.25 mV, so calibration and data now see the sampler alike and the residual is the trim step that the search stops short of or past. With the inputs at 0.2 V and at 0.3 V, the ends of the samplers' range, the worst residual at ss_hot is 6.79 and 6.29 mV (seeds 9 and 6, found codes −4 to +4 and −7 to +4, 387 and 389 CPU seconds, ``python3 benches/offset.py --corner ss_hot --common-mode 0.2`` and ``0.3`` on commit ebbf6d0, two runs side by side with a lane run). At ss_cold it was 6.29 and 5.79 mV (seeds 7 and 12, found codes −5 to +4 and −8 to +4, 327 and 350 CPU seconds) on commit 38c57a0, whose sampler cell is the present one and whose ramp resistor was the 700 Ω of the CTLE of that time. No seed saturates in any of the four runs. Each run of the table took 424 to 482 CPU seconds under CI's load, 2,287 over the five corners, 1.00 of the tt lane deck's 2,281 CPU seconds in the same run against the budget's 1.27. The bench before the CTLE common mode, on commit 005d34d with the same sampler cell at an ideal 0.25 V through 600 Ω, took 314 CPU seconds at tt in the hour of the runs on commit 54eaa35 and found the same code for every seed there, the same worst residual and every residual within 0.5 mV. The cal deck took 28,089 to 29,709 Newton iterations over 9,120 time points and the ramp deck 18,724 to 20,181 over 6,236, against 29,134 and 19,035 at tt before.

The CTLE's outputs show a lower impedance with ``cal`` high than with ``cal`` low, since the second stage's input pair then conducts in triode and links the outputs through the degeneration (381 against 614 Ω per output at 100 MHz at tt, ``benches/blocks/ctle_output.sp``). We checked the bench's resistor against a CTLE of each seed's own, with ``cal`` high in the cal deck and low in the ramp deck and the ramp in series with its outputs (``--path ctle``). At tt and ss_hot every seed trimmed to the same code on both paths, and the residuals agree within one 0.5 mV step of the ramp (note "Sampler offset at the CTLE's common mode").

Three faults of the sampler cell came out of this bench. With the first cell every corner missed, at −49 to −63 mV, because with ``cal`` high the ``inn`` gate reached ``inp`` only through a one-fin short and the tail's kickback put about 43 mV between the gates (note "Sampler offset with cal high differs from its offset on data"). With equal devices on both gates the worst residual was 6.2 mV at tt and 8.7 mV at ss_hot, but seed 14 needed more than code −15 at ff_cold and ff_hot, where the trim is weakest, and its search saturated, so the trim capacitors grew by a fifth (note "Sampler trim range short at the fast corners"). With that cell the worst residual was 9.2 mV at tt at 0.25 V, mostly the difference between a seed's offset with ``cal`` high and low that the calibration devices carried with their own mismatch, and at the 0.206 V that the CTLE of that time gave at ss_cold seed 15 kept −10.7 mV, so the calibration moved into the CTLE and the sampler lost its calibration and pass devices (note "Sampler offset at the CTLE's common mode"). The ramp deck also showed one seed at ff_hot whose decisions turned 0, 1, 0, 1 within 1 mV, a decision that leans on the last one near the offset, so the residual is the midpoint between the first 1 and the last 0 when they lie within 2 mV.

Delay line
----------

Each tap of the delay line is a pair of 32-stage inverter chains, one for ck and one for ckb, loaded by nmos_slvt varactors that the code switches on. The top bit and the lower slots alternate along the chain, and the five fine bits sit on the last two stages. Every slot stage carries 67 fins, three more than its 32 codes need, so a slot is worth 33.5 codes and every carry into a slot has 1.5 codes of margin on the edge tap and one code on the data tap, whose half step is among the bits that such a carry clears. The line has 502 devices. The first line had 65 fins a slot stage, and its carries stepped back at ff_hot (``doc/notes/delayline_carry_margin.rst``). Each delay stage has a four-fin pull-up over a two-fin pull-down, so that a fully loaded slot stage reaches the rail within a half period at ss_hot. With a two-fin pull-up the duty cycle drifted along long runs of loaded stages, such a run delayed less than its stages, and the carry into bit 6 with both top bits set stepped back by 2.5 ps on the edge tap and 3.0 ps on the data tap at ss_hot.

The carry bench steps both taps through every carry of every bit, with every higher bit clear and with every higher bit set (17 carries on the data tap, 15 on the edge tap), and through codes 0 and full for the range. Each code loads while the line is empty, as codes load in the lane only in STOP, and gets a burst of clock periods that fills the line and runs on for three periods after the rising edge that is measured on each of the four chains, so that edge sees a running clock on both sides. The deck is ``benches/blocks/delayline_carries.py`` on the schematic, run as ``python3 benches/blocks/delayline_carries.py CORNER``.

.. list-table:: Carry bench at each corner, four-fin pull-up, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Target
   * - worst carry step (ps)
     - 0.31
     - not run
     - 0.35
     - 0.22
     - 0.05
     - at least 0
   * - where (chain, codes)
     - ckd 1019 to 1020
     - not run
     - ckdb 1021 to 1022
     - ckd 511 to 512
     - ckd 511 to 512
     -
   * - largest carry step (ps)
     - 1.54
     - not run
     - 1.55
     - 1.53
     - 1.45
     - at most 6 (2 at ss_hot)
   * - data tap range, codes 0 to 1023 (ps)
     - 356
     - not run
     - 389
     - 346
     - 364
     - at least 190 (300 at ff_cold)
   * - edge tap range, codes 0 to 511 (ps)
     - 356
     - not run
     - 388
     - 346
     - 364
     - at least 190 (300 at ff_cold)
   * - CPU time of the run (s)
     - 756
     - not run
     - 908
     - 1161
     - 1465
     -

Every carry steps forward at tt, ss_hot, ff_cold and ff_hot, and every step lies under the 2 ps design target. The smallest carry is thin at ff_hot, 0.05 ps on the data tap's 511 to 512 carry, where the two-fin line had 0.34 ps on its 255 to 256 carry. At ss_hot the carry into bit 6 with both top bits set now steps forward by 1.44 to 1.46 ps on the edge tap (447 to 448) and 1.06 to 1.10 ps on the data tap (895 to 896). The ranges are about 100 ps shorter than the two-fin line's. The ff_cold range is 346 ps, above the plan's 300 ps. The ss_cold corner was not run on this cell. Each figure is from ``python3 benches/blocks/delayline_carries.py CORNER`` on the cell now in ``analog/``.

Sign-off deck, the line alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bench ``delayline`` of ``signoff/ermin.toml`` (``benches/delayline.py``) holds the specification's delay rows at every corner and prints the wire-doubled stretch rows at ss_cold and ss_hot. Its deck drives both taps of the line from bench inverters on a 4 GHz clock that runs through the whole transient, into both tap gates, open, which load the line's outputs as in the lane, with the lane's 0.15 fF × wire_scale on every net of the line's and the tap gates' outputs. It has 566 devices. Both taps step side by side through every carry of every bit, with every higher bit clear and with every higher bit set, and through codes 0 and full, the edge tap holding its full code once done. Neighbouring codes one code apart are steps too, so each output has 21 (data) or 19 (edge) steps besides its range. The first rising edge of either phase launched two periods or more after each code change is timed at the line's outputs ``ckd0``, ``ckdb0``, ``cke0`` and ``ckeb0``, and the other phase's half a period later. The bench fails on a lost, added or runt pulse and on a measured edge still in the line at the next change. ``range_ps`` is the smallest of the four ranges, and ``max_step_ps`` and ``min_step_ps`` are the extremes over every step of the four outputs. The deck runs Gear at a 1.5 ps maximum step at tt, ss_cold and ss_hot, and the trapezoidal rule at 1 ps at ff_cold and ff_hot. ``doc/notes/delayline_signoff_deck.rst`` gives the attempts behind these settings.

The tt, ff_cold and ff_hot runs below are the sign-off decks inside ``make delayline-accuracy CORNER=C``, and the others are ``python3 benches/delayline.py --corner C --folder DIR`` with ``--wire-scale 2`` for the stretch runs, all on the working tree over commit 50a65e5 with the bench as committed, schematic.

.. list-table:: Delay line sign-off deck, the line alone, schematic
   :header-rows: 1

   * - Corner
     - Range (ps)
     - Largest step (ps)
     - Smallest step (ps)
     - Newton iterations
   * - tt
     - 355.7
     - 1.522 (cke and ckeb, 479 to 480)
     - +0.332 (ckd, 1022 to 1023)
     - 127,221
   * - ss_cold
     - 363.1
     - 1.658 (cke, 63 to 64)
     - +0.330 (ckd, 31 to 32)
     - 138,710
   * - ss_hot
     - 388.5
     - 1.548 (ckeb, 479 to 480)
     - +0.354 (ckdb, 1020 to 1021)
     - 134,803
   * - ff_cold
     - 346.5
     - 1.517 (ckeb, 479 to 480)
     - +0.242 (ckdb, 511 to 512)
     - 170,865
   * - ff_hot
     - 364.7
     - 1.448 (ckeb, 479 to 480)
     - +0.124 (ckd, 511 to 512)
     - 171,245
   * - ss_cold, wire_scale = 2
     - 363.2
     - 1.626 (cke and ckeb, 63 to 64)
     - +0.335 (ckdb, 1020 to 1021)
     - 139,119
   * - ss_hot, wire_scale = 2
     - 388.3
     - 1.896 (ckeb, 447 to 448)
     - +0.357 (ckdb, 1022 to 1023)
     - 140,028

Every carry steps forward at every corner, every step is under 1.9 ps against the specification's 6 ps, and every range is above 346 ps against its 190 ps. The thinnest carry is the data tap's 511 to 512 at ff_hot, +0.124 ps. With the wire loads doubled at ss_hot the edge tap's 447 to 448 step, 1.896 ps on ckeb and 1.886 ps on cke, agrees across both phases, where the path deck had read 2.42 and 1.95 ps.

The three thinnest steps and the largest step of each output lie within 0.0107 ps of the same deck run with Gear at 0.5 ps and a charge tolerance of 1e-16 C at tt, within 0.0111 ps at ff_cold and within 0.0077 ps at ff_hot (``make delayline-accuracy CORNER=C``, each writing ``build/delayline/accuracy_C/accuracy_C.csv``). Waiting two periods after a code change leaves a step within 0.024 ps of the same step three periods after it at ff_cold, the only corner where we measured that on the line alone. In the clean-clone CI run of commit 45c95aa the runs took 765 CPU seconds at tt, 836 and 792 at ss_cold and ss_hot, 1,010 and 978 at ff_cold and ff_hot, and 677 and 705 with wire_scale = 2. Against the tt lane deck's 2,281.5 CPU seconds in the same run, that is 0.30 to 0.44 of it, over the 0.28 that a run may take (``delayline-budget`` in ``signoff/pending``).

Through the tap gates and deskews
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The delay line bench's path deck (``python3 benches/delayline.py --deck path``, ``make delayline CORNER=C``) runs the same codes through the tap gates and the deskews, outside CI for its cost of about 37 CPU minutes a corner. Its runs below, made before the sign-off deck, waited three periods after each change and went through ``signoff sim`` with a configuration that named it as bench ``delayline``, with cells ``ermin_clkrx``, ``ermin_clkgate``, ``ermin_delayline`` and ``ermin_deskew``, and ``python3 benches/delayline.py --corner CORNER`` runs it alone. Its carry deck drives both taps of the line from bench inverters on a 4 GHz clock that runs through the whole transient, through both tap gates, open, and both deskews at code 32 with their phase trims at 16. Each deskew output carries copies of the clock input inverter of every sampler, DESER and divider on it in the lane, and every net the lane's 0.15 fF × wire_scale. Both taps step side by side through the same codes as the carry block deck, with the edge tap holding its full code once done, and the codes change while the clock runs. The rising edge launched three periods after each change is timed at ckd, ckdb, cke and ckeb, and each segment lasts until that edge has left the line. The bench fails on a lost, added or runt pulse anywhere on an output and on a measured edge still in the line at the next code change. Neighbouring codes in the sequence one code apart are steps as well, so each output has 21 (data) or 19 (edge) steps besides its range. ``range_ps`` is the smallest of the four ranges and ``max_step_ps`` and ``min_step_ps`` the extremes over all steps of all four outputs.

The runs below are ``signoff sim signoff/ermin.toml delayline --corner tt --at wire_scale=1`` and ``signoff sim signoff/ermin.toml delayline --corner ss_hot`` on commit eecb6d4, and ``--corner ff_cold --at wire_scale=1 --out build/signoff/dl_ff_cold`` on commit 27f4290, whose bench is the same, and ``--corner ss_cold --out build/signoff/dl_ss_cold`` on that commit too, all with that configuration, schematic, with a 1.5 ps maximum step and ngspice's default charge tolerance. The ss_hot runs stopped at the bench's 40-minute limit of that commit during their second seed, after printing every carry figure, and the limit is now 75 minutes.

.. list-table:: Delay line bench, both taps through the tap gates and deskews, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_hot, wire_scale = 2
     - ff_cold
     - ss_cold
     - ss_cold, wire_scale = 2
     - Specification
   * - range, smallest of the four outputs (ps)
     - 355.5 (cke)
     - 388.5 (cke)
     - 388.2 (ckeb)
     - 345.8 (cke)
     - 363.1 (cke)
     - 363.2 (cke)
     - at least 190
   * - largest step (ps)
     - 1.686 (cke, 479 to 480)
     - 1.609 (ckeb, 63 to 64)
     - 2.424 (ckeb, 447 to 448)
     - 1.612 (cke, 479 to 480)
     - 1.772 (ckeb, 479 to 480)
     - 1.638 (ckeb, 479 to 480)
     - at most 6
   * - smallest step (ps)
     - 0.328 (ckd, 31 to 32)
     - 0.356 (ckdb, 1022 to 1023)
     - 0.359 (ckdb, 1007 to 1008)
     - 0.186 (ckdb, 511 to 512)
     - 0.324 (ckdb, 1 to 2)
     - 0.337 (ckd, 1020 to 1021)
     - at least 0
   * - data tap range at ckd, ckdb (ps)
     - 355.9, 355.9
     - 388.9, 388.9
     - 388.6, 388.6
     - 346.1, 346.1
     - 363.4, 363.4
     - 363.6, 363.6
     -
   * - edge tap range at cke, ckeb (ps)
     - 355.5, 355.6
     - 388.5, 388.5
     - 388.3, 388.2
     - 345.8, 345.8
     - 363.1, 363.1
     - 363.2, 363.2
     -
   * - largest step, data tap (ps)
     - 1.359 (ckdb, 959 to 960)
     - 1.258 (ckdb, 127 to 128)
     - 1.580 (ckd, 895 to 896)
     - 1.311 (ckd, 959 to 960)
     - 1.409 (ckdb, 959 to 960)
     - 1.300 (ckdb, 127 to 128)
     -
   * - smallest step, edge tap (ps)
     - 0.658 (ckeb, 495 to 496)
     - 0.721 (ckeb, 509 to 510)
     - 0.717 (cke, 508 to 509)
     - 0.467 (ckeb, 255 to 256)
     - 0.653 (ckeb, 495 to 496)
     - 0.678 (ckeb, 509 to 510)
     -
   * - time points, Newton iterations of the carry deck
     - 53,921, 204,594
     - 59,782, 217,399
     - 59,782, 214,078
     - 50,083, 195,853
     - 59,782, 228,355
     - 59,782, 226,624
     -
   * - CPU time of the carry deck (s)
     - 1905
     - 2020
     - 1969
     - 1672
     - 2012
     - 2008
     -

Every step is forward and under 2.5 ps in all six runs, and every range is above 345 ps. The thinnest step is the data tap's 511 to 512 carry at ff_cold, 0.186 ps on ckdb, where the carry block deck gave 0.22 ps. The ranges agree with the carry block deck's (356 ps at tt, 389 ps at ss_hot) to within 0.5 ps and the smallest steps with its 0.31 and 0.35 ps to within 0.02 ps, while the largest steps are 0.06 to 0.15 ps above its 1.54 and 1.55 ps. At ff_hot, run alone as ``python3 benches/delayline.py --corner ff_hot --workers 1`` on commit 41fcfee (schematic), the range is 364.0 ps (cke), the largest step 1.563 ps (cke, 479 to 480) and the smallest +0.151 ps (ckd, 511 to 512), so every carry steps forward at all five corners. That run's carry deck took 1,782 CPU seconds for 50,083 time points and 186,681 Newton iterations, with about nine other runs on the machine. Its two seeds skew by at most 14.11 ps and the trims cover both pairs of both.

The ss_hot run with wire_scale = 2 is less sure than the others. There the ckb edge that the bench times differs by up to 0.39 ps (ckeb) from the two ckb edges launched one and two periods before it, which agree with each other, and its ckeb step at 447 to 448 is 2.42 ps against 1.95 ps on cke. In the other five runs the three edges agree within 0.087 ps (ss_cold with wire_scale = 2), and within 0.062 ps or less in the rest. The cause is not known (``doc/notes/delayline_bench_bounds.rst``), and an error of that size moves none of the three rows' verdicts.

We have not run the path deck to convergence. The line-alone deck at the same 1.5 ps step and default charge tolerance left the fast corners' thinnest steps up to 0.107 ps from a converged run, so the path deck's steps at ff_cold and ff_hot may be off by as much. The carry block deck runs at the same step, so its agreement with the bench is no test of convergence.

The path deck's carries took 1672 to 2020 CPU seconds a corner with two other runs beside it, and each mismatch seed about 167 CPU seconds more. At tt it runs 75.4 ns of a deck of about 890 devices, at 715 time points a nanosecond and 3.8 Newton iterations a time point. Each of its 36 segments lasts about 3.5 periods and the line's delay bound, 1.8 to 2.4 ns. The sign-off deck above is what we made of that.

The ``delayline-sweep`` target steps both deskews over all 64 codes with the line at code 0, and both taps over every code in decks of 64 codes. Neither has been run. From the carry deck's cost the deskew sweep, 64 segments of about 2.2 ns, would take about 1 CPU hour at tt, and the tap sweep, 1,024 segments of about 2 ns, about 14 CPU hours.

Deskew and per-phase trims
--------------------------

The deskew delays each phase through its own 8-stage varactor-loaded chain, set by the shared 6-bit code ``code5..code0`` for the lane skew. Each phase also has its own 5-bit trim, ``trimck4..0`` on the ck (even) chain and ``trimckb4..0`` on the ckb (odd) chain, unsigned with code 16 as the nominal point. A trim code adds 8 fins of varactor, 3 on each of the two stages either side of the chain and 2 on the output buffer, so the code carries still see equal neighbours. Each trim line has its own driver at an eighth of its fins. The cell has 138 devices, 46 more than without the trims. Heavier trim stages compressed the steps at ss_hot (``doc/notes/deskew_phase_trim.rst``).

The trim figures come from ``benches/blocks/deskew_trim.sp``, which sets both trims to the same code in each run, and the code sweep from ``benches/blocks/deskew.sp`` with both trims at 16, each run with the corner header and cell that ``python3 benches/spice.py CORNER DECK ermin_deskew`` writes. Both decks take the delay on the fourth rising edge of a running clock.

.. list-table:: Per-phase trim with the deskew code at 32, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Target
   * - delay range below code 16 (ps)
     - 25.5
     - 27.3
     - 24.6
     - at least 20
   * - delay range above code 16 (ps)
     - 23.3
     - 24.3
     - 22.9
     - at least 20
   * - smallest step (ps)
     - 1.50
     - 1.53
     - 1.50
     - at least 0
   * - largest step (ps)
     - 1.60
     - 1.77
     - 1.55
     - at most 2 at ss_hot
   * - CPU time of the run (s)
     - 167
     - 146
     - 155
     -

.. list-table:: Delay of one phase against its trim code, deskew code 32, schematic (ps)
   :header-rows: 1

   * - Trim code
     - tt
     - ss_hot
     - ff_cold
   * - 0
     - 191.7
     - 244.3
     - 154.7
   * - 4
     - 198.1
     - 251.3
     - 160.8
   * - 8
     - 204.5
     - 257.9
     - 167.0
   * - 12
     - 210.9
     - 264.6
     - 173.1
   * - 16
     - 217.2
     - 271.5
     - 179.3
   * - 20
     - 223.5
     - 278.3
     - 185.4
   * - 24
     - 229.8
     - 284.9
     - 191.6
   * - 28
     - 235.9
     - 291.2
     - 197.6
   * - 31
     - 240.5
     - 295.9
     - 202.1

.. list-table:: Deskew code sweep with both trims at 16, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - range, codes 0 to 63 (ps)
     - 81.5
     - 90.8
     - 77.6
   * - smallest measured step (ps)
     - 1.14
     - 1.28
     - 1.02
   * - largest measured step (ps)
     - 1.42
     - 1.75
     - 1.43

The phase-skew bench runs the data tap's clock path as in the lane: CLKRX from a 4 GHz source through 50 Ω, CLKGATE, the DELAY LINE at data code 256 and the data DESKEW at code 32, with the clock inputs of a sampler, the DESER and the divider on ckd and their copies on ckdb. Every device of those four cells gets its own ``delvtrand``, drawn from a normal distribution of σ = 25 mV/√nfin with a fixed seed. After the gate opens, the trims change by one code every 0.75 ns along a path on which the skew falls. It raises trimck from 0 to 16 with trimckb at 31, lowers trimckb to 16, raises trimck to 31 and lowers trimckb to 0. The bench takes the pair whose skew lies nearest zero and fails when that residual exceeds the skew step to either neighbouring pair. The skew is the time from a rising ckd edge to the next rising ckdb edge less 125 ps. The deck is ``benches/blocks/phase_skew.py`` on the schematic with the kit's BSIM-CMG built with Newton limiting (``make osdi``), run one seed at a time as ``python3 benches/blocks/phase_skew.py CORNER --seeds N`` on the working tree over commit 3cad9c0, whose cells are those of that commit.

.. list-table:: Data tap ckd to ckdb skew over mismatch seeds, schematic, limited device model
   :header-rows: 1

   * - Corner
     - Seed
     - Skew at trims 16, 16 (ps)
     - trimck
     - trimckb
     - Skew after trimming (ps)
     - Trim step there (ps)
   * - tt
     - 1
     - 5.72
     - 20
     - 16
     - −0.47
     - 1.49
   * - tt
     - 2
     - 11.72
     - 24
     - 16
     - −0.28
     - 1.44
   * - tt
     - 3
     - −6.38
     - 16
     - 20
     - −0.44
     - 1.40
   * - tt
     - 4
     - 13.84
     - 25
     - 16
     - 0.10
     - 1.48
   * - ss_hot
     - 1
     - 7.04
     - 20
     - 16
     - 0.55
     - 1.53
   * - ss_hot
     - 2
     - 17.03
     - 28
     - 16
     - −0.47
     - 1.30
   * - ss_hot
     - 3
     - −8.17
     - 16
     - 22
     - 0.53
     - 1.30
   * - ss_hot
     - 4
     - 20.67
     - 30
     - 16
     - 0.33
     - 1.25

At tt the four seeds skew ckdb by −6.4 to +13.8 ps and trim to within 0.47 ps. At ss_hot they skew by −8.2 to +20.7 ps and trim to within 0.55 ps. Every residual lies inside the trim step at its pair. In each of the eight runs the skew falls at all 62 steps of the path, by 1.03 to 2.11 ps a step, from +38.0 to +74.5 ps at trims 0, 31 down to −30.2 to −57.4 ps at trims 31, 0. Since the earlier run on the cells of f2590ec, the delay line's stage pull-ups have grown from 2 to 4 fins and the devices have moved to the limited model. Each device keeps its place in the draws, yet every seed's skew has changed, and we have not rerun the old deck to separate the two causes. Seed 4 at ss_hot now skews by 20.7 ps, and trimck at 30 nulls it with trimckb at 16, so none of these runs moves both trims away from 16. The bench's tests (``tests/test_phase_skew.py``) cover a skew of 23.4 ps that needs trimckb at 15. Each seed took 540 to 700 CPU seconds, 2639 s for the four tt seeds and 2461 s for the four ss_hot seeds.

The delay line bench runs the same clock path with both taps, the edge tap at code 128 through its own tap gate and deskew, and both tap gates. Every device of CLKRX, the clock gate, the line, both tap gates and both deskews gets its own ``delvtrand`` of σ = 25 mV/√nfin from a fixed seed, each instance drawing on its own copy of its cell, so its seed numbers draw other thresholds than the phase-skew bench's. After the gate opens it holds each pair of trims for 0.75 ns, first both phases at 16, then (0, 31), which makes the odd phase latest, then (31, 0), with the edge deskew's trims the same as the data deskew's. The skew is that of the phase-skew bench, at ckd to ckdb and at cke to ckeb. ``trims_cover`` is 1 when the skews at the two trim extremes lie on either side of zero at both pairs of every seed, so that some trim pair can null the skew, and ``phase_skew_worst_ps`` is the largest skew at nominal trims. The runs are those of the delay line table above, schematic.

.. list-table:: Phase skew at nominal and extreme trims over mismatch seeds, delay line bench, schematic
   :header-rows: 1

   * - Corner
     - Seed
     - Pair
     - Skew at trims 16, 16 (ps)
     - At trims 31, 0 (ps)
     - At trims 0, 31 (ps)
   * - tt
     - 1
     - data
     - −10.64
     - −57.00
     - 36.21
   * - tt
     - 1
     - edge
     - 5.23
     - −40.70
     - 52.43
   * - tt
     - 2
     - data
     - 16.49
     - −29.78
     - 65.50
   * - tt
     - 2
     - edge
     - 12.49
     - −36.10
     - 63.03
   * - ss_hot
     - 1
     - data
     - −15.36
     - −64.84
     - 34.28
   * - ss_hot
     - 1
     - edge
     - 6.60
     - −40.98
     - 56.47
   * - ss_hot, wire_scale = 2
     - 1
     - data
     - −15.98
     - −65.47
     - 33.21
   * - ss_hot, wire_scale = 2
     - 1
     - edge
     - 7.65
     - −40.67
     - 58.28
   * - ff_cold
     - 1
     - data
     - −9.15
     - −54.51
     - 41.07
   * - ff_cold
     - 1
     - edge
     - 4.39
     - −40.83
     - 50.16
   * - ff_cold
     - 2
     - data
     - 13.08
     - −32.39
     - 70.54
   * - ff_cold
     - 2
     - edge
     - 8.49
     - −39.02
     - 67.74

At tt the two seeds skew by −10.6 to +16.5 ps, ``phase_skew_worst_ps`` is 16.49 and ``trims_cover`` 1, and the trims reach at least 29.8 ps either side of zero. At ss_hot seed 1 skews the data pair by −15.4 ps and the trims reach 34.3 ps above and 64.8 ps below zero. Its second seed did not finish within the 40-minute limit of that commit, so the ss_hot runs print no ``phase_skew_worst_ps`` or ``trims_cover``. At ff_cold the two seeds skew by −9.2 to +13.1 ps, ``phase_skew_worst_ps`` is 13.08 and ``trims_cover`` 1. At ss_cold seed 1 skews the data pair by −12.40 ps (trims reach −60.03 to 34.74 ps) and the edge pair by 6.75 ps (−37.18 to 56.92 ps), seed 2 by 19.72 ps (−21.90 to 68.32 ps) and 15.28 ps (−30.75 to 64.24 ps), so ``phase_skew_worst_ps`` is 19.72 and ``trims_cover`` 1. With wire_scale = 2 there the worst is seed 2's data pair at 21.94 ps (−25.36 to 71.57 ps), and ``trims_cover`` is 1. A seed took about 167 CPU seconds at tt, 4,698 time points and 16,554 to 16,668 Newton iterations.

We ran the ``delayline-seeds`` target, 20 seeds at one corner through the path deck, at ss_hot and at ff_cold (``make delayline-seeds CORNER=ss_hot WORKERS=2`` and the same at ff_cold, on commit 50a65e5, schematic). Every seed's skews at the two trim extremes lie on either side of zero at both pairs, so ``trims_cover`` is 1 at both corners. The column "nulling reach" gives, for the seed whose trims reach least far past zero on the side that nulls its skew, how far they reach.

.. list-table:: Phase skew over 20 mismatch seeds, path deck, schematic
   :header-rows: 1

   * - Corner
     - Pair
     - Skew, least to most (ps)
     - Skew rms (ps)
     - Worst seed (ps)
     - Nulling reach, least (ps)
   * - ss_hot
     - data (ckd to ckdb)
     - −21.16 to +23.29
     - 12.27
     - +23.29 (seed 5)
     - 25.06 (seed 2, +22.64)
   * - ss_hot
     - edge (cke to ckeb)
     - −22.26 to +20.00
     - 10.81
     - −22.26 (seed 12)
     - 23.35 (seed 12)
   * - ff_cold
     - data
     - −12.15 to +13.22
     - 7.13
     - +13.22 (seed 5)
     - 32.39 (seed 2, +13.08)
   * - ff_cold
     - edge
     - −13.07 to +10.69
     - 5.93
     - −13.07 (seed 12)
     - 31.60 (seed 12)

``phase_skew_worst_ps`` is 23.29 at ss_hot and 13.22 at ff_cold. The worst skew at ss_hot is 1.6 times the 14.8 ps that three seeds at tt gave the first review, and the per-phase trims still null every seed, reaching at least 23.35 ps past zero on the side that nulls it. The run took 2,867 CPU seconds at ss_hot and 2,973 at ff_cold, about 145 CPU seconds a seed. The other three corners have not been run with 20 seeds.

Crossed corners
---------------

The locked corners pair slow transistors with the low supply and slow passives, and fast transistors with the high supply and fast passives. The specification's ranges also hold corners that cross these pairings. We ran each block's shortest deck at six such crossings and at the locked corner nearest each, outside CI, with ``make crossed-corners`` (``benches/crossed_corners.py``). Every crossing keeps wire_scale at 1 and the bit rate at 8 Gb/s. Slow passives are rterm 80 Ω, rscale 1.15 and cscale 1.10, and fast passives rterm 120 Ω, rscale 0.85 and cscale 0.90, as in the locked corners.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply (V)
     - Temperature (°C)
     - Passives
     - Nearest locked corner
   * - ss_cold_high_supply
     - ss
     - 0.735
     - −20
     - slow
     - ss_cold
   * - ff_hot_low_supply
     - ff
     - 0.665
     - 85
     - fast
     - ff_hot
   * - ss_cold_fast_passives
     - ss
     - 0.665
     - −20
     - fast
     - ss_cold
   * - ss_hot_fast_passives
     - ss
     - 0.665
     - 85
     - fast
     - ss_hot
   * - ff_cold_slow_passives
     - ff
     - 0.735
     - −20
     - slow
     - ff_cold
   * - ff_hot_slow_passives
     - ff
     - 0.735
     - 85
     - slow
     - ff_hot

Typical transistors at 0.665 V and 85 °C were left out, because one corner of these decks costs about 12 CPU minutes. Each deck runs in its own folder under ``build/dev/crossed/``, two at a time, one thread each.

.. list-table:: Decks run at each crossing
   :header-rows: 1

   * - Block
     - Deck
     - Trimmed to
   * - BIAS
     - bias.sp
     - whole deck
   * - TERM
     - term.sp
     - whole deck
   * - CTLE
     - ctle_ac.sp and ctle_eye.sp
     - whole decks, the eye measured by the script
   * - CLKRX and CLKGATE
     - clkpath.sp
     - the run at codes 0, without the three CLKRX input-range runs
   * - DELAY LINE
     - delayline.sp
     - codes 0 and full, and the top bit's carry on each tap (edge 255 to 256, data 510 to 512)
   * - DESKEW
     - deskew.sp
     - codes 0, 1, 31, 32, 62 and 63
   * - SAMPLER resolve time
     - ``benches/sampler.sp``, the sign-off deck on the CTLE of the corner
     - whole deck
   * - SAMPLER trim
     - sampler.sp
     - offset ramps of ±80 mV at trim codes 0, 15, 16 and 31 only
   * - DESER
     - deser.sp
     - three bisection steps of the setup margin (20 ps resolution)

We did not run the carry deck of the delay line or the phase-skew seeds, which cost more than 5 CPU minutes a corner or a seed. We also left out the deskew trim deck, the clock gate runt deck and the settling deck to keep within about 90 CPU minutes, since bias.sp and clkpath.sp already show that the bias settles and that the clock pulses come through.

Results
~~~~~~~

Each cell gives the crossing's figure and, in parentheses, the same deck's figure at the nearest locked corner. Blocks with no scaled passive (the DELAY LINE, the DESKEW and the DESER) give their locked corner's figure exactly at the passive crossings, and the clock path's delay from ck to ckd moves there by at most 0.3 ps.

.. list-table:: Block decks at the crossings, schematic
   :header-rows: 1

   * - Figure
     - ss, 0.735 V, −20 °C
     - ff, 0.665 V, 85 °C
     - ss, −20 °C, fast passives
     - ss, 85 °C, fast passives
     - ff, −20 °C, slow passives
     - ff, 85 °C, slow passives
     - Target
   * - BIAS output current (µA)
     - 39.1 (34.9)
     - 72.7 (81.2)
     - 49.3 (34.9)
     - 70.7 (50.9)
     - 43.7 (57.0)
     - 62.5 (81.2)
     -
   * - BIAS settling to 2% (ns)
     - 0.43 (0.49)
     - 0.33 (0.31)
     - 0.44 (0.49)
     - 0.37 (0.44)
     - 0.30 (0.32)
     - 0.28 (0.31)
     -
   * - TERM differential resistance (Ω)
     - 81.6 (82.2)
     - 121.5 (121.2)
     - 122.2 (82.2)
     - 122.4 (82.4)
     - 81.1 (121.1)
     - 81.2 (121.2)
     - rterm
   * - CTLE DC gain from the pads (dB)
     - 1.4 (1.2)
     - 0.4 (0.4)
     - 0.1 (1.2)
     - −1.9 (−0.5)
     - 3.4 (2.3)
     - 1.3 (0.4)
     -
   * - CTLE boost from DC to 4 GHz (dB)
     - 12.7 (12.1)
     - 9.9 (10.3)
     - 9.8 (12.1)
     - 7.9 (10.0)
     - 14.7 (12.3)
     - 12.4 (10.3)
     -
   * - CTLE output common mode (V)
     - 0.264 (0.239)
     - 0.237 (0.263)
     - 0.239 (0.239)
     - 0.234 (0.236)
     - 0.263 (0.264)
     - 0.263 (0.263)
     - 0.2 to 0.3
   * - CTLE PRBS7 eye through the channel into fixed loads, height (mV) / width (UI)
     - 214 / 0.70 (198 / 0.72)
     - 210 / 0.77 (216 / 0.77)
     - 205 / 0.77 (198 / 0.72)
     - 129 / 0.70 (149 / 0.72)
     - 270 / 0.70 (276 / 0.78)
     - 207 / 0.73 (216 / 0.77)
     - lane eye at ss, at least 40 mV and 0.40 UI
   * - CTLE output with ``cal`` high and PRBS7 at the pads, peak to peak (mV)
     - 1.04 (1.35)
     - 0.73 (0.61)
     - 1.18 (1.35)
     - 0.76 (0.81)
     - 0.97 (0.96)
     - 0.60 (0.61)
     -
   * - CLKGATE pulses while open
     - 10 (10)
     - 10 (10)
     - 10 (10)
     - 10 (10)
     - 10 (10)
     - 10 (10)
     - 10
   * - CLKGATE shortest pulse as its enable toggles (ps)
     - 127.5 (127.5)
     - 128.0 (129.0)
     - 127.5 (127.5)
     - 129.0 (129.0)
     - 127.5 (127.2)
     - 129.0 (129.0)
     -
   * - CLKRX crossing-point duty error (ps)
     - −0.03 (−0.05)
     - −0.08 (−0.09)
     - −0.09 (−0.05)
     - −0.09 (−0.03)
     - −0.03 (−0.09)
     - 0.00 (−0.09)
     -
   * - ck to ckd at codes 0 (ps)
     - 642 (727)
     - 569 (513)
     - 728 (727)
     - 787 (787)
     - 472 (472)
     - 513 (513)
     -
   * - DELAY LINE data tap range, codes 0 to 1023 (ps)
     - 345 (363)
     - 381 (364)
     - 363 (363)
     - 389 (389)
     - 346 (346)
     - 364 (364)
     - at least 190
   * - DELAY LINE top-bit carry, least of four chains (ps)
     - 0.91 (1.24)
     - 0.64 (0.37)
     - 1.24 (1.24)
     - 1.13 (1.13)
     - 0.57 (0.57)
     - 0.37 (0.37)
     - 0 to 6
   * - DESKEW range, codes 0 to 63 (ps)
     - 78.8 (83.8)
     - 87.1 (82.9)
     - 83.8 (83.8)
     - 90.8 (90.8)
     - 77.6 (77.6)
     - 82.9 (82.9)
     -
   * - DESKEW least measured step (ps)
     - 1.24 (1.36)
     - 1.25 (1.28)
     - 1.36 (1.36)
     - 1.41 (1.41)
     - 1.23 (1.23)
     - 1.28 (1.28)
     - at least 0
   * - SAMPLER resolve 30 mV, untrimmed, sign-off deck (ps)
     - 31.26 (35.91)
     - 28.12 (25.22)
     - 35.70 (35.91)
     - 39.24 (39.52)
     - 22.77 (22.64)
     - 25.35 (25.22)
     - at most 60 at ss
   * - SAMPLER input common mode from the CTLE (V)
     - 0.2642 (0.2388)
     - 0.2378 (0.2639)
     - 0.2396 (0.2388)
     - 0.2362 (0.2368)
     - 0.2634 (0.2640)
     - 0.2635 (0.2639)
     - 0.2 to 0.3
   * - SAMPLER trim range (mV)
     - ±70.5 (±59.5)
     - ±48.5 (±54.5)
     - ±50.5 (±59.5)
     - ±59.5 (±70.0)
     - ±56.5 (±47.5)
     - ±64.5 (±54.5)
     -
   * - DESER byte errors
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0
   * - DESER setup margin of the first capture (ps)
     - 80 to 100 (80 to 100)
     - 80 to 100 (80 to 100)
     - 80 to 100 (80 to 100)
     - 80 to 100 (80 to 100)
     - 80 to 100 (80 to 100)
     - 80 to 100 (80 to 100)
     -

Every block works at every crossing, and every block deck meets the specification's rows that apply to it. The bias settles within 0.44 ns, the clock gate passes exactly ten whole pulses and no pulse shorter than 127 ps, the delay line and the deskew step forward at every measured carry, the sampler resolves 30 mV within 39.6 ps on the sign-off deck, and both deserialisers deliver every byte right. The delay line's range stays above 345 ps against the specification's 190 ps, and its top-bit carry stays between 0.37 and 1.24 ps against its 0 to 6 ps.

The first data CTLE lost most of its margin at slow transistors, 85 °C and fast passives, where its eye through the channel narrowed to 42 mV and 0.36 UI, below the 0.40 UI that the specification sets for the lane's eye at the slow corners, and its output common mode ran from 0.200 to 0.326 V over the crossings (``doc/notes/ctle_fast_passives_boost.rst``). Its tails had too little headroom to pass the bias's extra current on, and its common mode followed the bias. The CTLE rows of the table come from the present cell, with 96-fin input pairs and a common mode held by feedback (``doc/notes/ctle_headroom_common_mode.rst``, ``python3 benches/crossed_corners.py --locked --blocks bias ctle ctle_eye ctle_cal`` on the cell of commit 83f3773). Its eye into fixed loads keeps 129 mV and 0.70 UI at that crossing and its common mode stays within 0.234 to 0.264 V at every crossing. The bench ``ctle`` holds the same rows with the samplers clocked on its outputs (section CTLE). The lane bench at ss_hot with fast passives carried PRBS7 without error with an eye of 135.5 mV and 0.781 UI and a model eye 1.073 times the transistor eye (``signoff sim signoff/ermin.toml lane --corner ss_hot --at rterm=120 --at rscale=0.85 --at cscale=0.90`` on commit ebbf6d0, the 5 ps deck, 62,373 Newton iterations), where the first CTLE had left 45.4 mV and 0.438 UI. The same command on commit 3683c22, whose CTLE had 700 Ω second-stage loads, gave 149.4 mV and 0.797 UI. That deck's clocks come about 10 ps late, so its sampling points, 0.153 and 0.155 UI, are not judged. The same command also ran the wire-doubled case, which carried PRBS7 without error with 135.5 mV and 0.781 UI, and the 10 Gb/s case, whose characterisation stopped because the data path of 840.65 ps lay outside the path deck's window of four clock periods, 800 ps at that rate. The specification binds 10 Gb/s at tt only. The sampler figures of the table come from the present CTLE too (below).

The sampler's rows come from the present cells, without the sampler's calibration and pass devices and with the CTLE that holds its output common mode and calibrates itself. The block deck ``sampler.sp`` folds its resolve time into one clock period, so a sampler that missed a 30 mV edge and toggled 30 ps after the next one would read 30 ps there. The resolve time now comes from the sampler bench's own deck, which counts to the first crossing of q after each edge and feeds both samplers from the CTLE of the crossing through the test input in series, so each crossing also sets the samplers' common mode. The sampler resolves 30 mV within 39.24 ps at every crossing, at a common mode of 0.236 to 0.265 V, and at ff, 85 °C and slow passives, where the first CTLE reached 0.326 V, the present CTLE gives 0.2635 V. The deck's 2 ps step leaves the resolve time within 0.05 ps of a converged run at ss_hot (section Sampler resolve time), and it was not refined at the crossings.

The sampler's trim capacitors scale with cscale, so its trim range follows the passives. Without the pass devices the full trim moves the threshold by +58.3 / −60.7 mV at tt and at ss_cold, past the ±60 mV ramp that the block deck had, so its ramps now span ±80 mV at 1 mV a period. The trim spans ±47.5 mV (+46.3 / −48.7) at ff_cold, the least of the four locked corners run, ±48.5 mV at ff, 0.665 V and 85 °C, the least of the crossings, and ±70.5 mV (+69.3 / −71.7) at ss, 0.735 V and −20 °C, the most, all inside the ramp and beyond the planned ±45 mV. The block deck still holds its inputs at 0.25 V through 600 Ω, not at the CTLE's common mode.

The resolve and common-mode rows come from ``build/venv/bin/python benches/crossed_corners.py --workers 4 --locked --blocks sampler_resolve`` on commit ebbf6d0 (schematic), the present CTLE and sampler, whose decks took 452 CPU seconds, 33 to 61 a deck, with four decks at once and nothing else of ours on the machine. The trim rows come from ``--blocks sampler`` on commit 54eaa35, whose sampler cell is the present one and whose CTLE had 700 Ω second-stage loads, and its decks took 63 to 75 CPU seconds a trim deck with up to ten other runs on the machine. The tt figure comes from ``python3 benches/spice.py tt benches/blocks/sampler.sp ermin_sampler ermin_deser`` on commit 33de15e, 165 CPU seconds.

The DESER deck found no operating point at ss, 0.735 V and −20 °C, because its transient start ended in NaN on the clock and data drivers (``doc/notes/deser_crossed_operating_point.rst``). The deck now carries the 10 GΩ node shunts of the sampler deck itself. The table's DESER figures at that crossing come from a run with them, and the other DESER figures from the deck without them. At ss_cold the shunts moved no figure of the table and raised the DESER power by 0.01 µW.

Accuracy
~~~~~~~~

We ran each timing deck once more at ss, 85 °C and fast passives with half its maximum step and ``chgtol`` 1e-16 C (``--refined``).

.. list-table:: Refined runs at ss, 85 °C and fast passives, schematic
   :header-rows: 1

   * - Figure
     - Plain
     - Refined
   * - BIAS settling to 2% (ns)
     - 0.3723
     - 0.3719
   * - CTLE eye height (mV) / width (UI)
     - 42.3 / 0.359
     - 43.0 / 0.359
   * - DELAY LINE data tap range (ps)
     - 388.85
     - 389.15
   * - DELAY LINE top-bit carry on ckd (ps)
     - 1.13
     - 1.15
   * - DESKEW range (ps)
     - 90.79
     - 90.87
   * - SAMPLER resolve 30 mV (ps)
     - 40.828
     - 40.829
   * - ck to ckd at codes 0 (ps)
     - 786.96
     - 785.65
   * - CLKRX crossing-point duty error (ps)
     - −0.092
     - −0.098
   * - CLKGATE shortest pulse as its enable toggles (ps)
     - 129.00
     - 129.75
   * - DESER setup margin (ps) / byte clock to data (ps)
     - 80 to 100 / 27.234
     - 80 to 100 / 27.225

Every timing figure above lies within 0.3 ps of its refined run, except the clock path's delay from ck to ckd, which the plain run places 1.3 ps late, and the clock gate's shortest pulse, which it gives 0.75 ps short. The eye height lies within 0.7 mV. At ss_hot the refined eye is 80.9 mV and 0.61 UI against 81.5 mV and 0.61 UI.

Runs and cost
~~~~~~~~~~~~~

The table comes from ``make crossed-corners`` (``build/venv/bin/python benches/crossed_corners.py --workers 2 --locked``) on the working tree over commit b163fe6, whose block decks and script trims are those of commit c7a0c0e, except the CTLE rows, whose run the paragraph above names, the DESER figures at ss, 0.735 V and −20 °C, whose runs follow, and the sampler rows, whose run the results above name. Its decks took 7266 CPU seconds, 4188 at the crossings and 3078 at the four locked corners, with the failed DESER run at ss, 0.735 V and −20 °C not counted. The DESER runs with node shunts at that crossing and at ss_cold (``--only ss_cold_high_supply ss_cold --blocks deser``, commit 75763c9) took 276 and 241 CPU seconds. The CTLE eye deck (``--blocks ctle_eye``, commit df62402) took 9 to 12 CPU seconds a corner, 107 over all ten. The refined runs (``--only ss_hot_fast_passives --refined``, with ``--blocks`` naming one to four decks a run, on commits 75763c9 and df62402, which run the same decks) took 1381 CPU seconds, and the refined eye at ss_hot took 20 more. The plain runs at the crossings cost 4529 CPU seconds (75 minutes) in all. CPU time on this machine varies with its load, so these figures are a guide to cost and not a stable measure.

Power at tt
-----------

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
     - Budget (mW)
     - Deck
   * - BIAS
     - 0.010
     - 0.1
     - bias.sp
   * - data CTLE
     - 1.10
     - 2.4
     - ctle_ac.sp
   * - clock CTLE (same cell as the data CTLE)
     - 1.10
     - 3.0 with CLKRX
     - ctle_ac.sp
   * - CLKRX
     - 0.50
     - 3.0 with the clock CTLE
     - clkpath.sp
   * - CLKGATE, DELAY LINE, two DESKEWs
     - 0.68
     - 2.5
     - clkpath.sp
   * - four samplers
     - 0.048
     - 0.4
     - sampler.sp
   * - data DESER and DIV
     - 0.035
     - 1.0
     - deser.sp

The rows above come from the first lane's block decks. In the sign-off run of commit e42deae the whole lane drew 3.53 mW in the data state at tt (0.441 pJ/bit, schematic), with the tap gates closing the edge tap in DATA. With the edge samplers and the edge DESER voting through the whole 144-bit payload it drew 3.97 mW (0.496 pJ/bit, ``signoff sim signoff/ermin.toml lane --corner tt``, 5 ps step), so the edge half of the sampling path costs about 0.44 mW while it runs. The first lane, without tap gates and with the lighter delay-line pull-ups, drew 3.64 mW (0.455 pJ/bit).

Logic and model
---------------

The logic's ports, registers and burst timing are in ``doc/logic.rst``, the model in ``doc/model.rst``, and the logic bench's cases with their verdicts in ``doc/verification.rst``.

.. list-table:: Model bench, model, 500 bursts of 4 kB in 10 ms under the supply ramp and temperature sweep, the clean-clone run of commit ebbf6d0 (``python3 benches/model.py``) on the RTL with edge votes over 16 words of DATA and 12 codes a burst
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Specification
   * - worst sampling point from the eye centre (UI)
     - 0.064
     - 0.084
     - 0.062
     - 0.065
     - 0.067
     - at most 0.1
   * - payload errors
     - 0
     - 0
     - 0
     - 0
     - 0
     -
   * - CPU minutes under CI's load, characterisation included
     - 9.0
     - 8.1
     - 8.0
     - 8.9
     - 8.9
     - budget 48.3 over five, 1.27 of the tt lane deck's 38.0

Each run simulated 65,536,000 bits. The error-rate estimate with 1 ps rms jitter and 2 mV rms noise is 4.6e-8 at every corner, the 95 % bound for no error seen over those bits. Each run characterised its corner in full, which took 409 to 463 of its CPU seconds, and the five runs took 42.9 CPU minutes, 1.13 of the tt lane deck's CPU time in the same run, against the budget's 1.27. With the present CTLE and 8 codes a burst the clean-clone run of commit 8e36c8c left 0.086, 0.100, 0.106, 0.071 and 0.075 UI, and 12 codes follow the supply ramp more closely. Drift runs with 12 codes and seeds 2 to 4 on the ss_cold parameters of commit 8e36c8c, whose cells are those of this run, gave 0.091 to 0.095 UI, so the row holds there by about the spread between seeds (note "Tracking too slow for the supply ramp, then too fast to sit still", section Loop gain for the present CTLE). The earlier loop, with the sync byte's votes alone, ended at 0.104 to 0.205 UI in the sign-off run of commit e42deae.

The planted circuit fault ``delayline_edge_varactor_flavour`` puts every varactor cell of the delay line's edge tap on the lvt flavour of the chain's own stage devices, where the data tap's are slvt. Their channels form only when the node rises past the higher threshold, so each edge code adds 12 to 16% less delay than two data codes, against 0.1% clean (edge code 256 against data code 512 and 511 against 1023 in the model parameters of the fault's run below). The model takes the shorter edge table from its line deck. The logic sets the data code to E1 + E2, so as tracking follows the supply ramp and the temperature sweep, the data clock moves further than the edges. In the fault's run inside the clean-clone CI of commit 869ced5, where sign-off applies the patch to a copy and reruns bench ``model`` at each corner (characterised on schematic decks and run on the model), the worst sampling error was 0.2101 UI at tt, 0.1879 at ss_cold, 0.1091 at ss_hot, 0.1855 at ff_cold and 0.1293 at ff_hot, against 0.0624 to 0.0844 UI clean, so ``sampling_point`` fails at every corner. One lane failed in training at tt and three at ss_cold and ss_hot, and the ss_hot figure of its one trained lane lies 0.009 UI over the limit. ``python3 benches/model.py --corner C`` on a patched copy of commit 45c95aa gave the same figures. The five runs took 1,338 CPU seconds in that CI run, 1.16 of its tt lane deck. The candidates set aside are in the note "Planted circuit faults that the design followed".

ERMIN receive lane datasheet
============================

ERMIN receives one data lane and the forwarded clock lane of a source-synchronous, D-PHY-style link at 8 Gb/s. The clock arrives at 4 GHz, both of its edges sample data, and the byte clock is 1 GHz. Every block is a hand-written SPICE subcircuit on ASAP7 at 0.7 V ±5% from -20 to 85 °C, simulated pre-layout with an estimated 0.15 fF wire load on every local net. All figures here come from schematic simulations in ngspice. Nothing has been extracted, because nothing analog is drawn on ASAP7.

Lane
----

.. list-table:: Lane bench at each corner, schematic, sign-off run of commit e42deae
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Specification
   * - PRBS7 errors after sync (bits)
     - 0
     - 0
     - 0
     - no figure
     - no figure
     - at most 0
   * - bits compared after sync
     - 144
     - 144
     - 144
     - no figure
     - no figure
     - at least 127
   * - eye height, least opening over the central 0.40 UI (mV)
     - 138.4
     - 117.5
     - 87.8
     - no figure
     - no figure
     - at least 40 at ss
   * - eye width at ±20 mV (UI)
     - 0.734
     - 0.688
     - 0.688
     - no figure
     - no figure
     - at least 0.40 at ss
   * - best eye height at one phase (mV)
     - 187.5
     - 173.6
     - 114.7
     - no figure
     - no figure
     - 
   * - energy per bit, data state (pJ/bit)
     - 0.441
     - 0.306
     - 0.363
     - no figure
     - no figure
     - at most 1.7 at tt
   * - lane power, data state (mW)
     - 3.53
     - 2.45
     - 2.91
     - no figure
     - no figure
     - 
   * - LP power before the burst (% of data state)
     - 0.053
     - 0.100
     - 0.177
     - no figure
     - no figure
     - 
   * - LP power after the burst (% of data state)
     - 0.028
     - 0.048
     - 0.135
     - no figure
     - no figure
     - 
   * - LP power, worse of the two (%)
     - 0.053
     - 0.100
     - 0.177
     - no figure
     - no figure
     - at most 5
   * - model eye over transistor eye
     - 1.000
     - 1.003
     - 0.978
     - no figure
     - no figure
     - 0.8 to 1.2
   * - narrowest pulse on gck, gckb, ckd, ckdb, cke, ckeb (ps)
     - 118.8
     - 118.8
     - 119.4
     - no figure
     - no figure
     - 
   * - ckd edges before the first bclk rise
     - 2
     - 2
     - 2
     - no figure
     - no figure
     - 
   * - byte phase spread of DIV and both DESERs (ps)
     - 7.5
     - 8.2
     - 9.5
     - no figure
     - no figure
     - 
   * - narrowest byte-clock high / low pulse (ps)
     - 500.2 / 499.5
     - 499.9 / 499.9
     - 499.4 / 499.8
     - no figure
     - no figure
     - 
   * - early / late votes in the sync window
     - 2 / 1
     - 2 / 1
     - 2 / 1
     - no figure
     - no figure
     - 
   * - sampler aperture delay (ps)
     - 9.1
     - 12.7
     - 14.3
     - no figure
     - no figure
     - 
   * - delay line range from the code table (ps)
     - 355
     - 363
     - 389
     - no figure
     - no figure
     - 
   * - simulated time (ns) / time points
     - 75.6 / 42217
     - 75.6 / 42217
     - 75.6 / 42591
     - 
     - 
     - 
   * - CPU minutes of the lane bench
     - 34.2
     - 36.3
     - 40.9
     - 
     - 
     - budget 20 at tt, 40 slowest

At ff_cold the timing run stopped at 0.845 ns and at ff_hot the lane deck at 32.8 ns, each with a collapsed ngspice time step at the data pad, so those corners give no lane figure (``doc/notes/lane_breakpoints.rst``). Every figure comes from ``signoff run signoff/ermin.toml`` (bench ``lane``) as ``.ci/run`` ran it in a clean clone. The eye height is the least opening over the central 0.40 UI and the width the longest run of phases with ones above +20 mV and zeros below −20 mV, so a 40 mV by 0.40 UI window must fit. The model eye is the C++ model's eye at the sampler input for the same bits, from parameters that the same run characterised at the corner.

.. list-table:: Stretch runs of the same sign-off run, schematic
   :header-rows: 1

   * - Run
     - Errors in 144 bits
     - Eye height (mV)
     - Eye width (UI)
     - Model over transistor eye
     - CPU minutes
   * - tt at 10 Gb/s
     - 0
     - 108.9
     - 0.672
     - 0.995
     - 33.7
   * - ss_cold, wire loads doubled
     - 0
     - 116.5
     - 0.688
     - 1.049
     - 34.0
   * - ss_hot, wire loads doubled
     - 0
     - 87.0
     - 0.688
     - 1.017
     - 36.4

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
     - 1566
     - 1079
     - 1325
     - 1845
     - 2291
     - ctle_ac.sp
   * - CTLE
     - boost from DC to 4 GHz (dB)
     - 9.5
     - 10.4
     - 7.3
     - 10.8
     - 7.6
     - ctle_ac.sp
   * - CTLE
     - output common mode (V)
     - 0.252
     - 0.206
     - 0.243
     - 0.254
     - 0.297
     - ctle_ac.sp
   * - CTLE
     - PRBS7 eye through the channel, height (mV) / width (UI)
     - 181 / 0.89
     - 170 / 0.83
     - 112 / 0.92
     - 213 / 0.86
     - 140 / 0.86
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

The rows of the table above come from the first lane's block decks. The delay line and the deskew have changed since (heavier slots and pull-ups in the line, per-phase trims in the deskew), and their present figures are in the two sections below. Neither has been swept over every code, and the sampler trim has not been run over mismatch seeds, because the delayline and offset benches are not built yet. The sampler's trim range at ff_cold (±39 mV) falls short of the planned ±45 mV.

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

The phase-skew bench runs the data tap's clock path as in the lane: CLKRX from a 4 GHz source through 50 Ω, CLKGATE, the DELAY LINE at data code 256 and the data DESKEW at code 32, with the clock inputs of a sampler, the DESER and the divider on ckd and their copies on ckdb. Every device of those four cells gets its own ``delvtrand``, drawn from a normal distribution of σ = 25 mV/√nfin with a fixed seed. After the gate opens, the trims step through trimck 17 to 31 and then trimckb 17 to 31, each against the other at 16, and the bench takes the pair whose skew lies nearest zero. The skew is the time from a rising ckd edge to the next rising ckdb edge less 125 ps. The deck is ``benches/blocks/phase_skew.py`` on the schematic, run as ``python3 benches/blocks/phase_skew.py CORNER`` with seeds 1 to 4, on the cells of commit f2590ec (before the delay line's pull-ups grew to 4 fins).

.. list-table:: Data tap ckd to ckdb skew over mismatch seeds, schematic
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
     - 2.29
     - 17
     - 16
     - 0.76
     - 1.52
   * - tt
     - 2
     - 8.46
     - 22
     - 16
     - -0.47
     - 1.45
   * - tt
     - 3
     - -8.11
     - 16
     - 22
     - 0.76
     - 1.40
   * - tt
     - 4
     - 15.06
     - 26
     - 16
     - -0.15
     - 1.47
   * - ss_hot
     - 1
     - -0.54
     - 16
     - 16
     - -0.54
     - 1.61
   * - ss_hot
     - 2
     - 12.30
     - 24
     - 16
     - -0.68
     - 1.49
   * - ss_hot
     - 3
     - -14.34
     - 16
     - 26
     - -0.46
     - 1.16
   * - ss_hot
     - 4
     - 23.36
     - 31
     - 16
     - 1.65
     - not nulled

At tt the four seeds skew ckdb by −8.1 to +15.1 ps, and one trim moved up from 16 brings each within 0.8 ps, inside one trim step. At ss_hot seeds 1 to 3 skew by −14.3 to +12.3 ps and trim to within 0.7 ps. Seed 4 skews by 23.4 ps at ss_hot, and trimck at 31 against trimckb at 16 still leaves 1.65 ps, so the bench stops on it. Lowering trimckb below 16 at the same time would null it, since the trims span about ±24 ps each, but the bench sweeps only one trim upward from 16. The tt run took 2209 CPU seconds for the four seeds, and the ss_hot runs 716 s for seeds 1 and 2.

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

The rows above come from the first lane's block decks. In the sign-off run of commit e42deae the whole lane drew 3.53 mW in the data state at tt (0.441 pJ/bit, schematic), with the tap gates closing the edge tap in DATA. The first lane, without tap gates and with the lighter delay-line pull-ups, drew 3.64 mW (0.455 pJ/bit).

Logic and model
---------------

The logic's ports, registers and burst timing are in ``doc/logic.rst``, the model in ``doc/model.rst``, and the logic bench's cases with their verdicts in ``doc/verification.rst``.

.. list-table:: Model bench in the sign-off run of commit e42deae, model, 500 bursts of 4 kB in 10 ms under the supply ramp and temperature sweep
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Specification
   * - worst sampling point from the eye centre (UI)
     - 0.122
     - 0.205
     - 0.197
     - 0.117
     - 0.104
     - at most 0.1
   * - bits simulated
     - 65,536,000
     - 65,536,000
     - 65,536,000
     - 65,536,000
     - 65,536,000
     - at least 10,000,000
   * - payload errors
     - 0
     - 0
     - 0
     - 0
     - 0
     -
   * - error-rate estimate, 1 ps rms jitter and 2 mV rms noise (three errors over the bits, the 95% bound for none seen)
     - 4.6e-8
     - 4.6e-8
     - 4.6e-8
     - 4.6e-8
     - 4.6e-8
     -
   * - CPU minutes, characterisation included
     - 4.2
     - 3.7
     - 3.7
     - 4.3
     - 3.6
     - budget 5

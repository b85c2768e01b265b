ERMIN receive lane datasheet
============================

ERMIN receives one data lane and the forwarded clock lane of a source-synchronous, D-PHY-style link at 8 Gb/s. The clock arrives at 4 GHz, both of its edges sample data, and the byte clock is 1 GHz. Every block is a hand-written SPICE subcircuit on ASAP7 at 0.7 V ±5% from -20 to 85 °C, simulated pre-layout with an estimated 0.15 fF wire load on every local net. All figures here come from schematic simulations in ngspice. Nothing has been extracted, because nothing analog is drawn on ASAP7.

Lane
----

.. list-table:: Lane bench at each corner, schematic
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
     - 0
     - no figure
     - at most 0
   * - bits compared after sync
     - 160
     - 160
     - 160
     - 160
     - no figure
     - at least 127
   * - eye height at the sampler input (mV)
     - 188.1
     - 172.3
     - 113.5
     - 228.1
     - no figure
     - at least 40 at ss
   * - eye width at the sampler input (UI)
     - 0.891
     - 0.844
     - 0.922
     - 0.906
     - no figure
     - at least 0.40 at ss
   * - energy per bit, data state (pJ/bit)
     - 0.455
     - 0.315
     - 0.369
     - 0.548
     - no figure
     - at most 1.7 at tt
   * - lane power, data state (mW)
     - 3.64
     - 2.52
     - 2.95
     - 4.38
     - no figure
     - 
   * - STOP power against data state (%)
     - 0.155
     - 0.253
     - 0.298
     - 0.084
     - no figure
     - at most 5
   * - sampler aperture delay (ps)
     - 9.1
     - 12.7
     - 14.3
     - 8.4
     - 7.8
     - 
   * - delay line range from the code table (ps)
     - 438
     - 447
     - 478
     - 423
     - 448
     - 
   * - early votes in the sync window
     - 2
     - 2
     - 2
     - 2
     - no figure
     - 
   * - late votes in the sync window
     - 1
     - 1
     - 1
     - 1
     - no figure
     - 
   * - narrowest byte-clock high pulse (ps)
     - 500
     - 500
     - 499
     - 500
     - no figure
     - 
   * - narrowest byte-clock low pulse (ps)
     - 500
     - 500
     - 500
     - 500
     - no figure
     - 

The ff_hot lane deck stopped at 57.8 ns with a collapsed ngspice time step at the data pad, so it gives no lane figure. Every figure comes from ``signoff run signoff/ermin.toml`` (bench ``lane``).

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
   * - ``bias_en ctle_en clkrx_en``
     - in
     - REQUEST enables of BIAS, both CTLEs and CLKRX
   * - ``clkterm_en term_en``
     - in
     - clock-lane termination (REQUEST) and data-lane termination (ENTRY)
   * - ``gate_en``
     - in
     - clock gate, opened 40 ns after REQUEST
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

The delay line and the deskew were simulated at their carry codes and at both ends, not at every code, and the trim at a handful of codes. The full sweeps belong to the delayline and offset benches, which are not built yet. The delay line's steps stay under the 2 ps design target at the corners run, but its 127 to 128 carry at ff_cold is only 0.135 ps, and its trim range at ff_cold falls short of the planned ±45 mV.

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

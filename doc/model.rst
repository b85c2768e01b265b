Receive-path model
==================

The model in ``model/`` stands for the channel and the receive path of four data lanes and the
clock lane, so that the logic can be trained and run for milliseconds where the transistor lane
runs for nanoseconds. It is C++17 in namespace ``ermin`` and has two parts. ``Link`` is the
linear path from the transmitter to the sampler input, a waveform in and a waveform out, which the
IBIS-AMI wrapper will call. ``Receiver`` turns the bytes sent on each lane into the data and edge
bytes that the DESERs deliver, once per byte-clock period, which the Verilator bench will call.
Every figure it uses is read from ``model_parameters.txt``, which ``benches/characterise.py``
writes from block decks at the corner of the run.

Channel and CTLE
----------------

The channel is the coupled RLGC pair of ``doc/channel.rst`` with the same constants and the same
equations: skin-effect series impedance, a Djordjevic-Sarkar dielectric, odd-mode ABCD matrices
of the board, connector and flex, and the loss factor found by bisection so that the line alone
loses 14 dB at 4 GHz. The pads add 200 fF on every pin. The transmitter is a 50 Ω source per line,
and the receiver loads the pads with its measured differential resistance and capacitance
(C_comp), so the pad voltage is

.. math::

   H_{pad}(f) = \frac{1}{A + Z_s C}

for the odd-mode ABCD matrix of pads, line, pads and receiver in cascade. The CTLE is a fit of its
AC response from the pads to the sampler input, with the measured sampler input capacitance as
its load,

.. math::

   H_{ctle}(f) = K \frac{1 + jf/f_z}{(1 + jf/f_{p1})(1 + jf/f_{p2})(1 + jf/f_{p3})} .

The response to one bit of the bench transmitter (125 ps with 41.7 ps linear edges, ±0.4 V open
circuit) is the inverse transform of H_pad H_ctle times the bit's spectrum, on 16384 points at
1/32 UI. The eye height is taken from it in the way the lane bench takes its own, by folding a
whole PRBS7 period on the bits and keeping the best of 32 phases.

Clock-to-data timing
--------------------

The forwarded clock leaves the transmitter rising at the centre of even bits, so sample j (even on
``ckd``, odd on ``ckdb``) takes its input at

.. math::

   t_j = (j + \tfrac{1}{2})\,\mathrm{UI} + D_{clk} + P (1 + k_{pV}\Delta V + k_{pT}\Delta T)
         + [L(code) + S(deskew) - S(32)] (1 + k_{rV}\Delta V + k_{rT}\Delta T)
         + t_{trim} \pm \tfrac{1}{2}\delta_{phase} + t_{aperture} + \text{jitter}

against the start of transmitted bit j. D_clk is the channel's delay to the pad crossing of the
clock, which the model computes from the same channel. P is the measured path from that crossing
to ``ckd`` (or ``cke``) at code 0, deskew 32 and trims 16. It is the clock CTLE and CLKRX up to ``ck``
(``model_clock.sp``) and then the lane's own clock gate, delay line, tap gate, deskew and per-phase
trim into the clock inputs of the samplers, DESERs and divider (``model_path.sp``). L and S are the
code tables, interpolated between the characterised codes, and they add only the change from code 0
and from deskew 32, so no stage is counted twice.
The odd phase adds the measured systematic spacing error, and δ_phase is drawn once per lane from
the seed, independently for the data and edge pairs. Each data lane's own skew (0, +18, −25 and
+30 ps) shifts its bits.

Samplers and DESER
------------------

A sampler decides on its input at t_j plus 2 mV rms noise against a threshold of its own offset
(drawn from the seed) and its trim, ``step × magnitude`` with bit 4 set lowering the threshold.
With ``cal`` asserted its input is zero. An overdrive so small that the resolve time
``t_30mV + τ ln(30 mV/|v|)`` passes one UI gives a random decision, because the DESER takes even
bits half a ``ckd`` period after the sampling edge. In ``analog/ermin_deser.sp`` the even sampler's
output feeds ``de`` and reaches ``d0``, ``d2``, ``d4`` and ``d6``, the odd one reaches ``d1``, ``d3``,
``d5`` and ``d7``, and ``d0`` is the oldest bit, so the model's byte n holds samples 8n to 8n + 7 with sample
8n on ``ckd``. Bytes leave a fixed number of byte periods after their bits were sent, enough for
the longest clock path at the longest codes, and the sync aligner finds the bit offset as it must
on the transistor lane.

The sampler input is the sum of the pulse response over every bit still within its reach, each
bit at ±1, linearly interpolated between the pulse's samples at 1/32 UI. All bits share one
fraction of a sample, so the sum needs the pulse at one of the 32 sample phases of a UI and at the
next sample. The receiver tables these sums once, for every pattern of eight bits at each phase
and each group of eight UI of the pulse (35 groups at tt, 4.6 MB), and a sample then costs one
lookup per group. The four sampling instants of a lane are kept until its codes, its phase skews,
the clock shift or the conditions change, so ``set_conditions`` may be called every burst at no cost. The tables
change only the order of the additions, and the resolve-time test became an overdrive limit worked
out once, so a seed gives the same bytes as before except for a decision within rounding of its threshold
or of that limit. A comparison program sent 20,000 PRBS7 bytes through each lane at data code 946 with
``tests/cases/model_parameters_tt.txt``, seed 1 and the supply and temperature moved every 1,000
bytes, and the 80,000 data and edge byte pairs of the receiver as first written and of this one
were identical.

Interface
---------

.. list-table:: ``model/ermin_model.h``
   :header-rows: 1

   * - Call
     - Use
   * - ``load_parameters(path)``
     - reads ``name = value`` lines, throws on a missing, unknown, repeated or garbled line, and takes the four supply and temperature coefficients all or none
   * - ``Link(parameters)``
     - ``channel(f)``, ``ctle(f)``, ``pulse()``, ``impulse_response(step, count)``, ``filter(impulse, wave)``
   * - ``Receiver(parameters, lane_skew_ps, seed)``
     - draws each lane's phase skews and sampler offsets from the seed
   * - ``set_conditions({vdd, temperature})``
     - moves every clock path by its coefficients, and throws for a file without them unless the conditions stay at the file's own
   * - ``set_phase_skew(lane, data_ps, edge_ps)``
     - replaces the lane's drawn skews, odd phase minus even phase, of the data pair and the edge pair
   * - ``set_clock_shift_ps(shift)``
     - adds a delay to the whole clock path, both taps of every lane, for a drift that a bench plays
   * - ``byte(lane, codes, sent, &data, &edge, undriven)``
     - eight bits in, bit 0 first, data and edge bytes out. Bits set in ``undriven`` (0 unless given) carry no HS drive, as in LP-00, and reach the sampler as a differential zero
   * - ``sampling_error_ui(lane, codes)``
     - signed offset of the worse data phase from its eye centre in UI, without jitter, positive when the sampling instant is late
   * - ``input_v(lane, time)``
     - sampler input from the bits sent so far, as the samplers see it before noise
   * - ``eye_height_mv()``, ``bits()``, ``instant_updates()``
     - PRBS7 eye at the sampler input, data bits decided so far, and how often ``byte`` has worked out a lane's sampling instants

A phase skew moves the odd phase by half of it later and the even phase by half earlier, and it
must lie within one UI. ``sampling_error_ui`` returns the phase with the larger magnitude, and the
even one of two equal ones. ``LaneCodes`` holds ``coded`` (0 to 1023), ``codee`` (0 to 511), the data
and edge deskew codes, four per-phase trims (data even, data odd, edge even, edge odd, mid code 16)
and four sampler trims in the same order. ``make -C model`` builds ``build/model/libermin_model.a``,
the shared ``libermin_model.so`` for the IBIS-AMI wrapper, the test program and ``ermin_eye``,
which prints a parameter file's figures and, with ``--errors``, sends PRBS7 through all four lanes
at centred codes. With ``--wave BITS OUT`` it writes the sampler input for a file of bits, and with
``--pulse OUT`` the pulse response, as the comparison below describes. ``make -C model test`` runs the tests against both libraries.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameters
     - Source
   * - ``receiver_resistance_ohm``, ``receiver_capacitance_ff``, ``ctle_*``
     - AC of TERM, BIAS and the data CTLE from the pads (``model_ctle.sp``)
   * - ``sampler_aperture_ps``, ``sampler_trim_step_mv``, ``sampler_resolve_ps``, ``sampler_regeneration_ps``, ``sampler_input_ff``
     - sampler with its clock driver and DESER load (``model_sampler.sp``): a step moved 2 ps a cycle, ramps at trim ±15, resolve at 30 mV and 3 mV, AC at 4 GHz
   * - ``clock_data_ps``, ``clock_edge_ps``, ``clock_spacing_*``
     - forwarded clock through the channel, TERM, CTLE and CLKRX to ``ck`` (``model_clock.sp``), plus ``ck`` and ``ckb`` to the four sampling clocks in the lane subcircuit itself at codes 0, deskews 32 and trims 16 (``model_path.sp``)
   * - ``line_data_ps_at_*``, ``line_edge_ps_at_*``
     - both taps at three codes each, less code 0 (``model_line.sp``)
   * - ``deskew_ps_at_*``, ``phase_trim_*_step_ps``
     - deskew at five codes less code 32, and each phase's trim at codes 0 and 31 for its mean step (``model_deskew.sp``)
   * - ``path_per_v``, ``path_per_c``
     - the clock deck again with the supply moved 5% or the temperature 30 °C toward the middle of its range, and the path scaled by the moved line at code 0 and deskew at mid range
   * - ``range_per_v``, ``range_per_c``
     - the line and deskew decks moved in the same way
   * - ``sampler_noise_mv``, ``jitter_ps``
     - stated, 2 mV rms and 1 ps rms, the assumptions of every error-rate estimate
   * - ``sampler_offset_sigma_mv``, ``phase_skew_sigma_ps``
     - stated for now, 12.5 mV from σ(Vth) = 25 mV/√nfin on the input pair and 9.1 ps rms of the three data-tap mismatch seeds at tt, until the offset and delayline benches give them

Characterisation
----------------

``python3 benches/characterise.py --corner CORNER`` runs thirteen transient decks two at a time and then the CTLE's AC deck, in
``build/dev/model/characterise_CORNER``. With ``--held`` it leaves out the eight decks at a moved
supply or temperature and writes no coefficients, for the lane bench, whose training holds the
corner's supply and temperature (``ermin_logic_bench --drift --hold``). Under signoff it reads ``$SIGNOFF_DIR``,
``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``, ``$SIGNOFF_VDD``, ``$SIGNOFF_TEMP`` and
``$SIGNOFF_BITRATE`` instead. It writes ``model_parameters.txt`` into the run folder and prints
every parameter, the fit errors, its CPU time with that of each deck (``deck_cpu_s_*``), the Newton
iterations and time points of each deck that reports them (``deck_newton_iterations_*``,
``deck_time_points_*``) and the model's figures. Each deck runs in a worker process of its own, one deck at a time, so that its
CPU time can be told apart. Nothing is cached. A per-phase trim that adds no delay across its
range stops the characterisation.

.. list-table:: ``python3 benches/model.py --corner tt`` (characterisation and drift run), schematic decks and model
   :header-rows: 1

   * - Figure
     - tt
   * - CTLE fit, largest error 10 MHz to 20 GHz (dB / degrees)
     - 0.13 / 0.93
   * - CTLE gain, zero, poles (GHz)
     - 0.703, 0.714, 2.51 / 44 / 269
   * - receiver input, differential (Ω / fF)
     - 101.6 / 1.46
   * - sampler aperture, resolve at 30 mV, τ (ps)
     - 11.1, 29.9, 1.76
   * - sampler trim step (mV), input capacitance (fF)
     - 3.33, 0.61
   * - clock path to ``ckd`` at code 0 (ps)
     - 743.9
   * - data tap range at code 1023, deskew range (ps)
     - 439.0, 81.5
   * - path and range per volt (fraction)
     - −1.88, −0.87
   * - path and range per °C (fraction)
     - 0.00088, 0.00064
   * - per-phase trim step, even and odd (ps)
     - 1.551, 1.551
   * - model eye height at the sampler input (mV)
     - 193.4
   * - lane eye height, schematic, lane bench of the sign-off run in the README (mV)
     - 188.1
   * - model over lane
     - 1.03
   * - worst lane's sampling error at centred codes and trims, model (UI)
     - −0.006
   * - PRBS7 errors over four lanes at centred codes, model estimate (bits)
     - 0 in 1,048,576

The clock path grew from 694.6 to 743.9 ps and the deskew range from 80.6 to 81.5 ps when the trim
varactors went into ``ermin_deskew``. The two phases of the schematic cell are alike, so their
steps agree. The error counts and sampling errors come from
``build/model/ermin_eye model_parameters.txt --errors``, run again on that characterisation's
parameter file once ``ermin_eye`` searched the trims, with 1 ps rms jitter and 2 mV rms noise, one
data code for all lanes and, for each lane, the odd data trim and deskew that bring its worse data
phase nearest the centre. They are estimates from the model and prove no error rate. With the trims
left at mid code, as the bench's own run of ``ermin_eye`` still had them, the drawn data-pair skew of
17.6 ps (seed 1) left lane 1 0.073 UI off.
The deskew deck alone at ff_cold, run through ``simulate`` of ``benches/characterise.py``, gives
a mean step of 1.526 ps for both phases, 24.7 ps below code 16 and 22.6 ps above it.

.. list-table:: CPU seconds a deck, ``benches/characterise.py --corner tt`` on the shared machine
   :header-rows: 1

   * - Deck (runs)
     - before
     - now
     - change
   * - ``model_line.sp`` (5, now 3)
     - 91.7
     - 59.4
     - three codes a tap, as the quarter codes lay within 0.02 ps of a straight line
   * - ``model_line.sp``, supply and temperature moved (1 each)
     - 27.2, 23.4
     - 22.5, 27.2
     -
   * - ``model_sampler.sp``
     - 25.5
     - 25.6
     - the run with the lowered threshold stops at 6 ns, not 10 ns
   * - ``model_deskew.sp`` (6, now 7)
     - 16.4
     - 25.4
     - a seventh run takes both ends of each phase's trim
   * - ``model_deskew.sp``, supply and temperature moved (3 each)
     - 9.0, 10.2
     - 9.3, 10.7
     -
   * - ``model_clock.sp``, nominal, supply and temperature moved
     - 7.0, 6.8, 7.2
     - 7.2, 9.4, 9.1
     -
   * - ``model_ctle.sp``
     - 0.06
     - 0.04
     -
   * - all decks
     - 224.8
     - 206.0
     -

The column before ran the decks as they were. ``ermin_clkgate`` changed between the two runs and moved
the clock path by 0.01 ps, and every other cell was the same. The load of the
other work on the machine moved the CPU time of the same deck by up to 40% between runs, so only
the line's two saved runs are a firm saving. The 10 ms drift run of the model bench then took
49.4 CPU s at tt (``ermin_logic_bench --drift --duration-ms 10`` on that characterisation's
parameters, 8.6 million lane-bytes), so the bench comes to about 260 CPU s at tt. The model bench
itself printed ``cpu_seconds = 304.4``, because it also built the logic binary for the corners to
share. At ss_cold, ``python3 benches/model.py --corner ss_cold`` gave 163.1 CPU s for the decks
(line 47.9, 13.7 and 17.8, deskew 22.5, 11.1 and 10.4, sampler 16.7, clock 6.5, 8.8 and 7.6) and a
trim step of 1.571 ps for both phases, and its 10 ms drift run took 51.3 CPU s when run again
alone, about 217 CPU s in all. We have not run ss_hot, where the decks took 205 to 242 CPU s
against 161 to 226 s at tt before.

Clock path on the lane's topology
---------------------------------

The fixed clock path came from three decks that each drove a block from copies of its neighbours,
and none of them held the tap gate that the lane puts between each delay-line tap and its deskew.
``model_path.sp`` now runs the lane subcircuit itself with a 4 GHz sine on the clock pads and a static
level on the data pads, every enable of the data state on and the dividers released. It measures from
``ck`` to each sampling clock, through the clock gate, delay line, tap gate, deskew and per-phase trim
into the clock inputs of the samplers, DESERs and divider and the dummy inverter on ``ckdb``, with the
lane's own wire loads. ``model_clock.sp`` gives the pads to ``ck``, where the real clock gate loads
``ck``. The fixed path is the sum of the two, and the line and deskew decks now give only the change
from code 0 and from deskew 32. The path deck runs at the corner only. For ``path_per_v`` and
``path_per_c`` the path is scaled by the relative change of the moved line and deskew decks, which lies
within 0.43 ps of two more path runs at every corner (the note "Clock path deck against a converged
run", section Moved supply and temperature without the path deck).

.. list-table:: ``PATH=build/venv/bin:$PATH signoff sim signoff/ermin.toml model --corner tt``, schematic decks and model, before on commit 7d41c35
   :header-rows: 1

   * - Figure
     - before
     - now
   * - pads to ``ck`` / ``gck`` (ps)
     - 11.53 to ``gck``
     - 2.33 to ``ck``
   * - clock gate, ``ck`` to ``gck`` (ps)
     - in the line above
     - 8.69
   * - delay line at code 0 to ``ckd0`` (ps)
     - 417.58
     - 417.33
   * - data tap gate, ``ckd0`` to ``ckd1`` (ps)
     - not characterised
     - 8.05
   * - deskew at 32, trims 16, into the clock inputs (ps)
     - 218.26
     - 218.18
   * - ``clock_data_ps`` / ``clock_edge_ps``
     - 647.37 / 647.37
     - 654.58 / 653.42
   * - ``clock_spacing_data_ps`` / ``clock_spacing_edge_ps``
     - −0.301 / −0.300
     - −0.238 / −0.264
   * - ``path_per_v`` / ``path_per_c``
     - −1.805 / 0.000842
     - −1.804 / 0.000837
   * - codes after training at −20 °C (``coded``, ``codee``, data deskews of lanes 0 to 3)
     - 689, 436, 29 41 7 50
     - 670, 428, 26 43 8 50
   * - codes at the end of the 10 ms drift run (``coded``, ``codee``)
     - 492, 160
     - 469, 150
   * - ``sampling_point`` (UI)
     - 0.0624
     - 0.0708
   * - characterisation (CPU seconds)
     - 229.7
     - 504.5

The tap gate adds 8.05 ps, and the data path gains 7.2 ps in all, because the accurate deck also places
the gate, line and deskew 0.1 to 0.5 ps earlier than the copies did. The data tap now lies 1.16 ps
after the edge tap, since ``ckd`` alone also drives the divider. The trained data code moved 19 codes
earlier, about 6.5 ps of the line at −20 °C, for the 7.2 ps added to the data path, and lane 0's data deskew moved
3 codes. The path deck places the sampling clocks about 1 ps late against a
converged run (the note "Clock path deck against a converged run"), which is the error the model
now carries in its fixed path.

.. list-table:: CPU seconds a deck in the same two runs, each alone but for the other designers' work
   :header-rows: 1

   * - Deck
     - before
     - now
   * - ``model_path.sp``, nominal, supply and temperature moved
     - not run
     - 105.4, 130.5, 98.8 (6,851, 6,482 and 6,147 Newton iterations)
   * - ``model_line.sp``, nominal, supply and temperature moved
     - 82.9, 26.3, 21.6
     - 51.0, 19.2, 18.8
   * - ``model_sampler.sp``
     - 31.8
     - 21.8
   * - ``model_deskew.sp``, nominal, supply and temperature moved
     - 21.6, 9.2, 10.5
     - 18.8, 8.2, 8.5
   * - ``model_clock.sp``, nominal, supply and temperature moved
     - 8.5, 8.3, 8.7
     - 7.5, 7.9, 7.7
   * - all decks
     - 229.7
     - 504.5
   * - decks of a held run (no moved supply or temperature)
     - 144.8
     - 204.6

The same line deck took 82.9 and 51.0 CPU seconds in the two runs, so the machine's load moves these
figures by up to 40%. The held figures are the sums of the nominal decks of the same runs. The path deck
more than doubles the characterisation, and the three path runs are the largest part of it. The path
now runs once, and the moved conditions scale it (see above). A full characterisation
at tt then took 402.7 CPU seconds, 164.9 of them the path deck (``python3 benches/characterise.py
--corner tt`` on commit 7405946, with eleven lane decks of the margin scan sharing the machine).

The logic bench (``python3 benches/logic/run.py``) passed its 17 cases on the new characterisation. Its
tt parameter file is the model bench's, line for line, and at ff_cold the tap gate adds 6.49 ps and
``clock_data_ps`` is 505.37 ps. Its two characterisations took 1186.5 CPU seconds, the path runs at
ff_cold 149.5, 149.3 and 137.0 of them (9,459, 9,315 and 8,963 Newton iterations), because at the fast
corner more of the 1 ns that the deck leaves for the slow corners runs after the last edge.

Model against the transistor lane
---------------------------------

The lane bench (``benches/lane.py``, with ``benches/model_eye.py``) checks the model's eye against the
transistor lane's at every corner it runs. It starts ``benches/characterise.py`` in a process of its
own before its first deck, writing into ``characterise/`` of the run folder, and waits for it after
the burst. The process is given the sign-off environment in every case, with the run's own header,
cells, supply, temperature and bit rate, so a ``wire_scale`` or bit rate set for the run reaches
the block decks and the model as it reaches the lane. A characterisation that fails, or ends without
a parameter file, makes the bench exit 1 after it has printed the lane's figures, and no ratio is
printed.

The model then takes every bit the lane sent in HS, from the zeros after HS entry through the sync
byte, payload and trail. ``ermin_eye --wave`` builds the bench transmitter's waveform for them at
UI/64 (±0.4 V open circuit with 41.7 ps linear edges centred on the bit boundaries), filters it with
``Link``'s impulse response over the span of the pulse response, and starts from the first bit's level
at the DC gain, with no noise, jitter or sampler. The bench aligns that waveform on the sync byte and
measures the payload with the same ``measure.eye`` call as the transistor lane, the least opening over
the central 0.40 UI, so the model's figure here is lower than the best-phase ``eye_height_mv`` that
``ermin_eye`` prints. It prints ``model_eye_height_mv``, ``model_eye_width_ui``, ``model_eye_ratio``
(model over transistors, the row ``model_agreement``) and ``characterise_cpu_seconds``. A closed
transistor eye gives no ratio and fails the bench. A lone one among zeros through ``--wave`` differs
from twice the model's own pulse response by 0.11% of its peak with
``tests/cases/model_parameters_tt.txt``.

.. list-table:: Model against transistors at tt, schematic lane and model
   :header-rows: 1

   * - Run
     - transistor eye (mV)
     - model eye (mV)
     - ratio
   * - ``benches/model_eye.py`` on a tt characterisation and an earlier lane run at tt on older cells
     - 138.7
     - 138.4
     - 0.998
   * - ``benches/lane.py --corner tt``, present cells
     - 138.7
     - 138.4
     - 0.998

The whole lane bench at tt with the present cells printed ``errors = 0``, ``eye_width_ui = 0.766`` and
``cpu_seconds = 1847.9``, of which the characterisation's decks took 190.6 s. Its characterisation
ended 1 minute 44 seconds after the bench started, while the timing deck was still running, so the
bench took no longer. Its parameter file is the same, line for line, as that of a tt characterisation
run alone on the same cells. At 10 Gb/s, ``benches/model_eye.py --corner tt --set bitrate=1e10`` stops
in the characterisation. The data tap of ``model_line.sp`` at code 1023 with the supply moved to
0.665 V swallows the 100 ps low pulse of the clock, so ckd0 rises once before the deck ends at 1.9 ns
and the third rise it measures is never there. The lane bench at 10 Gb/s therefore fails until the line
deck takes a top code or a stop time that the line passes at that rate.

Limits
------

The per-phase trim is modelled as one mean step a code for each phase, taken over the whole trim
range, while ``doc/notes/deskew_phase_trim.rst`` finds the steps of the cell compressing from 1.77 to
1.53 ps over the range at ss_hot. The CTLE is linear in the model, so it does not compress large
swings. The fixed clock path from ``ck`` on is the lane's own, but the receiver deck ends at a clock
gate whose outputs drive copies of the line's input stages, and the line, deskew and sampler decks
drive their blocks from copies of the neighbouring stages, so the code tables and the aperture carry
the error of those copies' edges. The path deck places the sampling clocks about 1 ps late against a converged
run (the note "Clock path deck against a converged run"). The tail of
the pulse response is kept down to 10⁻⁴ of its peak (276 UI at tt), and ``input_v`` knows only the
bits that the pulse still reaches, so it reads older bits as zeros. An undriven bit lies midway
between one and zero, so while any bit in the pulse's reach is undriven ``input_v`` takes the mean of
two table sums, one with those bits as ones and one with them as zeros. The speed of ``byte`` and what
was tried for it are in ``doc/notes/model_byte_speed.rst``.

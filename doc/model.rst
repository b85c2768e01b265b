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
to ``ckd`` (or ``cke``) at code 0, deskew 32 and trims 16, through the clock CTLE, CLKRX, CLKGATE,
delay line and deskew. L and S are the code tables, interpolated between the characterised codes.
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

Interface
---------

.. list-table:: ``model/ermin_model.h``
   :header-rows: 1

   * - Call
     - Use
   * - ``load_parameters(path)``
     - reads ``name = value`` lines, throws on a missing, unknown, repeated or garbled line
   * - ``Link(parameters)``
     - ``channel(f)``, ``ctle(f)``, ``pulse()``, ``impulse_response(step, count)``, ``filter(impulse, wave)``
   * - ``Receiver(parameters, lane_skew_ps, seed)``
     - draws each lane's phase skews and sampler offsets from the seed
   * - ``set_conditions({vdd, temperature})``
     - moves every clock path by its coefficients
   * - ``byte(lane, codes, sent, &data, &edge)``
     - eight bits in, bit 0 first, data and edge bytes out
   * - ``sampling_error_ui(lane, codes)``
     - the worse data phase's distance from its eye centre, without jitter
   * - ``eye_height_mv()``, ``bits()``
     - PRBS7 eye at the sampler input, and data bits decided so far

``LaneCodes`` holds ``coded`` (0 to 1023), ``codee`` (0 to 511), the data and edge deskew codes,
four per-phase trims (data even, data odd, edge even, edge odd, mid code 16) and four sampler trims
in the same order. ``make -C model`` builds ``build/model/libermin_model.a``, the test program and
``ermin_eye``, which prints a parameter file's figures and, with ``--errors``, sends PRBS7 through
all four lanes at centred codes.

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
     - forwarded clock through the channel, TERM, CTLE, CLKRX and CLKGATE (``model_clock.sp``), plus the line and deskew at their reference codes
   * - ``line_data_ps_at_*``, ``line_edge_ps_at_*``
     - both taps at five codes each (``model_line.sp``)
   * - ``deskew_ps_at_*``, ``phase_trim_*_step_ps``
     - deskew at five codes and with each phase's trim moved (``model_deskew.sp``)
   * - ``path_per_v``, ``path_per_c``, ``range_per_v``, ``range_per_c``
     - the clock, line and deskew decks again with the supply moved 5% or the temperature 30 °C toward the middle of its range
   * - ``sampler_noise_mv``, ``jitter_ps``
     - stated, 2 mV rms and 1 ps rms, the assumptions of every error-rate estimate
   * - ``sampler_offset_sigma_mv``, ``phase_skew_sigma_ps``
     - stated for now, 12.5 mV from σ(Vth) = 25 mV/√nfin on the input pair and 9.1 ps rms of the three data-tap mismatch seeds at tt, until the offset and delayline benches give them

Characterisation
----------------

``python3 benches/characterise.py --corner CORNER`` runs ten transient decks two at a time and then the CTLE's AC deck, in
``build/dev/model/characterise_CORNER``. Under signoff it reads ``$SIGNOFF_DIR``,
``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``, ``$SIGNOFF_VDD``, ``$SIGNOFF_TEMP`` and
``$SIGNOFF_BITRATE`` instead. It writes ``model_parameters.txt`` into the run folder and prints
every parameter, the fit errors, its CPU time and the model's figures. Nothing is cached.

.. list-table:: ``python3 benches/characterise.py --corner CORNER``, schematic decks and model
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - CPU time of the decks (s)
     - 226
     - 205
   * - CTLE fit, largest error 10 MHz to 20 GHz (dB / degrees)
     - 0.13 / 0.93
     - 0.06 / 0.40
   * - CTLE gain, zero, poles (GHz)
     - 0.703, 0.714, 2.51 / 44 / 269
     - 0.602, 0.716, 1.82 / 68 / 84
   * - receiver input, differential (Ω / fF)
     - 101.6 / 1.46
     - 82.4 / 1.30
   * - sampler aperture, resolve at 30 mV, τ (ps)
     - 11.1, 29.9, 1.76
     - 12.9, 40.0, 2.47
   * - sampler trim step (mV), input capacitance (fF)
     - 3.33, 0.61
     - 3.87, 0.55
   * - clock path to ``ckd`` at code 0 (ps)
     - 694.6
     - 924.9
   * - data tap range at code 1023, deskew range (ps)
     - 439.0, 80.6
     - 472.6, 89.3
   * - path and range per volt (fraction)
     - −1.91, −0.85
     - −1.69, −0.46
   * - path and range per °C (fraction)
     - 0.00090, 0.00064
     - 0.00069, 0.00035
   * - per-phase trim step (ps)
     - 0
     - 0
   * - model eye height at the sampler input (mV)
     - 193.4
     - 115.6
   * - lane eye height, schematic, lane bench of the sign-off run in the README (mV)
     - 188.1
     - 113.5
   * - model over lane
     - 1.03
     - 1.02
   * - PRBS7 errors over four lanes at centred codes, model estimate (bits)
     - 0 in 1,048,576
     - 0 in 1,048,576

The CPU time of the same script moved between 161 and 226 s at tt and between 205 and 242 s at
ss_hot over runs on the shared machine. The error counts come from
``build/model/ermin_eye model_parameters.txt --errors`` with 1 ps rms jitter and 2 mV rms noise,
one data code for all lanes and each lane's deskew centred. They are estimates from the model and
prove no error rate. The worst lane sits 0.07 UI from its eye
centre at both corners, because the drawn data-pair phase skew (up to 17.6 ps with seed 1) cannot
be trimmed while the per-phase trims move nothing.

Limits
------

The per-phase trim ports of ``ermin_deskew`` are not connected inside the cell yet, so the deck
measures a step of 0 ps and the model's trims do nothing until the cell changes. The CTLE is linear
in the model, so it does not compress large swings. The clock and sampler decks drive their blocks
from copies of the neighbouring stages, not the neighbours themselves, so the clock path carries the
error of those copies' edges. The tail of the pulse response is kept down to 10⁻⁴ of its peak
(276 UI at tt), and ``byte`` costs about 1.3 µs of CPU a data bit with its edge decision, from
``ermin_eye --errors`` at tt, so the 10 ms of 4 kB bursts of the model bench (65 Mbit over four
lanes) would take about 85 s.

CTLE sized for the full channel loss closes the eye
===================================================

Our first CTLE had 1.2 kΩ and 400 fF of degeneration in each stage, so that its boost from DC to
4 GHz, measured from the pads, matched the channel's 14 dB. Through the channel with PRBS7 it gave
a clean but narrow eye (130 mV and 0.70 UI at tt, 107 mV and 0.60 UI at ss_cold). The response
kept rising past 4 GHz to a peak near 7.5 GHz, so long runs ended with an overshoot and the
crossings spread. The 14 dB is the line's loss at the Nyquist frequency, while the eye also
depends on the low-frequency tail of the pulse response, which this degeneration already cancels
with less boost.

We swept the degeneration on the eye bench (``benches/blocks/ctle_eye.sp``) at tt and checked
the best points at ss_cold and ss_hot. With 700 Ω and 300 fF in both stages the boost to 4 GHz is
9.5 dB and the eye grows to 177 mV and 0.88 UI at tt and 170 mV and 0.83 UI at ss_cold. Less
degeneration loses height again, down to 94 mV at 500 Ω and 150 fF.

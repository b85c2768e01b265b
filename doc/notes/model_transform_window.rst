Model pulse response at 10 Gb/s and ss_hot
==========================================

The lane bench's stretch run at 10 Gb/s and ss_hot stopped in ``ermin_eye`` with "pulse response
tail fills the transform window", before training began.

Cause
-----

The model takes the pulse response from one inverse transform of 16,384 points at 32 samples a UI,
a window of 51.2 ns at 10 Gb/s. The channel's loss ladder has time constants up to 16 ns, so at
the slow corner the tail stays above 1e-4 of the peak for about 30 ns. The transform is periodic,
and the tail that ran past the window wrapped onto its own start and held the last quarter of the
window above the floor.

Fix
---

The transform takes 32,768 points. The stretch run's folder is gone, so the test case
``tests/cases/model_parameters_ss_hot_10g.txt`` is the ss_hot parameter file of the sign-off run of
commit 77138f2 with its bit rate set to 10 Gb/s. It fails the same way at 16,384 points. At 32,768 the
pulse ends after 10,206 samples (32 ns) and the eye height is 84.9 mV (model), and at 65,536 points
after 9,002 samples with 85.0 mV, so the window no longer sets the answer.

At 8 Gb/s the eye of the tt, ss_hot and ff_cold parameters of that run moves by less than 0.1 mV,
and the pulse gets shorter because less of the wrapped tail stays above the floor. The model test's
time a byte fell from 4.2 to 2.8 µs, both with other runs on the machine. The codes that the logic
trains on the model move a little. On the tt parameters of that run the lane bench's training gives
data and edge codes of 603 and 393 in place of 600 and 388, the data deskew one code more and each
phase trim one code from mid. On the transistor lane these codes sample the eye at +0.130 / +0.131 UI
(even / odd) in place of +0.098 / +0.125 UI (``signoff sim signoff/ermin.toml lane --corner tt``
and the tt deck of that run with the B-source transmitter, schematic).

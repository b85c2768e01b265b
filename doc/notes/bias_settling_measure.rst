Trapezoidal ringing hides the bias settling time
================================================

The bias bench measures each output current through a zero-volt source and reports the last
time the current is more than 2% away from its final value. At ff_cold this gave 40 ns, the
whole run, although the waveform had settled within 1 ns. The current in the zero-volt source
alternated by 2.7% from one time step to the next, which is the trapezoidal rule ringing on a
branch current of a capacitive node, not a circuit effect.

We run the bias bench with ``.option method=gear``, which damps this ringing. The settling time is
then 0.3 to 0.5 ns at every corner with both CTLEs as load.

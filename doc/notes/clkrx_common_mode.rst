Clock receiver slicers must not depend on the amplifier common mode
===================================================================

The first clock receiver fed its slicer inverters straight from the resistor loads of the input
pair. With 800 Ω loads the outputs sat at 0.21 V, below the slicer threshold near 0.35 V, and ck
never switched. With 1.3 kΩ loads ck switched at a 0.25 V input common mode, but the tail of the
input pair has little drain voltage left, so its current and the output common mode follow the
input common mode. At 0.3 V input the crossing-point duty-cycle error was 4.4 ps, and with a
larger input pair a 0.2 V input pushed the outputs above the threshold and ck stopped again.

We now couple each amplifier output to its slicer through 40 fF and bias every slicer at its own
threshold with a 20 kΩ feedback resistor. The duty cycle no longer depends on the input common
mode. The coupling settles within about 2 ns of the enable, well inside the 40 ns before the clock
gate opens.

Bytes changing with bclk at ff_cold
===================================

The byte register of ``ermin_deser`` was first clocked from the internal byte clock, two inverters
ahead of the ``bclk`` pin. At tt the bytes changed 10 ps after ``bclk`` rose, but at ff_cold the
register was faster than the pin buffer and the bytes changed at the same moment as ``bclk``. A
receiver that takes the bytes near the rising edge would then race them.

We now clock the byte register from the ``bclk`` pin and its own inverter. The bytes change 16 to
21 ps after ``bclk`` rises at tt and 13 to 17 ps after it at ff_cold, and they stay stable around
the falling edge.

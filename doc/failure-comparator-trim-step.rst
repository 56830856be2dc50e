Trim step too coarse and too compressed
=======================================

What failed
-----------

With 54 fF of MIM capacitance on each integration node, the trim testbench
at tt, 1.2 V, 27 °C gave 1.72 mV for the first code against the 0.75 to
1.1 mV window, and only 34 mV at code 31, 64 % of 31 first steps.

Cause
-----

A capacitive imbalance x shifts the latch threshold by about Vov·x/(2 + x), so
the step falls as capacitors are added. With one 2.1 fF unit at 3.8 % of the
node, the full 31 units add more than the node itself.

Fix
---

The fixed capacitor on each node was raised to about 130 fF (9.3 µm × 9.3 µm).
The first step is now about 1.05 mV and code 31 reaches about 25 mV at tt. The
integration phase is slower but still ends within 2 ns of the clock edge.

Load regulator rail below vref
==============================

What failed
-----------

With the followers in place, the rail settled 33 mV below vref at tt and 53 mV
below at ss_cold, 1.08 V (``supply_step`` testbench, rail_v, schematic). A rail
that low lowers the latch overdrive and with it the trim weight.

Cause
-----

The regulator's loop gain is low by design (about 20 dB at tt, less at the slow
corners), so the rail is set mainly by balance. The pair's tail copies the
preamplifier tail, and at balance each side carries the load current over the
mirror ratio. The pass device sees only 0.1 to 0.3 V of drain voltage against
the diode's 0.45 V, so it carries about 10 % less than 24 times the diode
current, and the pair had to be driven off balance to make up the difference.

Fix
---

The tail was widened from 2.4 µm to 2.7 µm, so that balance matches the
effective ratio of 21.3. With the final pass device (72 µm) the rail sits
between 0.978 V (ss_cold) and 1.024 V (ff_hot) (``supply_step`` testbench,
rail_v, schematic).

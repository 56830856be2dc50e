Latch kickback into the preamplifier
====================================

What failed
-----------

With a 3 µm × 1.5 µm latch input pair, the headroom testbench showed the
preamplifier input pair pushed out of saturation for about a nanosecond after
each rising clock edge: 10 mV of margin at tt and −136 mV at ff_hot
(schematic simulation).

Cause
-----

In the reset phase the latch tail node floats up to about one threshold below
the preamplifier outputs. The rising clock pulls it to ground, and the large
gate-source capacitance of the latch pair couples that step into the
preamplifier outputs, which have only the 14 kΩ loads to restore them.

Fix
---

The latch pair was shrunk to 1.5 µm × 0.75 µm. The ratio W/L, and with it the
latch current and overdrive, is unchanged, and the gate area is four times
smaller. The dip now leaves 134 mV at tt. At ff_hot, where the tail current is
highest and the outputs sit lowest, the pair still leaves saturation at the edge
(−44 mV), which the headroom testbench prints as ``pair_edge_mv`` beside the
operating-point margin. The dip is common mode and is over before the latch
regenerates.

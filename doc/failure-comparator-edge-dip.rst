Preamplifier pair at the latch clock edge
=========================================

What failed
-----------

With the headroom window extended over the whole latch integration, the
preamplifier pair at ff_hot kept only 11.8 mV above saturation (``headroom``
testbench, schematic, vcm = 0.65 V). In the reset phase it has about 110 mV. The
rising latch clock pulls the latch pair's sources to ground, and the gate
capacitance of that pair drags both preamplifier outputs down by about 100 mV
for a nanosecond, exactly when the latch integrates.

Cause
-----

Each preamplifier output carried only its own junctions, 3 fF of wire and the
latch gate, and the 14 kΩ loads restore it slowly. The earlier cure, a smaller
latch pair, cannot go further without raising the latch offset.

Fix
---

A 29 fF MIM capacitor (4.4 µm × 4.4 µm) on each output absorbs the kick. The
pair now keeps 70 mV at ff_hot and the margin covers the clock edge at every
corner. The output pole stays above 100 MHz.

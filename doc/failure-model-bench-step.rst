Wrong first decisions at a 2 ns maximum step
============================================

What failed
-----------

The model bench's threshold search stopped on the schematic comparator core at ss_hot.
In one pass the untrimmed segment's levels of −6, −4 and −2 mV decided 0, 1 and 0, so
the search read a decision of 1 below one of 0 (``signoff sim signoff/sar10.toml model
--corner ss_hot --schematic``, tree of commit 0f1c6e2). It looked like a memory of the
decisions before, of 0.5 to 2 mV.

Cause
-----

The comparator has no memory. The bench's transients ran at a 2 ns maximum step with
reltol = 3e-4, and at that step the latch regenerated the wrong way at inputs up to 4 mV
from its threshold. A deck made from the bench's own run, with the staircase replaced by
fixed levels and the nodes printed 1 ns before each rising edge, showed the same state
before every decision whatever the decisions before it: the top plates to 0.3 µV of the
ideal divider, the preamplifier outputs to 0.1 µV, intp and intn at 1079.98 mV within
7 µV of each other. A sweep from 0 to 8 mV and back gave 0 at 3 and 4 mV in both
directions at 2 ns, and decided in order at 1, 0.5 and 0.2 ns, and at 2 ns with reltol
at 1e-4 or 1e-5. Traced through one decision at −4 mV, the 2 ns and 0.5 ns runs agree to
0.01 mV for 2.4 ns after the edge, while intp − intn already has the right sign and
outx − outy is still under 1 mV. Between 3 and 4 ns they regenerate in opposite
directions. On the schematic outx − outy first moves against the input, which leaves
only 0.19 mV between the ±2 mV levels at 2.5 ns, so the schematic core is the more
fragile. The extracted core also made one wrong decision at 2 ns, on the settling clock
of a hand-made deck, and passed the bench's search only because of where its levels
fell. These runs were made outside CI at ss_hot in a clone of the tree of commit
0f1c6e2, one ngspice thread each.

Fix
---

The model bench's comparator transients now hold the maximum step at 0.5 ns, as the
converter benches do, and fall back to 0.25 and 0.125 ns on a convergence failure
(sar10/model_blocks.py). On the hand-made 20-clock decks 0.5 ns cost 11.0 s against
10.1 s at 2 ns. The model's figures in CI come from that step from the CI run after this
change on.

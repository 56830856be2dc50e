Latch outputs kicked by the clock wiring
========================================

What failed
-----------

In the design review's run of the stress bench on the drawn core (``signoff sim
signoff/sar10.toml stress``, extracted comparator, commit 0c3c6e3) the latch's set and
reset inverters reached 1.179 × vdda at tt, across gate and drain. On commit 27f592b, after
the load regulator was redrawn, the same bench read 1.040 for those inverters at tt and at
ff_cold, with outx at 1.247 V at tt and 1.372 V at ff_cold.

Cause
-----

At each rising latch clock the outputs outx and outy float at vdda for 1 to 2 ns, between
the opening of their reset switches and the fall of the integration nodes. Any clock
wiring beside them lifts them above vdda, about 30 mV for each femtofarad on their 22 fF,
and the set and reset inverters, whose outputs sit at 0 V, see that across gate and drain.

The channel router had put the clock on the track next to the outputs and, on 0c3c6e3,
a mirrored pair of clock trunks one pitch from the output trunks (at ±3.2 µm against
±2.4 µm), because the axis was taken. After the regulator redraw the clock trunk took the
axis, between the outputs' drains. The extraction of 27f592b (``signoff extract
signoff/comparator.toml comparator`` and ``python3 layout/wiring.py``) still gave 1.23 fF
from clk to outx and 0.95 fF to outy, and 4.10 fF from clkc to clkb, whose tracks ran side
by side for about 30 µm in two channels.

Fix
---

In every channel that carries a latch clock the router stacks its tracks in groups,
outwards from the row: outputs, integration nodes and latch inputs first, then the logic,
then clkc, clk and clkb, with a grounded shield track over the whole channel between two
groups. The clock buffer's two stages are spaced apart. What is left of the clock coupling
on the outputs is cancelled by a 12 µm clkb finger beside each output trunk.

================================ =========== ===========
Coupling (fF, extraction)        27f592b     4b129fd
================================ =========== ===========
clk to outx, outy                1.23, 0.95  0.61, 0.70
clkb to outx, outy               0.35, 0.41  1.23, 1.23
clkc to outx, outy               0.24, 0.25  0.04, 0.04
clk to intp, intn                0.10, 0.18  0.01, 0.09
clkc to clkb                     4.10        1.85
================================ =========== ===========

The clk trunk stays on the axis, between the vdda trunks. Trunks placed three pitches from
every trunk and pin of the quiet nets (at ±29.6 µm, commit 83ab130) gave the same figures on
the stress bench at tt, added 11 fF to clk and 0.7 fF of clk to each integration node, and
were dropped.

The finger was sized with a plain ngspice deck of the extracted core alone, clocked like
the converter, before it was drawn: 1.0 to 1.4 fF of added clkb coupling on each output
brought the peak after the rising clock from 1.222 V to 1.201 V at tt, and 1.2 fF brought
it from 1.101 V to 1.084 V at ss_cold and from 1.345 V to 1.321 V at ff_cold. On the stress
bench the set and reset inverters fall from 1.040 to 1.005 (outx) and from 1.030 to 1.015
(outy) at tt (voltage stress note). What is left on outy comes after the falling clock,
when the low output rises through its reset switch and lifts the high one through the
cross-coupled pair.

The shields and the finger cost a little trim span. At ss_cold the trim testbench
(``signoff sim signoff/comparator.toml trim --corner ss_cold``) reads 18.915 mV on 27f592b,
already below the 20 mV of trim_span, and 18.305 mV on 4b129fd. Without the finger (on the
drawing of 83ab130) it read 18.495 mV. At tt the span is 21.805 mV against 22.105 mV. The headroom testbench at ss_cold reads a latch
margin of 27.1 mV on 4b129fd against 20.6 mV on 27f592b.

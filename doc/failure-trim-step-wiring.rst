Trim step widened by the group wiring
=====================================

What failed
-----------

Once the comparator core was drawn, the trim testbench gave a first step of 1.56 mV at
tt, 1.48 mV at ss and 1.60 mV at ff (27 °C, 1.2 V, extracted core) against the target
window of 0.75 to 1.1 mV. The schematic had given 1.00, 0.96 and 1.08 mV.

Cause
-----

Every magnitude bit switches its capacitor group onto the integration node through a PMOS,
and the group's node carries its own wiring: the via stack up to TopMetal1, the tab and the
sheet over the grounded Metal5 plate. The extracted netlist of the core (CI run on commit
0f1c6e2) puts 1.77, 1.96, 2.46, 3.78 and 5.65 fF from the group nodes of bits 0 to 4 to
vssa, about 1.6 fF for every group plus 0.2 fF for every unit. On a 2.1 fF unit, bit 0
grows by about 80 %, while bit 4 grows by about 17 %. A fit of the single-bit weights
that the model bench measures at tt (1.59, 2.62, 4.43, 7.91 and 14.13 mV at the converter
input) to Vov·x/(2 + x) with x = a·n + b per bit on gives b/a = 0.83, the same 0.8 of a
unit.

The span and the first step then cannot both be met. The step needs x for bit 0 small
and the span needs x for code 31 large, so their ratio must be at least 30 for a 1.05 mV
step and 24 mV of span at ss_cold, or 24 for the specification's bare 20 mV. With a
fixed b per bit the ratio is (31·r + 5·0.83)/(r + 0.83) for a unit r times the present
one. It reaches 24 at r of about 2.3 and 30 only near r = 20, which would put about
1.3 pF of trim on each node.

Attempts
--------

Every attempt below ran the trim testbench (``signoff sim signoff/sar10.toml trim
--corner CORNER``, with ``--schematic`` for attempts 3 and 4). Attempts 3 and 4 ran on the tree of commit 0f1c6e2 with the change
of their row, outside CI, and simulate the schematic core with the extracted group
wiring added as wire loads to vssa and scaled with the group's area (2.2, 2.8, 4.0, 6.4
and 11.2 fF for the three-times unit); the same wire loads on the present unit reproduce
the extracted first step at tt (1.56 mV) and give 29.06 mV of span against 26.67 mV
extracted, so the schematic with wire loads reads the span about 9 % high.

======= =============================================== ============ ============ ===============
Attempt Change                                          Step at tt   Span         Weight drift
                                                                                  at ss_cold
======= =============================================== ============ ============ ===============
1       schematic core, 2.1 fF unit, 180 fF integration 1.00 mV      21.0 mV at   −14.3 %
        capacitors, no group wiring (commit ed717b4)                 ss_cold
2       drawn core with the earlier 14.4 µm pair        1.56 mV      24.80 mV at  −6.6 %
        (extracted, commit d1b69de)                                  ss_cold
3       unit of three 2.1 fF MIM, integration           0.92 mV      21.0 mV at   −14.6 %
        capacitors 21.8 µm square                                    tt, 17.2 mV
                                                                     at ss_cold
4       unit of three 2.1 fF MIM, integration           1.08 mV      24.2 mV at   −14.3 %
        capacitors 20 µm square                                      tt, 19.96 mV
                                                                     at ss_cold
5       drawn core with the preamplifier pair twice as  1.32 mV      20.98 mV at  −6.2 %
        wide (extracted, commit 78ab247)                             ss_cold
======= =============================================== ============ ============ ===============

Attempt 5 was made for the model's noise (design note Real-number model), and the drawn
core now carries it. The higher preamplifier gain divides the trim's weight at the converter
input, so the step falls to 1.32 mV at tt, 1.28 mV at ss and 1.40 mV at ff, and the span at
ss_cold to 20.98 mV (trim testbench in the CI run on commit 78ab247). Any further gain
would take the span under 20 mV. Attempt 4 is the best balance that the binary array allows. Its step meets the window at
tt, but its span at ss_cold misses the specification's 20 mV, and the larger integration
capacitors slow the latch enough to push the trim weight's drift at ss_cold past the 12 %
budget. Attempts 3 and 4 were not drawn.

Fix
---

None is built. The drawn core carries attempt 5, which meets the specification's row
trim_span (20.98 mV at ss_cold) and misses only the step window, which stays in
signoff/pending. Attempt 2 gave a trimmed offset of at most 1.344 mV over fifteen seeds
against 3 mV; on attempt 5, the drawn core, the fifteen seeds give at most 1.344 mV
too (``make offset-seeds CORES=8`` on the tree of commit a9b7b05, 2026-12-25, extracted
core; design note Comparator core, section Offset). A design
that meets both needs the group wiring well below a unit, for example a unit several
times larger with a lower-gain trim point on the latch, or a segmented array whose
lower bits act through a smaller series capacitor; neither has been tried.

The span was later restored by a unit of 2.7 µm (11.4 fF), against which the fixed
wiring is about 0.23 of a unit, with integration capacitors of 640 fF (design note
Trim span lost to the group wiring). The step stays above the window.

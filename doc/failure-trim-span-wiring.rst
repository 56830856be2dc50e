Trim span lost to the group wiring
==================================

What failed
-----------

Once the load regulator was redrawn, the trim testbench on the extracted core gave a
span of 18.915 mV at ss_cold against the 20 mV of the row trim_span and the 24 mV
that the trim budget asks (``signoff sim signoff/comparator.toml trim --corner
ss_cold`` on the tree of commit 27f592b). The first step at ss, 27 °C and 1.2 V was
1.20 mV, and the weight drifted −11.4 % between that point and ss_cold. Before the
redraw the same corner gave 20.98 mV and −6.2 % (design note Trim step widened by
the group wiring).

Cause
-----

Every magnitude bit switches its group together with about 1.6 fF of wiring on the
group's node, which does not grow with the group. On a 2.1 fF unit that is 0.8 of a
unit, so code 31 switches only about 19 times the load of code 1, and the span is
about 19 first steps before the latch compresses it further. A span of 24 mV then
needs a first step near 1.3 mV at ss_cold, which the redrawn regulator's lower
weight at ss_cold no longer gives.

A larger top group would add span without adding wiring, but it leaves a jump at
code 16 larger than the first step, and an offset inside that jump keeps code 15
(review case Y2). Keeping each group's TopMetal1 sheet inside its MIMs does not
help: the extraction counts TopMetal1 over the Metal5 bottom plate under the MIM as
well, and a 2 µm unit with its sheet 0.18 µm inside gave the same 1.8 fF to vssa on
bit 0 as before.

Attempts
--------

Every attempt ran the trim testbench on the extracted core at tt and ss_cold, outside
CI, on the tree of commit 27f592b with the change of its row, except attempt 4 (commit
992a11b). The first step is the one at 27 °C and 1.2 V.

======= =========================================== ========== ========== ========= ==========
Attempt Change                                      Step at tt Step at ss Span at   Drift at
                                                                          ss_cold   ss_cold
======= =========================================== ========== ========== ========= ==========
1       2 µm unit (6.3 fF), integration capacitors  1.08 mV    1.00 mV    20.63 mV  −9.9 %
        17.7 µm square (470 fF)
2       2.7 µm unit (11.4 fF) in columns of eight,  1.16 mV    1.12 mV    23.78 mV  −9.9 %
        groups 4 µm apart, 15 µm × 31 µm (700 fF)
3       as 2, 14 µm × 29 µm (610 fF)                1.32 mV    no figure  26.22 mV  no figure
4       as 2, 14 µm × 30.4 µm (640 fF)              1.24 mV    1.24 mV    25.53 mV  −9.3 %
======= =========================================== ========== ========== ========= ==========

The 2.7 µm unit puts the fixed wiring near 0.23 of a unit, and code 31 then switches
27 times the load of code 1. Attempt 3's ss_cold run found its thresholds at ss_cold
and then stopped at the trim point with no crossing for code +1 in the coarse pass,
and so did its first tt run at tt. The testbench's coarse range for code +1 ran from
−1.2 to +2.4 mV, while the drawn core puts code 0 near +1.1 mV and code +1 a step
above it, so a step above about 1.3 mV fell outside. The range now starts at
−0.4 mV, and attempt 3's tt step is read from the thresholds in the log of a rerun
with that range. Attempt 4 failed DRC (TM1.b): the 2.7 µm unit's own TopMetal1 is
2.52 µm wide, and with the 1.64 µm sheets drawn inside the MIMs it left notches of
1.18 µm between the units.

Fix
---

The drawn core carries attempt 4 with the sheets over the whole group again (commit
3802b3f). Its figures at the five corners are in the design note Comparator core,
section Trim. The core grows from 109.63 µm × 340.46 µm to 123.44 µm × 358.66 µm.

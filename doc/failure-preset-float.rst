Top plate lifted at the preset
==============================

The first top-plate gate with a boosted off level let the N top plate rise about 0.75 V
above vcm at the preset after a conversion near full scale, which is more than vdda
across the switch once its gate reaches 0 V. This was seen in a probe simulation of the
converter at tt during design, not in a sign-off bench.

Cause: the boosted gate was taken back in two steps on the way on, the kick first and the
pull-down 1.4 ns later, so the top-plate switches closed about 2.8 ns after the preset
began. The drivers ramped the bottom plates to vref in that time, and the top plates
followed them up with nothing to hold them.

Fix: the kick is taken back as soon as the switch is commanded on, and the cascoded
pull-down closes one gate delay later. The predrivers ramp the plates over about 4 ns,
so the top plate now follows the ramp within about 0.15 V of vcm. The stress bench prints
the top plates' range over its whole run, which includes a preset (see the README).

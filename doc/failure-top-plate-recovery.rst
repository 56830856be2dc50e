Top-plate switch recovery current overstated
============================================

The tracking testbench with its second full-scale step, 45 ns before the sampling
instant, read 69.08 LSB at ss_cold against the 0.5 LSB of track_settling (``signoff sim
signoff/sar10.toml tracking --corner ss_cold``, schematic, commit 27f592b). The step at
the start of tracking left 0.0044 LSB. The 24 um top-plate switches were sized for the
start of tracking, and their comment gave them about 160 uA in saturation at ss_cold.

Cause: with its gate at 0 V the PMOS has only vcm (0.65 V) of gate drive, which is close
to its threshold at ss and -40 C, so it returns a kicked plate as a weak current source.
A copy of the same deck with a 0 V source in series with each switch measured 86 uA with
the P plate at 0.1 V and 43 uA at 0.5 V, falling as the plate nears vcm. The late step
kicks the P plate to -0.04 V, and at that current its 5 pF need more than the 45 ns that
are left, so the plate was still 0.135 V short of vcm at the sampling instant. The
switch carries about half the current its comment gave over this recovery, and the step
at the start of tracking, the only case the testbench ran when the switch was sized,
gives the plate the whole 125 ns.

Fix: the top-plate switches are 60 um (ten 6 um fingers). The same copy of the deck
measured 94 to 139 uA with the plate 0.15 to 0.35 V below vcm, and a time constant of
3.4 ns over the last 14 mV. track_settling reads 0.009 LSB at ss_cold and at most 0.017
LSB at the other corners (tracking testbench at all five corners, schematic, commit
fa5f515). The wider switch loads the gate driver 2.5 times as much, so its pull-up,
pull-down and boost capacitor were resized with it (design note Sampler and capacitor DAC,
section Top-plate switch).

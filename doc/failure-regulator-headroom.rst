Load regulator pair out of saturation
=====================================

What failed
-----------

The first load regulator had its NMOS error pair on vref and on the rail
directly, with diode-connected PMOS loads on vdda. In an operating-point run of
the comparator core at ss, 1.08 V, -40 °C (schematic) the pair sat 66 mV below
saturation (PSP ``vsat``), and the rail settled 22 mV under vref against 5 mV at
tt.

Cause
-----

With both gates near 1.0 V, the pair's sources sit one NMOS VGS below 1.0 V,
while its drains sit one PMOS VSG below vdda. At 1.08 V and -40 °C on the slow
process the two thresholds add up to more than the supply leaves, so the pair
works in its linear region and the loop gain collapses.

Fix
---

Each input now passes through an NMOS source follower biased from the
constant-gm reference. Both followers are equal and carry equal currents, so the
shift cancels and vref is still sensed at a gate only. The pair now runs with
its gates one VGS lower and keeps about 240 mV of VDS above VDSAT at ss_cold.

Load regulator without loop gain
================================

What failed
-----------

The first load regulator had one NMOS error pair with a diode load on the drive
side and a 24:1 PMOS pass device. Its loop gain was 3.8 dB at ss_hot and 15.8 dB
at ss_cold (stability testbench, block schematics), and 0.7 to 3.8 dB at the
crossings. Over the 100 ns after a 50 mV step on vdda the rail moved 16.48 mV at
ss_hot against 12 mV (supply step testbench, extracted core, commit 7add7f8).

Cause
-----

The pair's only gain was its gm into a diode, about one, so the loop gain was
the pass device's own gm/gds. At 1.08 V only 80 to 100 mV is left across the
pass device, and at 85 °C that takes it out of saturation, where gm/gds falls to
about 3. The rail was then set by the matching of the pair's tail to the
preamplifier tail, not by the loop, and sat about 20 mV under vref at ss_cold.

Fix
---

The gain now comes from the error amplifier, with the pass device allowed into
its linear region. The sense side's diode is copied 19/20 onto the drive side,
so a small input moves the drive diode's current by a large fraction, and a
slow second pair integrates the error onto the sense side's diode for the DC
gain. A 20 pF gate-oxide capacitor on the rail sets the dominant pole. The loop
gain is 33.3 to 58.1 dB with 69.8° to 84.5° of phase margin over the corners,
and the rail moves 1.29 to 3.42 mV after the step (commit 27f592b, see the
comparator note, Load regulator).

A first version of the slow path put its integrating capacitor to vssa. A
supply step then moved the injector's source but not its gate, and the rail
moved 17 to 22 mV (block schematics). The capacitor now returns to vdda.

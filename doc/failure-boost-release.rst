Boost capacitor floating at turn-on
===================================

The first stress run at tt (stress bench, schematic) showed the steering node of both
bootstrap generators at -0.33 V at the start of tracking, which put 1.53 V (1.28 vdda)
across the PMOS that pulls it up.

Cause: the boost capacitor's bottom plate was released from ground at the same instant as
the capacitor was connected to the switch gates. The bottom plate floated while the gate
network charged from the capacitor, so the whole capacitor was pulled down until the input
device turned on.

Fix: the bottom plate is released 0.7 ns after turn-on by a late copy of the clock, and its
release device is 4 um. The bottom plate then stays within 31 mV of ground at ss_cold.

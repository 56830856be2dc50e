Gain error from the shared reference
====================================

The first conversions at tt after trim read errors of -2, -1, -1, 0, 0, +1, +2 and +2 LSB
over the eight inputs (conversions bench, tt, schematic), a gain error of about 0.4 %.

Cause: the preamplifier loads returned to vref, which also feeds the DAC drivers. Their
static 37 uA through the reference's 100 ohm dropped the DAC reference by 3.7 mV at tt and
up to 5.9 mV at ff_hot, and every DAC level scaled with it. The trim cannot remove a gain
error.

Fix: the loads first took a reference pin of their own, vrefc, fed from the same 1.0 V
through its own 100 ohm. That only moved the error to a second pin, because a macro's
reference pins are fed from one source through one resistor. The loads now return to a
regulated rail that draws its current from vdda and senses vref at a gate only
(circuits/regulator.spice), so vref carries only the drivers' switching charge. The
conversions rows judge the result on the one-reference testbench.

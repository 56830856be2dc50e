Voltage stress
==============

Every MOS of the macro must keep its gate-source, gate-drain and drain-source voltages
within vdda. The stress bench (sar10/stress.py) checks this with one run at each corner.
The input sits at -1 V differential while the plates track it down and steps to +1 V
80 ns into tracking. It is then sampled and converted (code 1023), and the macro presets
and tracks again. The bench finds every MOS of the macro in the flattened netlist and
divides the largest of the three voltages over the run by vdda.

The first 20 ns, until reset is released, are left out, because the SAR control's gates
hold every output at 0 V in the operating point and release them to their reset state
0.1 ns later. The bench also prints the largest gate-bulk ratio, which the specification does
not bound, because a bootstrapped gate sits up to vin + vdda above the substrate while
its channel is inverted. It also prints the largest excursion of a bottom plate beyond
0 V and vref.

The row is not met. Its records follow, each a schematic simulation.

Attempts
--------

============ =========================================================== ===============
Attempt      Change                                                      Peak ratio
============ =========================================================== ===============
1            first design                                                1.278 at tt
                                                                         (stress bench,
                                                                         tt)
2            boost capacitor's bottom plate released 0.7 ns late, so it  1.360 at tt
             no longer floats while the gate charges; only the enable    (stress bench,
             device of each predriver stack long                         tt)
3            delay stages as minimum inverters into MOS capacitors,      1.211 at tt;
             release device 4 um, minimum predriver pull-ups, 1.5 um     1.150 to 1.333
             floor on the driver PMOS, MSB drivers doubled               over the corners
                                                                         (sign-off run)
4            attenuation capacitors and a boosted top-plate gate, so the 1.198 at
             kick at the start of tracking and an input step during      ss_cold; 1.117
             tracking stay within the window; predrivers that ramp       to 1.161 at the
             through 1 um devices into MIM capacitors with slow enable   other corners
             copies; MOS capacitors on NAND and NOR stack nodes; control (stress bench,
             edges from the kit's Liberty                                signoff sim)
============ =========================================================== ===============

What is left
------------

After attempt 4 the preamplifier input and the top-plate switches no longer appear among
the worst devices, and neither do the predriver stack nodes. What is left is the Miller
overshoot of ordinary CMOS gates. When the input of a gate moves while its output sits at
a rail, the input couples charge through the gate-drain capacitance into the output, and
the output must rise above vdda (or fall below ground) for the device that holds it to
return that charge. The excess is roughly the coupling capacitance times the input slew
times the holding device's resistance. It shrinks with slower edges and heavier loads but
is never zero, and a gate-drain voltage of vdda plus any excess is a ratio above 1. Every
gate on vdda that switches during a conversion therefore gives a figure of 1 plus a
margin, and the row's bound of 1.0 cannot be met exactly by any CMOS logic on the analog
supply. The logic edges are those of the kit's cells (0.23 ns rising and 0.18 ns falling
from rail to rail, the routed control's sg13g2_buf_1 output buffers in the fast library
at about 52 fF, design note SAR control place and route), and internal gates switch with
edges of the same order. The four attempts ran with 0.11 and 0.09 ns from sg13g2_dfrbp_1
at 23.4 fF.

The analysis and the four attempts are the record for the row, which stays in
signoff/pending with its best figure.

With the comparator core drawn and extracted, the worst device is the PMOS of the
latch's set inverter (gate-drain, the same Miller overshoot): 1.187 at tt (``signoff sim
signoff/sar10.toml stress --corner tt`` on the tree of commit f1c446d) and 1.172 to 1.192
at the three crossings (design note Crossings, commit 84d0370).

The bootstrapped bottom switches meet the row. With 16 um in all they reached 1.03 at
ss_cold during the input step in tracking, where the plate lagged the input by 0.19 V
across the switch. At 48 um they stay within vdda (stress bench at ss_cold).

Voltage stress
==============

The stress bench (sar10/stress.py) simulates one run at each corner: the input sits at
-1 V differential while the plates track it down, steps to +1 V 80 ns into tracking, is
sampled and converted (code 1023), and the macro presets and tracks again. Every MOS of
the macro is found in the flattened netlist, and the largest of its gate-source, gate-drain
and drain-source voltages over the run is divided by vdda. The first 20 ns, until reset is
released, are left out, because the co-simulated control holds every output at 0 V in the
operating point and jumps to its reset state 0.15 ns later. The bench also prints the
largest gate-bulk ratio, which the specification does not bound (a bootstrapped gate sits
up to vin + vdda above the substrate while its channel is inverted), and the largest
excursion of a bottom plate beyond 0 V and vref.

The row is not met. Its records follow, each a schematic simulation.

Attempts
--------

============ =========================================================== ===============
Attempt      Change                                                      Peak ratio
============ =========================================================== ===============
1            first design                                                1.278 at tt
                                                                         (stress bench,
                                                                         --corner tt)
2            boost capacitor's bottom plate released 0.7 ns late, so it  1.360 at tt
             no longer floats while the gate charges; only the enable    (stress bench,
             device of each predriver stack long                         --corner tt)
3            delay stages as minimum inverters into MOS capacitors,      1.211 at tt;
             release device 4 um, minimum predriver pull-ups, 1.5 um     1.150 to 1.333
             floor on the driver PMOS, MSB drivers doubled               over the corners
                                                                         (sign-off run)
============ =========================================================== ===============

What is left
------------

The records of attempt 3 at ss_cold (1.08 V, -40 C) show three kinds of excess:

- The stack node of a predriver NOR is pumped to 1.44 V, 0.44 V above vref, when the long
  enable device turns off and its channel charge has nowhere to go but that node.
- The stack nodes of two-input NAND gates in the phase logic and the clock gate are pumped
  to -0.27 V when the lower device's gate falls fast. The node holds little more than one
  junction.
- Ordinary gates driven by the 0.1 ns edges of the co-simulation bridges overshoot their
  rails by 10 to 90 mV through their gate-drain capacitance. At 1.08 V this alone gives
  ratios from 1.00 to 1.08 on more than a hundred devices.

The first two are design faults with known cures: predrivers without stacks (a decoding
gate followed by an asymmetric inverter), and stack nodes with enough capacitance or
inputs ordered so that the lower device never switches while the upper one conducts. The
third is the Miller overshoot of any CMOS gate. It is cured only by slower input edges or
by a supply margin, and it must be analysed before the row can be closed.

The bootstrapped bottom switches meet the row. With 16 um in all they reached 1.03 at
ss_cold during the input step in tracking, where the plate lagged the input by 0.19 V
across the switch. At 48 um they stay within vdda (stress bench, --corner ss_cold).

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

The review of the drawn core measured the cause of what is left (design note Design
review, cases X1 and X2), and it is not the Miller overshoot of ordinary gates that this
note gave before as a law. An inverter's own gate-drain coupling moves its output towards
the rail that the output already holds, so it cannot put its own gate-drain past vdda. It
shows as the driving device's drain-source bump instead, bounded by Cgd/(Cgd + Cload) of
the input swing, 5 to 9 % for the ordinary gates of the sampler and the arrays.

The worst devices are the latch's set and reset inverters. At each rising latch clock the
latch's outputs float at vdda for 1 to 2 ns, while the extracted wiring couples 5.6 fF of
the clock into each of their 22 fF, so they rise to 1.283 V at ss_cold (1.551 V at
ff_cold) across the inverters' gate and drain. The boosted off gate of the top-plate
switch (1.28 vdda), enn_slow (pumped to -0.141 V by the preset) and clkb (1.135 vdda)
pass their rails as well. The cures are a latch clock routed away from those nodes or
shielded, with what coupling is left cancelled from the opposite phase, a boost sized
against the lowest first-trial plate, a holding capacitor and a stronger driver on
enn_slow, and separated clock buffers. None is built yet, so the row stays in
signoff/pending with its figure.

With the comparator core drawn and extracted, the worst device is the PMOS of the
latch's set inverter (gate-drain): 1.187 at tt (``signoff sim
signoff/sar10.toml stress --corner tt`` on the tree of commit f1c446d) and 1.172 to 1.192
at the three crossings (design note Crossings, commit 84d0370).

The bootstrapped bottom switches meet the row. With 16 um in all they reached 1.03 at
ss_cold during the input step in tracking, where the plate lagged the input by 0.19 V
across the switch. At 48 um they stay within vdda (stress bench at ss_cold).

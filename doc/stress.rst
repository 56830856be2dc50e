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

The row is not met. The bench writes every device above 1.0 with its node pair, peak
time and time above the limit to stress_devices.txt in each corner's run folder, and
prints the worst twenty. ``python3 -m sar10.stress_list RUN --out doc/stress-devices.txt``
merges the corners of a sign-off run into doc/stress-devices.txt, which names every
device above 1.0 with its ratio at each corner.

Causes found
------------

The review of the drawn core measured the causes (design note Design review, cases X1
and X2), and they are not the Miller overshoot of ordinary gates that this note once gave
as a law. An inverter's own gate-drain coupling moves its output towards the rail that
the output already holds, so it cannot put its own gate-drain past vdda. It shows as the
driving device's drain-source bump instead, bounded by Cgd/(Cgd + Cload) of the input
swing, 5 to 9 % for the ordinary gates of the sampler and the arrays. What passed that
bound had these causes:

- At each rising latch clock the latch's outputs float at vdda while the wiring couples
  the clock into them. On the tree of commit 0c3c6e3 the set and reset inverters reached
  1.179 at tt (stress bench, core extracted). The regulator's redraw moved the clock
  trunk, and on 27f592b they read 1.040, with 1.23 fF from clk to outx.
- The rising clkc lifted clkb to 1.267 V at tt through 4.10 fF of wiring.
- At the preset the predrivers' gates fall under the long enable devices, whose channels
  pulled enn_slow to −0.120 V at tt and −0.141 V at ff_cold.
- The boosted off gate of the top-plate switch reached 1.28 vdda at ss_cold, and the
  switch saw 1.054 vdda against the lowest plate.

Cures
-----

- The latch clock runs behind grounded shield tracks in every channel beside the
  latch's outputs and integration nodes, and clkc and clkb lie in separate shielded
  groups. The extraction gives 0.61 and 0.70 fF from clk to outx and outy and 1.85 fF from
  clkc to clkb. A clkb finger beside each output trunk cancels what is left (design note
  Latch outputs kicked by the clock wiring).
- enn_slow has a driver six times as strong and a 270 fF capacitor, and stays within
  21 mV of its rail.
- The top-plate switch's kick is sized against the lowest first-trial plate, so the gate
  minus the lowest plate is 0.92 to 0.97 vdda. A keeper holds the pull-down's cascode
  node (converter note, Top-plate switch).

With these the peak fell from 1.179 to 1.049 at tt. On the tree of commit cf14bd3 (``signoff
sim signoff/sar10.toml stress --corner CORNER``, core extracted) the bench gives:

========= ======== ========= ======== ======== ======== =================================
Figure    tt       ss_cold   ss_hot   ff_cold  ff_hot   Unit
========= ======== ========= ======== ======== ======== =================================
Peak      1.049    1.092     1.066    1.048    1.046    × vdda
Devices   331      334       332      332      332      above 1.0
Top, low  −0.010   −0.077    −0.024   0.002    0.057    V
Top, high 1.047    1.053     1.047    1.048    1.041    V
========= ======== ========= ======== ======== ======== =================================

Attempts
--------

Attempts 1 to 4 were made before the causes were measured, each on the schematic. Attempts
5 to 7 follow the corrected analysis, each on the extracted core.

============ =========================================================== ===============
Attempt      Change                                                      Peak ratio
============ =========================================================== ===============
1            first design                                                1.278 at tt
2            boost capacitor's bottom plate released 0.7 ns late, so it  1.360 at tt
             no longer floats while the gate charges; only the enable
             device of each predriver stack long
3            delay stages as minimum inverters into MOS capacitors,      1.211 at tt;
             release device 4 um, minimum predriver pull-ups, 1.5 um     1.150 to 1.333
             floor on the driver PMOS, MSB drivers doubled               over the corners
4            attenuation capacitors and a boosted top-plate gate, so the 1.198 at
             kick at the start of tracking and an input step during      ss_cold; 1.117
             tracking stay within the window; predrivers that ramp       to 1.161 at the
             through 1 um devices into MIM capacitors with slow enable   other corners
             copies; MOS capacitors on NAND and NOR stack nodes; control
             edges from the kit's Liberty
5            the cures above: shielded latch clock with a cancelling     1.092 at
             finger, held enn_slow, separated clkc and clkb, the kick    ss_cold; 1.046
             sized against the lowest plate with a keeper                to 1.066
6            the SR latch's NOR stacks reversed, so that the device on   SR latch 1.087
             the output takes the other input                            at ss_cold;
                                                                         dropped
7            the latch clock trunks moved 29.6 µm off the axis           same as 5 at
                                                                         tt, with 11 fF
                                                                         more on clk and
                                                                         0.7 fF of clock
                                                                         on each
                                                                         integration
                                                                         node; dropped
============ =========================================================== ===============

What is left
------------

At ss_cold the worst devices are the sampler's inverter after phi_top (1.092) and the
gates on trackb (1.072), at the second sampling instant. The control's edge on track is
fast (0.14 to 0.34 ns from the flow's Liberty), and those gates drive little load, so
their output bump passes the ordinary gates' bound. At the start of tracking both top
plates fall through the conducting switches and pull the switch's gate 26 to 61 mV below
ground, which puts the gate driver's pull-up, cascode and keeper at 1.02 to 1.06. The
bootstrapped switches' bottom devices reach 1.04 for under 0.5 ns.

Outside the sampler the devices above 1.0 fall into these groups (tt, ss_cold and ff_cold on the
tree of commit 4b129fd, whose drawing is that of cf14bd3):

================================= ======== ======= ========= ======= ==========================================
Group                             Devices  tt      ss_cold   ff_cold Cause
================================= ======== ======= ========= ======= ==========================================
SR latch (q, qb, qmid, qbmid)     9 to 10  1.048   1.072     1.048   set and rst edges into the NOR gates
enable on the CDAC's gates (en)   30       1.023   1.044     1.019   en from the control overshoots vddd
SAR clock gate (xclock)           7        1.028   1.034     1.025   not examined
clock buffer (clkb)               4        1.022   1.031     1.020   1.85 fF from clkc left, and the first
                                                                     inverter's own gate-drain capacitance
latch outputs, set and reset      10 to 11 1.015   1.020     1.015   the low output, rising through its reset
inverters (outx, outy)                                               switch, lifts the high one through the
                                                                     cross-coupled pair
clk against the outputs and       6        1.014   1.019     1.014   clk dips below 0 V while they sit at vdda
integration nodes
CDAC predrivers (data, term)      63 to 65 1.013   1.013     1.014   data and term at vddd against predriver
                                                                     nodes that dip below 0 V
trim NAND gates and switches      60       1.009   1.009     1.010   not examined
================================= ======== ======= ========= ======= ==========================================

The SR latch became worse at ss_cold (1.066 before), because its nodes lost clock
wiring, so the same charge from the set and reset edges moves them further. Capacitors
on its stack nodes and outputs are the likely cure. An edge-rate limit on track into the
sampler's phase logic is the likely cure for the worst devices at ss_cold. Neither is
built, so the row stays in signoff/pending.

The bootstrapped bottom switches meet the row. With 16 um in all they reached 1.03 at
ss_cold during the input step in tracking, where the plate lagged the input by 0.19 V
across the switch. At 48 um they stay within vdda.

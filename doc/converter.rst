Sampler and capacitor DAC
=========================

Each input is sampled on the bottom plates of a binary array of 1024 cap_cmim units
while the top plates sit on vcm. The top plates open first, so the sampled charge does
not depend on the input-dependent charge of the bottom switches. The bottom plates are
then driven to vref or ground by the trial code, and the comparator compares the two top
plates. Each top plate also carries a 0.80 pF attenuation capacitor, so the top plates
swing at most about 0.4 V from vcm (see Top-plate window). The sampler is
circuits/sampler.spice, one half of the DAC is circuits/cdac.spice, and
circuits/sar10.spice connects them to the comparator core.

Every figure below comes from a schematic simulation with the kit's models, junction
areas and estimated wire loads, made by `signoff sim` or `signoff run`. The run that made
each figure is named beside it.

Conversion sequence
-------------------

The SAR control (rtl/sar_ctrl.sv) steps on the falling clock edge, except for the start
of tracking, which takes a rising edge. Cycle k starts with rising edge R_k, and its
falling edge F_k follows half a cycle (41.7 ns) later.

======================== ==============================================================
Instant                  Action
======================== ==============================================================
F_11                     code and valid update, top-plate switches close, every driver
                         ramps its bottom plate to vref (preset)
R_0                      drivers float, then the bootstrapped gates rise 1.4 ns later
F_1                      top plates open (sampling instant) and their gates are kicked
                         above vdda 2 ns later, bottom switches open 1.4 ns after the top
                         plates, drivers apply the first trial 1.4 ns after that
R_k, k = 2 to 11         the latch evaluates bit 11 - k
F_k, k = 2 to 11         the bit is registered and the next trial applied
======================== ==============================================================

Tracking lasts 125 ns. For a trial D the P array holds D units on vref and the N array
1024 - D, its terminating unit included, so every threshold lies on a whole LSB.

Bootstrapped switch
-------------------

The gate generator holds vdda across a 32 x 32 um boost capacitor while off and stacks it
on the input while on. Four hazards set its topology:

- The bottom plate is preset to vref before the gate rises, so the plate is never below
  the input while the gate sits at vin + vdda.
- The gate pull-down is cascoded twice. The upper cascode takes its gate from the boost
  capacitor's top plate, so it follows the input while on and holds vdda while off.
- The device that connects the capacitor to the gate is steered by a node that sits on the
  capacitor's top plate while off and on its bottom plate while on, so its gate-source
  voltage never exceeds the boost.
- The capacitor's bottom plate is released 0.7 ns after the gate starts to rise. Released
  at once, it floated and was pulled 0.33 V below ground while the gate network charged.

The bottom switches are scaled with their bits, 48 um in all, about 50 ohm at ss, 1.08 V,
-40 C. They carry about a tenth of the tracking path, so an input that steps during
tracking adds little to the switch's gate-to-plate voltage. With 16 um (150 ohm) the plate
lagged a 0 to 1 V step by 0.19 V and the switch saw 1.03 vdda at ss_cold (stress bench,
sign-off run before the change).

The top-plate switches are 60 um PMOS devices (ten 6 um fingers) with their wells on
vdda. Their gates and the window they must keep are described in the next two sections.
At the start of tracking, and when the input steps during tracking, the top plate is
kicked and recovers through its switch in saturation. The first 6 um switch recovered too
slowly after the preset (see the note "Top-plate switch too weak after the preset"), and
24 um too slowly after a late input step (see the note "Top-plate switch recovery current
overstated").

Top-plate window
----------------

Every device on a top plate sets a limit on its voltage, and the plate must stay within
all of them in every phase. An off PMOS switch conducts from a plate that rises within
about 0.15 V of its gate, and no device may see more than vdda across any two terminals.
Without attenuation the top plate swings +-0.5 V about vcm at the first trial and is kicked
by nearly 1 V at the start of tracking, which no single gate level can serve at 1.08 V.
Three measures together keep the plate inside the window:

- A 0.80 pF attenuation capacitor (23 x 23 um) on each top plate. The array's 3.69 pF is
  then about 0.8 of the top-plate capacitance, so the plate swings at most about +-0.4 V
  about vcm, and the comparator's offset, noise and trim step are divided by about 0.8 at
  the converter input.
- vcm at 0.65 V. A PMOS switch with its gate at 0 V needs vcm near 0.65 V or more to
  conduct at ss, 1.08 V, -40 C, so vcm cannot move further down to clear the plate's
  highest level.
- A boosted off gate. When the switches open, the gate is pulled to vdda for 1.4 ns, the
  pull-up opens, and a 2.4 x 2.4 um capacitor from a delayed logic edge kicks the gate
  about 0.16 vdda above vdda. The pull-down is cascoded with its gate on vdda, so neither
  pull-down device sees the boosted level. When the switches close, the kick is taken back
  first and the pull-down follows one gate delay later, so the top plate is held as soon
  as the preset ramps the bottom plates.

The boosted gate droops through its pull-up at ff and 85 C (see the note "Leak from the
boosted top-plate gate"). The droop matters little, because the plates lie within about
0.2 V of vcm after the first trial.

A soft start of the bottom-plate switches, which would slow the plates' fall at the start
of tracking, was tried by slowing the bootstrapped gate's rise and was not kept. The
switches still discharged the plates within about 2 ns once their gate passed the
threshold, and the slower gate lagged an input that steps down during tracking, which
puts the boosted gate more than vdda above the plate. With the attenuation capacitor the
kick at the start of tracking is bounded by the array's share of the top plate, and the
stress bench prints the lowest top-plate voltage of its run (stress.top_min_v and stress.top_max_v).

Top-plate switch
----------------

The switch is sized for an input that steps full scale late in tracking. With its gate at
0 V it has only vcm of gate drive, close to its threshold at ss and -40 C, so it returns
a kicked plate as a current source whose current falls as the plate nears vcm. The
tracking testbench steps the input 45 ns before the sampling instant, and the P plate is
kicked to about 0.1 V.

The recovery current was measured in a copy of the tracking deck at ss_cold with a 0 V
source in series with each switch, for the late step (24 um on commit 27f592b, 60 um on
commit 30a01de).

===================== ============= =============
P plate below vcm     24 um         60 um
===================== ============= =============
0.35 V                58 uA         139 uA
0.25 V                51 uA         112 uA
0.15 V                43 uA         94 uA
===================== ============= =============

The last 14 mV settle with a time constant of 3.4 ns at 60 um. track_settling then
reads, for the larger of the early and late steps (``signoff sim signoff/sar10.toml
tracking --corner CORNER``, schematic, commit fa5f515):

=========== ============
Corner      Error
=========== ============
ss_cold     0.0090 LSB
ss_hot      0.0005 LSB
tt          0.0003 LSB
ff_cold     0.0002 LSB
ff_hot      0.017 LSB
=========== ============

With 24 um the same testbench read 69.08 LSB at ss_cold (commit 27f592b).

The wider switch adds drain junction and overlap capacitance to each top plate. The
first-trial plates of the early step (same copy of the deck, ss_cold, commits 27f592b and
30a01de) moved from 1.0507 and 0.2547 V to 1.0523 and 0.2593 V, so the attenuation fell
from 0.796 to 0.793. The top plate holds about 20 fF more on each side, and every offset
and trim figure referred to the converter input grows by 0.4 %, about 0.005 mV on the
first trim step. The lowest first-trial plate rose by 4.6 mV, which includes a common
shift of both plates from the new off gate.

The gate driver was resized for the 2.5 times larger gate load. A 6 um pull-up (2 um before) brings
it to vdda within the 1.4 ns pulse, and its release alone lifts the gate by 0.07 to
0.11 V. The 2.4 x 2.4 um kick capacitor adds the rest. The pull-down is 4 um with a 4 um
cascode, so that it holds the gate near ground when both top plates fall at the start of
tracking. A PMOS keeper holds the cascode node at vdda while the switch is off, so the
pull-down's leak comes from vdda and not from the boosted gate. Without the keeper the
gate lost 0.33 V over a conversion at ff, 85 C and 1.08 V, and the gate stood only 0.133 V
above the highest plate at the first decision. A MOS capacitor on the cascode node keeps
the pull-down's rising gate from pumping it far past vdda when the switch closes. The
figures without the keeper come from the stress testbench at ff_hot with vdda and vddd at
1.08 V on commit 30a01de.

The stress testbench converts a full-scale input after an input step late in tracking
(``signoff sim signoff/sar10.toml stress --corner CORNER``, schematic, commit fa5f515).
The first-trial plates are read from 215 to 250 ns, and the gate at the end of the
conversion at 999 ns.

============================ ========== ========== ========== ========== ============
Figure                       ss_cold    tt         ff_cold    ff_hot,    unit
                                                              1.08 V
============================ ========== ========== ========== ========== ============
off gate                     1.160      1.165      1.167      1.153      vdda
lowest first-trial plate     0.252      0.251      0.257      0.252      V
highest first-trial plate    1.052      1.047      1.048      1.041      V
gate minus lowest plate      0.924      0.953      0.971      0.918      vdda
gate minus highest plate     0.200      0.346      0.486      0.177      V
gate at 999 ns               1.244      1.342      1.486      1.128      V
gate at start of tracking    -26        -42        -43        -61        mV
============================ ========== ========== ========== ========== ============

The ff_hot column is the stress testbench run with vdda and vddd at 1.08 V (``--at
vdd=1.08 --at vddd=1.08``), where an off switch leaks most. At the same point the eight DC
conversions all read 1 LSB low, in agreement with the model, so no code near full scale
shows a leak (dc_ff_hot_low_supply, 1 LSB against 3, ``signoff sim signoff/sar10.toml
conversions --corner ff_hot --at vdd=1.08 --at vddd=1.08``, commit fa5f515).

Before the change the off gate reached 1.281 vdda at ss_cold, 1.054 vdda above the lowest
plate (same testbench, commit 27f592b). The switches themselves now stay within vdda at every corner run, and
stress.top_min_v and stress.top_max_v are -0.083 and 1.052 V at ss_cold, -0.020 and
1.047 V at tt, -0.010 and 1.048 V at ff_cold, and 0.082 and 1.041 V at ff_hot with 1.08 V.

Four devices of the gate driver still pass vdda, all from the gate's dip below ground at
the start of tracking. The dip is charge from both top plates through the on switches'
channels, and the 4 um pull-down holds it to -26 mV at ss_cold where 1 um let it reach
-62 mV (commit 27f592b with only the switch widened). When the switch closes, the cascode
node also rises to about 1.02 vdda for up to 1.5 ns. The dip is not new: with 24 um it
was -33, -46 and -60 mV at ss_cold, tt and ff_hot with 1.08 V, and the pull-up and the
cascode reached 1.031, 1.038 and 1.056 (same testbench, commit 27f592b).

====================================== ========= ========= ========= ===============
Device and pair                        ss_cold   tt        ff_cold   ff_hot, 1.08 V
====================================== ========= ========= ========= ===============
pull-up, drain-source                  1.024     1.035     1.033     1.057
cascode, gate-drain                    1.024     1.035     1.033     1.057
keeper, drain-source                   1.019     1.029     1.026     1.048
pull-down, gate-drain                  1.017     1.025     1.022     1.041
cascode node capacitor, gate-source    1.021     1.020     1.020     1.019
====================================== ========= ========= ========= ===============

The rest of the sampler's devices above 1.0 in the same runs are ordinary gates of the
phase logic and the bootstrap generators, up to 1.093 at the inverter after phi_top at
ss_cold. The tree before the change showed the same gates at ss_cold (141 devices of the
sampler above 1.0 then, 143 now).

Capacitor DAC
-------------

Every bit is built from repeated 1.5 x 1.5 um units, 3.6 fF each with perimeter, never
from one larger plate. The kit scales only the area term at its corners, so a large plate
would change the bit ratios at ss and ff, and m= copies would share one mismatch draw.
Each side holds 1024 units, 3.7 pF at typical and 4.0 pF at the wcs capacitor corner.

Each bit has a two-device driver on vref and a predriver on vref that decodes the driver
enable. The driver turns on through a 1 um enable device into a MIM capacitor on its
gate, both scaled with the driver, so every plate ramps over a few nanoseconds. The plates
that hold their level then stay near the rails while the top plate steps, and at the
preset the top plate follows the ramp through its closed switch. The capacitor on an NMOS
driver's gate is a sixth of the one on its PMOS gate, so a plate that goes to 0 V at the
first trial is grabbed before the plates that rise to vref can lift it. The driver turns
off through short devices on the fast enable and the data, so the two driver devices
never conduct together and every plate floats within a nanosecond when tracking starts.
The enable devices take slow copies of the enable (about 3 ns edges), because a fast edge
on a long device pumps the predriver's nodes past the rails (see the note "Predriver
nodes pumped by the long enable devices").

Budgets
-------

======================== ================================================================
Quantity                 Value
======================== ================================================================
kT/C noise               sqrt(2kT/C) on the 4.6 pF top plate, divided by 0.8 at the
                         input, gives 53 uV rms differential at 27 C, against 564 uV
                         of quantisation noise
Unit matching            the kit's 1 % / sqrt(area in um^2) gives 0.67 % for the unit
MSB transition           DNL sigma about 0.15 LSB for the two arrays together
Tracking                 3.4 ns measured over the last 14 mV at ss_cold, about 0.7 kohm
                         with vcm's 100 ohm on 5.0 pF (wcs), in a 125 ns window, so the
                         kick recovery, not the time constant, sets the error
Top-plate attenuation    about 0.8, from the 0.80 pF capacitor, the comparator input and
                         wire estimates. It scales the input and the DAC alike, so it
                         is no gain error
======================== ================================================================

Measured figures
----------------

Each figure comes from one `signoff sim signoff/sar10.toml BENCH --corner CORNER` run on
the schematic during design, not from a whole sign-off run. The runs of commits eb14d4c
and 7add7f8 simulate the sampler and CDAC schematics with the extracted comparator core.

The tracking bench steps the input full scale to -1 V, once as tracking starts and once
45 ns before the sampling instant, and reports the larger error of the two cases. On
commit 7add7f8 it also stepped to +1 V at both times, and the errors of the two
directions agreed to within 0.3 % at every corner, so the bench keeps one direction. The
late step sets the figure at every corner. With the 60 um top-plate switch it leaves
0.0090 LSB at ss_cold, against 69 LSB with 24 um (see Top-plate switch).

The eight DC codes are 16, 150, 300, 453, 601, 754, 899 and 1007. Every bit is 1 in some of
them and 0 in others, and every two bits differ in at least one, so a stuck bit or two
crossed bits show in the codes.

=========================== =============== ========================================
Figure                      Value           Run
=========================== =============== ========================================
sampled error, ss_cold      0.0090 LSB      tracking bench, ss_cold, commit fa5f515
sampled error, ss_hot       0.0005 LSB      tracking bench, ss_hot, commit fa5f515
sampled error, ff_hot       0.017 LSB       tracking bench, ff_hot, commit fa5f515
DC error, tt                0 LSB           conversions bench, tt at 1.2 V and at
                                            1.08 V, commit eb14d4c
DC error, ss_cold           0 LSB           conversions bench, former even codes,
                                            vcm 0.70 V
DC error, ff, 85 C, 1.08 V  0 LSB           conversions bench, ff_hot at vdd and
                                            vddd 1.08 V, former even codes, vcm 0.70 V
power                       81.38 uW        power bench, tt, vcm 0.70 V
=========================== =============== ========================================

Supply ripple
-------------

The ripple testbench (sar10/ripple.py) first finds the comparator's first-decision
threshold at trim words 63 and 31 with no ripple, then converts an input at the centre of
code 512 (word 63) and of code 515 (word 31) as that threshold places it, once quietly and
under the ripple at eight phases. Two different codes make a converter whose code is stuck
stop the testbench. The code shift of the rippled conversions is the supply_ripple row.

The threshold shift has two parts. The first-decision threshold is searched again under
the ripple with its edges 3 ns ahead of the decision's rising clock edge and of the
sampling instant, both directions, at each trim word. The decisions that end a conversion
are read from the comparator's input (top N less top P) 1 ns ahead of the rising edges of
bits 1 and 0 in every conversion: the rippled conversion's difference from the quiet one,
divided by the quiet conversion's input step between its last two trials, is the input
shift those decisions see. The comparator's own largest rippled shift at the trim word is
added to it, because the testbench does not search the comparator's threshold at the end
decisions themselves. ripple_threshold_shift takes the larger of the two parts.

On commit 3615c98 (``signoff sim signoff/sar10.toml ripple --corner CORNER``, comparator core
extracted, sampler and arrays as schematics) the end decisions' input shift was at most
0.012 LSB at ss_hot and 0.007 LSB at ff_cold, so the end decisions' figure (0.450 and
0.070 LSB) is set by the comparator's own shift (0.4375 and 0.0625 LSB) at both corners.

Reference
---------

The macro has one reference pin. It feeds the bottom-plate drivers and their predrivers
and is sensed at a gate by the comparator's load regulator, so it carries only the DAC's
switching charge. A static current through the reference's 100 ohm would scale every DAC
level: the preamplifier's 37 uA on the reference gave a gain error of 2 LSB at full scale
(see the note "Gain error from the shared reference"). The power bench measured 11.7 uA
average from vref at tt, the switching charge of both arrays (`signoff sim
signoff/sar10.toml power --corner tt`, schematic, with vcm at 0.70 V and before the last
change of the comparator core).

Testbench conventions
---------------------

The SAR control runs as XSPICE gates that Yosys synthesises from rtl/sar_ctrl.sv, and
sar10/gates.py writes the socket. The note "Control edges lost in the co-simulation" says
why it no longer runs in Icarus. Every transient of a measurement resets one ngspice
process, which reparses the same netlist. The same netlist and seed give the same
mismatch draws, and the offset bench repeats one untrimmed decision at the end to show
it. Every run
checks the control's outputs and the latch clock, and reruns at a smaller step where one
was off.

In the operating point the socket holds every output at 0 V, so the top-plate switches
are open. It releases the outputs to their reset values 0.1 ns into the transient,
because the operating point with preset high did not converge. The testbench sets both top plates to
vcm with .ic, and every run carries rshunt = 1e12 (a 1 Tohm resistor from every node to
ground) as an operating-point aid. Below 0 °C a run finds its operating point by
ngspice's transient from zero (optran, 1 ns steps over 1 µs) in place of Newton and
stepping, which failed there for some inputs and seeds (see the note "Operating point of
the converter testbench").

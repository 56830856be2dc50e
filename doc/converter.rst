Sampler and capacitor DAC
=========================

Each input is sampled on the bottom plates of a binary array of 1024 cap_cmim units
while the top plates sit on vcm. The top plates open first, so the sampled charge does
not depend on the input-dependent charge of the bottom switches. The bottom plates are
then driven to vref or ground by the trial code, and the comparator compares the two top
plates. The sampler is circuits/sampler.spice, one half of the DAC is
circuits/cdac.spice, and circuits/sar10.spice connects them to the comparator core.

Every figure below comes from a schematic simulation with the kit's models, junction
areas and estimated wire loads. The run that made it is named beside it.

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
F_1                      top plates open (sampling instant), bottom switches open 1.4 ns
                         later, drivers apply the first trial 1.4 ns after that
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

The top-plate switches are 24 um PMOS devices. A PMOS is used because the top plates swing
0.2 to 1.2 V at the first decision, and an NMOS gate held at 0 V would see 1.2 V against a
1.08 V supply. At the start of tracking the bottom plates fall from vref faster than the
top plate can follow, so the top plate is kicked by up to 1 V and recovers through its
switch in saturation. The first 6 um switch recovered too slowly (see the note "Top-plate
switch too weak after the preset").

Capacitor DAC
-------------

Every bit is built from repeated 1.5 x 1.5 um units, 3.6 fF each with perimeter, never
from one larger plate. The kit scales only the area term at its corners, so a large plate
would change the bit ratios at ss and ff, and m= copies would share one mismatch draw.
Each side holds 1024 units, 3.7 pF at typical and 4.0 pF at the wcs capacitor corner.

Each bit has a two-device driver on vref and a predriver on vref that decodes the driver
enable. The driver turns on through a long predriver device, so its plate ramps over
several driver time constants and the plates that hold their level stay near the rails
while the top plate steps. It turns off through short devices, so the two driver devices
never conduct together.

Budgets
-------

======================== ================================================================
Quantity                 Value
======================== ================================================================
kT/C noise               sqrt(2kT/C) = 47 uV rms differential at 27 C, against 564 uV of
                         quantisation noise
Unit matching            the kit's 1 % / sqrt(area in um^2) gives 0.67 % for the unit
MSB transition           DNL sigma about 0.15 LSB for the two arrays together
Tracking                 (100 ohm + 50 ohm + 400 ohm) x 4.0 pF = 2.2 ns in a 125 ns window,
                         so the kick recovery, not the time constant, sets the error
Top-plate attenuation    about 3 % from the comparator input and wire estimates; it scales
                         the input and the DAC alike, so it is no gain error
======================== ================================================================

Measured figures
----------------

=========================== =============== ========================================
Figure                      Value           Run
=========================== =============== ========================================
sampled error, tt           0.0002 LSB      tracking bench, tt, schematic
sampled error, ss_cold      9e-6 LSB        tracking bench, ss_cold, schematic
power                       78.98 uW        power bench, tt, schematic
=========================== =============== ========================================

The whole table of rows is in the README.

Reference pins
--------------

The plan had one reference pin. The preamplifier loads return to a reference so that the
latch overdrive does not follow vdda, but their 20 to 59 uA through the reference's 100 ohm
dropped the DAC reference by 4 to 6 mV. That is a gain error of up to 2 LSB at full scale,
which no trim removes (the first conversions at tt read errors from -2 to +2 LSB). The
loads therefore take their own pin, vrefc, which the testbench feeds from the same 1.0 V
through its own 100 ohm. The DAC reference vref then carries only switching current.

Testbench conventions
---------------------

The SAR control runs in Icarus under ngspice's d_cosim. The Icarus image runs once per
ngspice process, so every transient of a measurement is a fresh ngspice process on the
same netlist. The same netlist and seed give the same mismatch draws, and the offset bench
repeats its first untrimmed decision at the end to show it.

In the operating point the co-simulated control still holds every output at 0 V, so the
top-plate switches are open. The testbench therefore sets both top plates to vcm with .ic,
and every run carries rshunt = 1e12 (a 1 Tohm resistor from every node to ground) as an
operating-point aid. Without it the operating point at ss_cold failed for some inputs.
Through 1 Tohm a top plate loses under 1 uV in a conversion.

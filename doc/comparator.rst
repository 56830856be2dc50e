Comparator core
===============

The comparator core resolves one bit per clock from the two CDAC top plates. A
resistively loaded NMOS preamplifier drives a StrongARM latch, an SR latch holds
the decision, and a 6-bit sign-magnitude array of MIM capacitors on the latch
integration nodes removes the offset. A constant-gm reference on rppd biases the
preamplifier tail through a simple mirror, and the preamplifier loads return to
a rail that a small regulator holds near vref. The core is one subcircuit,
``comparator`` in circuits/comparator.spice, built from five blocks with one file
each (bias, regulator, preamp, latch and trim).

Ports
-----

=========================== ========= ====================================================
Pin                         Direction Function
=========================== ========= ====================================================
vdda, vssa                  supply    1.08 to 1.32 V
vref                        in        1.0 V reference, sensed at a gate only
inp, inn                    in        CDAC top plates, common mode vcm = 0.65 V
clkc                        in        latch clock, 0 to vdda, high evaluates, low resets
trim5                       in        trim sign, static
trim4 to trim0              in        trim magnitude, trim4 the MSB, static
cmp                         out       decision, high when v(inp) − v(inn) is above the threshold
=========================== ========= ====================================================

The core draws no static current from vref. Its whole supply current comes from
vdda.

Operation
---------

While clkc is low the latch is reset and the preamplifier settles on the new
trial. The rising edge of clkc starts the latch. cmp changes within a few
nanoseconds of the edge and holds its value through the following reset phase
until the next evaluation. The clock is buffered inside the core, so clkc sees
two small inverter gates.

The trim pins are static. With trim5 high and magnitude m the threshold moves by
about +m·w, so cmp decides 0 more often at zero input. With trim5 low it moves by
about −m·w. Magnitude 0 leaves the core untrimmed whatever trim5 is.

Each top plate carries the array (3.69 pF), an attenuation capacitor to vssa
(0.80 pF) and about 0.13 pF of wiring and gates, so the core sees α ≈ 0.8 of the
converter input. Every trim figure below is referred to the converter input.

Bias
----

The reference is a beta multiplier with K = 4 (4 µm and 16 µm NMOS at
L = 0.6 µm), a PMOS mirror at L = 2 µm and a 12 kΩ rppd resistor made of six
2 kΩ units. Each branch carries about 5 µA at tt. The preamplifier pair runs at
the same L as the diode device and half its current density, so its gm still tracks 1/R. A weak
long-channel pull-up senses a dead loop and switches on a device that pulls the
PMOS gate down. Once the loop runs, a mirror of the bias holds the sense node
near ground and the start-up device carries no current.

A 4 µm × 12 µm PMOS from the mirror gate to vdda (about 550 fF) holds the mirror's
gate-source voltage through a fast vdda step. Without it, a 100 mV step on vdda moves
the bias current for some nanoseconds, and with it the preamplifier gain and the
weight of the trim, which acts behind the preamplifier (see the design note Supply
ripple moves the trim weight).

Load regulator
--------------

The preamplifier loads draw 19 to 58 µA over the corners. On vref that current
would lower the shared reference across its 100 Ω source by up to 5.8 mV, and on
vdda the latch overdrive would follow the supply. The loads therefore return to a
rail made by circuits/regulator.spice, which holds it at vref.

A PMOS pass device (115.2 µm × 0.2 µm) feeds the rail from vdda and mirrors a
diode-connected PMOS, so its gate follows vdda through a supply step. At 1.08 V
only 80 mV is left across it, and at 85 °C it leaves saturation, so the loop gain
must come from the error amplifier. The amplifier has two paths:

- The fast path is an NMOS pair that sees vref and the rail through two equal
  source followers, which move both inputs down one VGS so that the pair stays
  saturated at 1.08 V. The sense side's PMOS diode is copied 19/20 onto the drive
  side, so the drive diode carries only a small share of a side's current at
  balance, while a change of the pair's current reaches it from both sides.
- The slow path is a second, long-channel pair on the same shifted inputs. It
  integrates the error on a PMOS capacitor to vdda and feeds the sense side's
  diode through a PMOS, which cancels the fast path's offset and raises the DC
  loop gain. Its capacitor returns to vdda, so a supply step moves the injector's
  gate with its source. With the capacitor to vssa instead, a supply step reached
  the rail as 17 to 22 mV (block schematics).

The rail carries 20 pF of NMOS gate oxide, which sets the dominant pole, so the
unity-gain frequency stays below the drive node's pole at every corner.

The stability testbench (benches/stability.sp) opens the loop at the gate that
senses the rail, with the preamplifier, latch and trim as load, and runs an AC
analysis. The loop gain is read at 1 kHz. The supply step testbench
(benches/supply_step.sp) steps vdda by 50 mV in 1 ns with the latch in reset and
reports the largest move of the rail from the start of the step to 100 ns after it,
the rail level, the drop across the pass device and the regulator's own power from
vdda. Both ran with ``signoff sim signoff/sar10.toml BENCH --corner CORNER`` on the
tree of commit 27f592b, the stability testbench on the block schematics and the
supply step testbench on the extracted core:

========= ========= ========= ============ ======= ========= ======= ===========
Corner    Loop gain Unity     Phase margin Rail    Pass drop Step    Quiescent
========= ========= ========= ============ ======= ========= ======= ===========
tt        52.2 dB   9.9 MHz   72.5°        1.001 V 199 mV    1.36 mV 28.4 µW
ss_cold   46.2 dB   6.4 MHz   77.1°        0.999 V 81 mV     1.47 mV 12.5 µW
ss_hot    33.3 dB   6.5 MHz   84.5°        1.001 V 79 mV     3.42 mV 23.0 µW
ff_cold   58.1 dB   13.2 MHz  69.8°        1.001 V 319 mV    1.29 mV 32.4 µW
ff_hot    51.3 dB   12.5 MHz  71.3°        1.003 V 317 mV    1.38 mV 52.3 µW
========= ========= ========= ============ ======= ========= ======= ===========

The rows regulator_step (at most 12 mV), regulator_phase_margin (at least 60°) and
regulator_loop_gain (at least 20 dB) hold at every corner. At the three crossings of
the crossings configuration (``signoff sim crossings/crossings.toml stability
--corner CROSSING``, same tree) the loop gain and phase margin are 45.3 dB and 77.8°
at ss_cold_bcs, 30.6 dB and 87.0° at ff_hot_low and 31.7 dB and 86.3° at
tt_hot_low. The loop gain is lowest hot at the low supply, where the pass device is
furthest into its linear region. The planted fault regulator_sense_fixed, which
wires the sense input to vref, leaves a rail step of 28.4 mV at tt and 26.0 mV at
ss_hot.

Preamplifier
------------

The pair (28.8 µm × 0.6 µm each in eight fingers, W·L = 17.3 µm²) carries half of a
36 µA tail at tt. It runs at half the bias device's current density, which raises its
gm at the same current and lowers the noise (design note Real-number model). Its loads are seven 2 kΩ rppd units on each side, the same unit as the bias
resistor. Each output carries a 29 fF MIM capacitor that absorbs the kick of the
latch's rising clock edge (see the failure note on the preamplifier pair at the
latch clock edge).

Noise
-----

The noise testbench runs .noise on the core with its inputs at vcm and the latch
held in reset. The source resistors of the testbench are silent, so the figure
holds only the core. The result is an estimate from .noise, referred to the
preamplifier input and integrated from 1 Hz to 1 GHz.

============================= ======= ======= ======= ======= =======
Figure (noise testbench)      tt      ss_cold ss_hot  ff_cold ff_hot
============================= ======= ======= ======= ======= =======
preamp_noise_mv               0.311   0.313   0.386   0.241   0.305
load_noise_mv (rppd share)    0.145   0.159   0.189   0.108   0.137
============================= ======= ======= ======= ======= =======

These figures are of the core with the earlier 14.4 µm pair. With the pair at 28.8 µm
the testbench gives 0.269 mV at tt (load share 0.121 mV) and 0.332 mV at ss_hot (load
share 0.157 mV), from ``signoff sim signoff/sar10.toml noise`` at those corners on the
tree of commit 78ab247 with the core extracted. The other corners were not run on it.

The specification's limit of 0.4 mV applies at tt. Referred to the converter
input, divide by α ≈ 0.8 (0.34 mV at tt).

Latch
-----

The StrongARM latch has a 1.5 µm × 0.75 µm input pair. The long channel gives a
low threshold, so the overdrive stays near 0.4 V with an input common mode near
0.75 V, and the small gate limits the kick into the preamplifier. Each
integration node carries a 640 fF MIM capacitor (14 µm × 30.4 µm), which sets the
share of one trim unit (see Trim). The outputs drive two equal inverters and a NOR SR latch,
followed by a buffer that drives the logic input and about 5 fF of wire. The
cross-coupled NMOS are 2 µm wide, so that regeneration starts before the input pair
leaves saturation with the wiring of the drawn core on the latch nodes.

Headroom
--------

The headroom testbench holds both inputs at vcm through the top-plate load and
runs two clock cycles. It reads the PSP model's own VDS − VDSAT (``vsat``) of
each device. The preamplifier tail and pair are read from the reset phase before
the second evaluation until the end of that integration, so the window includes
the dip of the pair at the rising clock edge. The latch pair is read over its
integration, from the rising clock edge until the first latch output falls below
90 % of vdda. margin_mv is the least of the three.

============ ======= ======= ====== ======== ========== =========
Corner       Tail    Pair    Latch  margin   Core power Unit
============ ======= ======= ====== ======== ========== =========
tt           214     257     215    214      95.5       mV, µW
ss_cold      186     454     21     21       49.0       mV, µW
ss_hot       193     240     112    112      78.6       mV, µW
ff_cold      240     295     295    240      108.2      mV, µW
ff_hot       232     63      425    63       164.6      mV, µW
============ ======= ======= ====== ======== ========== =========

The table comes from the extracted core (``signoff sim signoff/sar10.toml headroom
--corner X``, one run a corner, on the tree of commit 27f592b). Every device keeps a
positive margin, so the headroom row holds at every corner. The latch pair is tightest
at ss_cold, where it keeps 20.6 mV. It kept 49.4 mV there with the former regulator
(same testbench, tree of commit 0c3c6e3), whose rail sat about 20 mV under vref at
ss_cold. The rail now sits at vref, which raises the latch's input common mode by as
much. With the drawn wiring (about 22 fF on each latch output and 26 fF on each
integration node) and the first 1 µm cross-coupled NMOS the latch pair fell to
−12.7 mV there. The pair is now 2 µm (see the note "Latch pair out of saturation with
the drawn wiring"). On the schematic, before the wiring was drawn, raising vcm to
0.70 V left the preamplifier pair at ff_hot with 26.9 mV (``--corner ff_hot --at
vcm=0.70``), so 0.65 V is the setting to use. The preamplifier pair at ff_hot keeps
63.4 mV.

Core power is vdda times the average vdda current over one clock cycle of the
same testbench. At tt it is 95.5 µW on the extracted core, of which the regulator takes
28.4 µW (supply step testbench, commit 27f592b).

Trim
----

Each magnitude bit has a binary group of 2.7 µm × 2.7 µm MIM units (11.4 fF) on
each integration node, 1 to 16 units, standing in columns of up to eight. A select
cell (a NAND of the magnitude bit and the sign or its complement) drives one PMOS
switch between the node and the group, and an NMOS that grounds the group while it
is idle, so no node floats. Each integration node carries a 640 fF MIM capacitor
(14 µm × 30.4 µm), which sets the share of one unit and with it the first step.

A capacitive imbalance x shifts the threshold by about Vov·x/(2 + x) at the latch,
divided by the preamplifier gain at the input. A bit switches its units together
with the wiring of its group's node, which the extracted core puts at 3.2 fF for
bit 0 to 11.2 fF for bit 4, of which 0.37 to 0.58 fF runs to the latch node itself.
About 2.6 fF of it comes from the via stack, the TopMetal1 tab and the stubs to the
switch and park device, and does not grow with the group. On the former 2.1 fF unit
that fixed part was 0.8 of a unit, so code 31 switched only about 19 times the load
of code 1. On the 11.4 fF unit it is about 0.23 of a unit, and code 31 switches 27
times the load of code 1 before the latch compresses it. Keeping the sheet inside
the MIM does not lower the extracted wiring, because the extraction counts the
TopMetal1 over the Metal5 bottom plate as well, so the larger unit is the cure. The
span in mV follows the total switched capacitance against the node, and the number
of first steps in it follows the wiring, so the integration capacitor was sized
after the unit to hold the first step where it was.

Going from code m to m + 1 adds the group of the lowest clear bit and removes the
groups below it. With the extracted loads no such change adds more than the first
step's load: every even code to the next odd one adds bit 0 alone, and the change to
code 16 adds the least, about a third of it. A scratch copy of the trim
testbench that stepped codes +7, +8, +15 and +16 at tt instead (ngspice on the
extracted netlist of commit 3802b3f) found 0.80 mV from code 7 to 8 and 0.33 mV from
code 15 to 16, against the first step of 1.28 mV.

The trim testbench drives each core input through a 3.69 pF MIM capacitor that
stands for the array, with the attenuation capacitor and 80 fF of wiring at the
core input. The top plates start at vcm and float, as after the sampling instant,
so every threshold is referred to the converter input. The testbench buffers the
12 MHz clock and steps the trim code through 0, +1, +31 and −31 in one transient.
Each code gets a rising staircase of ten levels, one decision a clock, first
coarse and then ten times finer inside the bracket that the coarse pass found. A
code whose decisions do not change exactly once stops the run with an error. The
fine resolution is 0.04 mV at codes 0 and +1 and 0.35 mV at ±31. The drawn core
puts code 0 near +1.1 mV, so the range of code +1 starts at −0.4 mV. The testbench
then repeats the search at the trim point (27 °C, 1.2 V, same process) in the
same session and prints the drift of the weight, taken as the range from −31 to
+31 over 62.

The table below comes from the extracted core (``signoff sim signoff/comparator.toml
trim --corner X``) on the tree of commit 3802b3f. The tt row is its trim point.

======== ======== ============= ============ ============= ================
Corner   span_mv  step_code1_mv mean_step_mv Step at 27 °C weight_drift_pct
======== ======== ============= ============ ============= ================
tt       28.505   1.28          0.92         1.28          0.0
ss_cold  25.525   1.04          0.82         1.24          −9.9
ss_hot   29.905   1.32          0.96         1.24          +5.6
ff_cold  26.845   1.20          0.87         1.32          −6.7
ff_hot   28.665   1.36          0.92         1.32          −0.6
======== ======== ============= ============ ============= ================

The span is at least 24 mV at every corner, as the trim budget asks, and smallest at
ss_cold. On the same tree before the array was changed (commit 27f592b, with the
redrawn regulator) the testbench gave 18.915 mV at ss_cold, below the 20 mV of the
row trim_span, with a first step of 1.20 mV at ss and 27 °C and a drift of −11.4 %
(design note Trim span lost to the group wiring). The first step at 27 °C and 1.2 V
is 1.28 mV at tt, 1.24 mV at ss and 1.32 mV at ff. It still lies above the target
window of 0.75 to 1.1 mV, though below the 1.32 mV (tt), 1.28 mV (ss) and 1.40 mV
(ff) that signoff/pending records for the former array. At ss it is one resolution
step (0.04 mV) above the 1.20 mV of commit 27f592b. The step stays open in
signoff/pending.

The larger node capacitance slows the latch. A scratch testbench that clocks the
extracted core at ss_cold with 1 mV at its input, alternating in sign, found the
decision 8.7 to 9.4 ns after the clock edge with the present array (commit 3802b3f),
against 4.4 to 4.6 ns with the former one (commit 27f592b), and the latch nodes
within 0.1 mV of vdda at the end of each reset phase in both.

The offset bench prints each seed's span as span_estimate_mv, on the side that its
trim uses. It has the untrimmed threshold and the threshold at the kept magnitude m,
both at the trim point, and scales their difference by the array's shape,
f(x₃₁)/f(xₘ) with f(x) = x/(2 + x) and the imbalance of each bit taken from the
extracted loads and fitted to the trim testbench at tt (sar10/offset.py). The
sample's own overdrive and gain scale every code alike, so they cancel. The estimate
costs no simulation, but it rests on the array's shape, and the 0.1 mV resolution of
the two thresholds becomes about 2 mV at magnitude 1 and 0.2 mV at magnitude 16. A
seed that keeps magnitude 0 gets no estimate. Measuring the span instead takes two
more threshold searches at ±31, about eight first decisions each from a 6 mV bracket,
against the 39 runs of a seed today (six trim decisions, six for each threshold at
the trim point, five at each crossing and one repeat), so it adds about 40 %.

Trim drift
~~~~~~~~~~

The four crossings of 1.08 and 1.32 V with −40 and 85 °C were run on each
process with the same testbench on the extracted core, on the tree of commit
d1b69de. The tt process takes ``--corner tt --at vdd=1.08,1.32 --at temp=-40,85``,
and ss and ff take their two corners with ``--at vdd=1.08,1.32``. The drift is taken
against the trim point of the same process.

======= ========= ========= ========= =========
Process 1.08 V,   1.08 V,   1.32 V,   1.32 V,
        −40 °C    85 °C     −40 °C    85 °C
======= ========= ========= ========= =========
tt      −5.2 %    +3.9 %    −4.6 %    −0.7 %
ss      −6.6 %    +4.6 %    −2.6 %    0.0 %
ff      −4.5 %    +3.9 %    −5.8 %    0.0 %
======= ========= ========= ========= =========

All twelve points stay within the 12 % budget, and the crossing ss_cold_bcs gives
−8.5 % (see the design note Crossings). These crossings are of the former array and
were not run on the present one, whose corners drift between −9.9 % and +5.6 %
(table in Trim). A drift of 0.0 % means that the ends of the
range moved equally within the testbench's resolution. On the schematic the slow
process at 1.08 V and −40 °C drifted −14.3 %, because the latch input pair works in
moderate inversion there. The extracted core, with the drawn wiring and the 2 µm
cross-coupled pair, drifts less at that point. Which of the two changes does it was
not separated. The extracted figures are the ones that the macro is signed off on.

Offset
------

The kit gives 3.9 mV·µm over sqrt(W·L) for the threshold of one device. The
preamplifier pair (17.3 µm² each) gives 1.33 mV σ for the pair at the core
input (1.88 mV with the 8.64 µm² devices of the earlier tree). The latch pair (1.125 µm² each) gives 5.2 mV at the latch input, which the
preamplifier gain divides at the core input. At the converter input both are
divided by α ≈ 0.8 again. These are estimates from the kit's coefficient.

Mismatch runs
~~~~~~~~~~~~~

You run the offset bench on fifteen seeds at tt with ``make offset-seeds CORES=5``
(``signoff sim signoff/sar10.toml offset --corner tt --samples 15``), which prints the
table below from the logs. Seeds 1 to 5 are the ones that CI runs. It ran once, on the tree of commit d1b69de
(2026-12-23), with the extracted core, in about an hour on five cores. Each seed is
trimmed at 27 °C and 1.2 V, and its code is then held at the four crossings of 1.08
and 1.32 V with −40 and 85 °C. Thresholds are in mV at the converter input.

==== ======== ======= ========== =========== ========== =========== ==========
Seed Before   After   1.2 V      1.08 V      1.08 V     1.32 V      1.32 V
                      27 °C      −40 °C      85 °C      −40 °C      85 °C
==== ======== ======= ========== =========== ========== =========== ==========
1    +3.406   1.031   +0.906     +0.906      +0.844     +0.906      +1.031
2    +2.656   1.094   +0.969     +0.969      +1.094     +0.844      +1.094
3    +0.094   0.406   +0.094     −0.031      +0.156     +0.031      +0.406
4    −0.219   0.531   −0.219     −0.344      −0.531     −0.031      −0.156
5    +0.844   1.156   +0.844     +0.969      +0.469     +1.156      +0.719
6    +3.656   0.719   +0.406     +0.531      +0.719     +0.031      +0.656
7    −0.469   0.719   −0.531     −0.656      −0.281     −0.719      −0.281
8    +0.219   0.344   +0.219     +0.094      +0.281     +0.094      +0.344
9    −0.844   1.031   −0.844     −1.031      −0.844     −0.844      −0.594
10   +6.531   0.344   +0.094     +0.344      +0.219     −0.156      +0.219
11   +0.969   1.344   +0.969     +0.656      +1.344     +0.594      +1.156
12   +0.344   0.469   +0.344     +0.094      +0.469     +0.094      +0.469
13   −0.281   0.656   −0.344     −0.219      −0.656     −0.031      −0.469
14   +4.844   1.094   +0.719     +0.656      +0.781     +0.594      +1.094
15   +3.094   0.594   +0.469     +0.531      +0.469     +0.469      +0.594
==== ======== ======= ========== =========== ========== =========== ==========

"After" is the largest magnitude over the five held points. No seed goes above
1.344 mV, against the 3 mV limit of offset_trimmed. The untrimmed offsets of the fifteen
seeds have a sample σ of 2.23 mV (the stretch row asks under 5 mV).

In that run seeds 6 and 7 gave no figure. At 1.08 V and −40 °C ngspice found no
operating point for them at either maximum step, and every node voltage was NaN after
gmin and source stepping. Their rows above come from a second run, ``signoff sim
signoff/sar10.toml offset --corner tt --samples 7`` on the tree of commit 2bd8b73
(2026-12-24), printed by ``python3 -m sar10.runs offset``. By then the operating point
below 0 °C was found by a transient from zero (design note Operating point of the
converter testbench), but ngspice's rounds of analog and event solutions were still on.
Seeds 1 to 4 of that run repeated the first run's figures at every point. Seed 5 stopped
at 1.32 V and −40 °C in the first timepoint after the operating point, one of the two
cases that led to solving the analog side once (noopalter). Seed 5 is one of CI's five
seeds, which run with the final setting.

The bias capacitor xmdec was added to the core after that run. The kit draws its
mismatch in the order of the netlist's devices, so since then each seed is another chip.
CI's five seeds in the CI run on commit 0f1c6e2 (printed by ``python3 -m sar10.runs
offset build/signoff/sar10 --samples 5``) gave:

==== ======== ======= ========== =========== ========== =========== ==========
Seed Before   After   1.2 V      1.08 V      1.08 V     1.32 V      1.32 V
                      27 °C      −40 °C      85 °C      −40 °C      85 °C
==== ======== ======= ========== =========== ========== =========== ==========
1    −6.656   1.281   −0.781     −1.281      −0.906     −0.656      −0.781
2    +4.156   0.344   +0.031     −0.031      +0.219     −0.219      +0.344
3    +0.906   0.906   +0.906     +0.844      +0.844     +0.906      +0.906
4    +0.844   0.969   +0.844     +0.719      +0.969     +0.719      +0.969
5    −2.969   1.531   −1.094     −1.531      −0.969     −1.281      −0.781
==== ======== ======= ========== =========== ========== =========== ==========

No seed goes above 1.531 mV after trim. The untrimmed σ of these five is 4.158 mV. The
fifteen seeds were not run again on this tree.

The wider preamplifier pair changed the netlist again, so each seed is once more another
chip. CI's five seeds gave the same figures in the CI runs on commits 3cd2912 and
6d74bd1:

==== ======== ======= ========== =========== ========== =========== ==========
Seed Before   After   1.2 V      1.08 V      1.08 V     1.32 V      1.32 V
                      27 °C      −40 °C      85 °C      −40 °C      85 °C
==== ======== ======= ========== =========== ========== =========== ==========
1    −7.094   0.406   −0.156     −0.406      −0.219     −0.094      −0.406
2    +2.344   0.281   +0.094     +0.281      −0.031     +0.156      +0.031
3    −2.156   0.344   −0.156     −0.281      +0.031     −0.344      −0.094
4    −1.969   1.094   −0.719     −1.094      −0.406     −1.031      −0.469
5    +2.906   0.844   +0.656     +0.844      +0.781     +0.594      +0.781
==== ======== ======= ========== =========== ========== =========== ==========

No seed goes above 1.094 mV after trim, and the untrimmed σ of these five is 4.052 mV.

The fifteen seeds ran on the tree of commit a9b7b05, whose circuits are those of commit
3cd2912, with the extracted core (``make offset-seeds CORES=8``, 2026-12-25, 59 minutes
on eight cores, 01:58 to 02:57). Seeds 1 to 5 repeat CI's figures above at every point:

==== ======== ======= ========== =========== ========== =========== ==========
Seed Before   After   1.2 V      1.08 V      1.08 V     1.32 V      1.32 V
                      27 °C      −40 °C      85 °C      −40 °C      85 °C
==== ======== ======= ========== =========== ========== =========== ==========
1    −7.094   0.406   −0.156     −0.406      −0.219     −0.094      −0.406
2    +2.344   0.281   +0.094     +0.281      −0.031     +0.156      +0.031
3    −2.156   0.344   −0.156     −0.281      +0.031     −0.344      −0.094
4    −1.969   1.094   −0.719     −1.094      −0.406     −1.031      −0.469
5    +2.906   0.844   +0.656     +0.844      +0.781     +0.594      +0.781
6    −0.969   1.156   −1.031     −0.906      −1.094     −0.906      −1.156
7    −2.031   0.281   −0.031     +0.031      −0.219     +0.094      −0.281
8    −3.594   0.219   −0.031     −0.094      −0.219     +0.219      −0.094
9    −3.469   0.344   −0.031     −0.094      −0.031     −0.094      −0.344
10   −1.406   0.594   −0.219     −0.094      −0.594     +0.156      −0.469
11   +0.719   0.844   +0.719     +0.656      +0.844     +0.594      +0.781
12   −3.469   0.406   −0.156     −0.219      −0.406     +0.031      −0.406
13   −1.844   0.969   −0.656     −0.969      −0.531     −0.781      −0.469
14   −3.156   1.344   −1.094     −1.344      −0.969     −1.219      −1.094
15   −2.781   1.219   −0.719     −0.531      −1.094     −0.344      −1.219
==== ======== ======= ========== =========== ========== =========== ==========

No seed goes above 1.344 mV after trim (seed 14), against the 3 mV limit of
offset_trimmed. The untrimmed offsets of the fifteen seeds have a sample σ of 2.48 mV
(the stretch row asks under 5 mV); CI's five seeds, with seed 1 at −7.094 mV, give the
larger σ of 4.052 mV. The trim magnitudes the production procedure chose run from 0 to
9 of 31 (read from each seed's log), so no seed comes near the end of the trim range.

Start-up
--------

The start-up testbench compares the tail current of the preamplifier, read from
the tail device, with its value when the supply is simply on, in three cases:
vdda ramped from 0 over 100 µs, over 10 ns, and held at vdd while two bench
switches keep the mirror gate at vdda and the reference gate at ground for
100 ns. The held case starts from the bias's zero-current state with the supply
already up, and only the start-up circuit can leave it. The testbench stops with
an error if the switches do not bring the tail current below 1 % of its value
first. All three ratios are 1.000 at all five corners (startup testbench).

The planted fault tests/faults/startup_cut.patch ties the gate of the kick
device to vssa. With it applied to a copy of the tree, the held case and the fast
ramp give 1.5·10⁻⁴ (tt) and 5.5·10⁻⁷ (ss_cold), and the row fails. At
ff_hot leakage alone starts the loop.

Running the testbenches
-----------------------

The figures in this document come from schematic simulations in ngspice with the
kit's models and junction areas, made while the core was designed. A table that
comes from the extracted core (the drawn layout, see the design note Comparator
core layout) says so, and each table names the testbench that made it. You run a
testbench at one corner with::

    signoff sim signoff/sar10.toml BENCH --corner CORNER

and at another supply or temperature with ``--at vdd=1.32 --at temp=-40``. The
corners are those of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot).

An extracted core renames its devices. The benches that read a device's own
figures (the headroom bench's vsat, the start-up bench's tail current and the
supply-step bench's branch currents) therefore read them from a replica. A
replica is a copy of the device at its own size, placed in the bench on the
terminal voltages of the original through unity VCVS. On the schematic the
replica gives the device's own figure. At tt the headroom is 186.16 mV by replica
and 186.16 mV from the devices (``signoff sim signoff/sar10.toml headroom --corner
tt --schematic``). A test (tests/test_replicas.py) finds every replica of the headroom
and supply-step benches by the nets it sits on and fails when its width, length or
finger count differs from the device of circuits/ on those nets. The noise bench finds
the preamplifier's load units by their nets in the run's netlist.

Simulation time
---------------

One thread, wall time of one run with ``signoff sim`` at tt:

============ ==========
Testbench    Time
============ ==========
trim         about 2.3 min (four transients)
startup      6 s
headroom     4 s
stability    1 s
supply_step  6 s
noise        2 s
============ ==========

Limitations
-----------

- The first trim step at 27 °C and 1.2 V is 1.24 to 1.32 mV on the extracted core,
  above the target window of 0.75 to 1.1 mV (design notes Trim step widened by the
  group wiring and Trim span lost to the group wiring).
- The stability testbench instantiates the core's blocks from their schematics to open
  the loop, so the phase margin is a schematic figure.
- A transient of the core at a 2 ns maximum step can decide the wrong way within a few
  mV of the threshold (design note Wrong first decisions at a 2 ns maximum step). The
  converter testbenches and the model testbench read their decisions at a 0.5 ns
  maximum step. The trim testbench runs at a 2 ns maximum step. Its figures came out
  the same at 0.5 ns in one comparison on the tree of the drawn core, which does not
  cover later trees.

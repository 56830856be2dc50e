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

Latch clock, enable copy and clock buffer (draft)
-------------------------------------------------

This section records the cures of design review cases X1 and X2 that are built in the
comparator and the CDAC. Every figure is from the stress bench (``signoff sim
signoff/sar10.toml stress --corner CORNER``) with the comparator core extracted, on commit
27f592b before the change and 4b129fd after it. The sampler's devices are left out here,
because its top-plate switch and boosted gate are cured separately.

The causes measured on 27f592b are these:

- At each rising latch clock, outx and outy float at vdda while clock wiring couples into
  them (1.23 fF from clk to outx in the extraction). outx reaches 1.247 V at tt and 1.372 V
  at ff_cold, and the set and reset inverters see it across gate and drain.
- The rising clkc lifts clkb above vdda through 4.10 fF of wiring, to 1.267 V at tt, and
  its falling edge pulls clkb to -0.059 V.
- At the preset the predrivers' ngates fall under the long PMOS enable devices, whose
  channels pull enn_slow down to -0.120 V at tt and -0.141 V at ff_cold. The enable en
  sits at vddd on the gate of its driver, so every millivolt below 0 V counts.

The cures are described in the design note Latch outputs kicked by the clock wiring and
in circuits/cdac.spice. The latch clock runs behind grounded shield tracks, and a clkb
finger cancels what is left on the outputs. The clock buffer's stages are spaced apart,
and clkc and clkb lie in separate, shielded groups. enn_slow has a driver six times as
strong and a 270 fF capacitor. Its edges at tt slow from 0.27 ns to 1.01 ns (rising) and
from 0.20 ns to 0.39 ns (falling), which these slow enable copies allow.

===================================== ======== ======== ======== ======== ======== ========
Device group (node pair)              tt       tt       ss_cold  ss_cold  ff_cold  ff_cold
                                      before   after    before   after    before   after
===================================== ======== ======== ======== ======== ======== ========
enable copy (en, enn_slow)            1.100    1.022    1.084    1.044    1.107    1.019
set and reset inverters (outx, set)   1.040    1.005    1.041    1.019    1.040    1.005
set and reset inverters (outy, rst)   1.030    1.015    1.032    1.020    1.031    1.015
clkb above vdda (clkb, 0)             1.056    1.022    1.077    1.031    1.051    1.020
clkb against clk (clkb, clk)          1.054    1.021    1.076    1.030    1.049    1.019
clkb below 0 V (clkb, vdda)           1.049    1.019    1.073    1.029    1.043    1.017
===================================== ======== ======== ======== ======== ======== ========

After the change enn_slow stays within 21 mV of 0 V at the three corners (-17 mV at tt,
-13 mV at ss_cold, -21 mV at ff_cold). What the enable copy still shows is the enable itself, which
overshoots vddd to 1.227 V at tt.

What is left after the cures
----------------------------

On 4b129fd the bench lists 331 devices above 1.0 at tt and ff_cold and 333 at ss_cold,
of which 190 (192 at ss_cold) are outside the sampler. They fall into these groups, each
with its largest ratio:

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

The SR latch became worse at ss_cold (1.066 before): its nodes lost clock wiring, so the
same charge from the set and reset edges moves them further. Capacitors on its stack nodes
and outputs are the likely cure and are not built. Reversing the NOR
stacks, so that the device on the output takes the other input, made q reach 1.087 at
ss_cold and was dropped. The row stays in signoff/pending.

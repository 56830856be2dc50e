Comparator core
===============

The comparator core resolves one bit per clock from the two CDAC top plates. A
resistively loaded NMOS preamplifier drives a StrongARM latch, an SR latch holds
the decision, and a 6-bit sign-magnitude array of MIM capacitors on the latch
integration nodes removes the offset. A constant-gm reference on rppd biases the
preamplifier tail through a simple mirror. The core is one subcircuit,
``comparator`` in circuits/comparator.spice, built from four blocks with one file
each (bias, preamp, latch and trim).

Every figure in this document comes from a schematic simulation in ngspice with
the kit's models, junction areas and estimated wire loads. The bench and corner
are named with each figure. Operating points, gain, bandwidth, decision time and
current come from short runs of the same core outside the sign-off benches, and
the drift runs use the trim testbench at the extra supply and temperature points.

Ports
-----

=========================== ========= ====================================================
Pin                         Direction Function
=========================== ========= ====================================================
vdda, vssa                  supply    1.08 to 1.32 V
vref                        in        1.0 V reference, return of the preamplifier loads
inp, inn                    in        CDAC top plates, common mode 0.70 V
clkc                        in        latch clock, 0 to vdda, high evaluates, low resets
trim5                       in        trim sign, static
trim4 to trim0              in        trim magnitude, trim4 the MSB, static
cmp                         out       decision, high when v(inp) − v(inn) is above the threshold
=========================== ========= ====================================================

Operation
---------

While clkc is low the latch is reset and the preamplifier settles on the new
trial. The rising edge of clkc starts the latch. cmp changes within about 3 ns of
the edge and holds its value through the following reset phase until the next
evaluation. The clock is buffered inside the core, so clkc sees two small
inverter gates.

The trim pins are static. With trim5 high and magnitude m the input-referred
threshold moves by about +m·w, so cmp decides 0 more often at zero input. With
trim5 low it moves by about −m·w. Magnitude 0 leaves the core untrimmed whatever
trim5 is, because both integration nodes then carry the same switches and no
capacitor.

Bias
----

The reference is a beta multiplier with K = 4 (8 µm and 32 µm NMOS at
L = 0.6 µm), a PMOS mirror at L = 2 µm and a 6 kΩ rppd resistor made of three
2 kΩ units. It sets gm of its diode device to about 1.16/R at tt, a relation
that holds in weak and moderate inversion alike. The preamplifier pair runs at the same L and
current density as the diode device, so its gm tracks 1/R as well. A weak
long-channel pull-up senses a dead loop and switches on a device that pulls the
PMOS gate down. Once the loop runs, a mirror of the bias holds the sense node near
ground and the start-up device carries no current.

The bias draws 21 µA from vdda at tt (transient, reset phase).

Preamplifier
------------

The pair (14.4 µm × 0.6 µm each) carries half of a 37 µA tail at tt. Its loads
are seven 2 kΩ rppd units on each side, the same unit as the bias resistor, so the
gain is set by the ratio of seven to three units and by the density ratio of the
pair to the bias device.

The loads return to vref instead of vdda. The latch input common mode is the
preamplifier output, and the trim weight scales with the latch overdrive, so an
output that followed vdda would move the trim weight with the supply. With the
loads on vref the output common mode is vref minus the load drop, and the load
drop grows with temperature about as fast as the latch threshold falls. Note that
the tail current then flows in the reference pin (37 µA at tt, 59 µA at ff_hot),
which drops 3.7 to 5.9 mV across the 100 Ω source of the reference.

The operating points below come from an operating-point run with both inputs at
0.70 V and the latch in reset. Gain and bandwidth come from an AC run into the
latch and trim load.

======== ========= ============= ============= ============ ===========
Corner   Tail (µA) Output CM (V) Latch Vov (V) Gain (V/V)   −3 dB (MHz)
======== ========= ============= ============= ============ ===========
tt       37.1      0.737         0.40          3.95         810
ss_cold  19.7      0.848         0.41          3.67         690
ss_hot   34.0      0.734         0.38          3.47         750
ff_cold  37.8      0.759         0.43          4.49         880
ff_hot   59.3      0.617         0.37          3.97         960
======== ========= ============= ============= ============ ===========

The latch overdrive is the preamplifier output less the threshold that the model
reports for the latch input device. It stays between 0.37 and 0.43 V at every
corner, well above the 0.25 V that the trim needs.

The gain falls short of the planned 4 to 6 (3.5 to 4.5 over the corners),
because the output resistance of the pair at L = 0.6 µm is only a few times the
load. The trim weight and its drift are measured on the whole core and already
contain this gain. A longer pair and bias device would raise it, but a longer
pair needs more gate voltage, and the output at ff_hot already sits at 0.62 V.

Noise
-----

The noise testbench runs .noise on the core with its inputs at 0.70 V and the
latch held in reset. The source resistors of the testbench are silent, so the
figure holds only the core. The result is an estimate from .noise, referred to
the input and integrated from 1 Hz to 1 GHz.

============================= ======= ======= ======= ======= =======
Figure (noise bench)          tt      ss_cold ss_hot  ff_cold ff_hot
============================= ======= ======= ======= ======= =======
preamp_noise_mv               0.299   0.300   0.372   0.233   0.295
load_noise_mv (rppd share)    0.139   0.150   0.181   0.103   0.132
============================= ======= ======= ======= ======= =======

The specification's limit of 0.4 mV applies at tt. The input pair gives most of
the rest, about 0.19 mV a device.

Latch
-----

The StrongARM latch has a 1.5 µm × 0.75 µm input pair. The long channel gives a
low threshold, so the overdrive stays near 0.4 V with an input common mode near
0.75 V, and the small gate limits the kick that the rising clock couples back into
the preamplifier. Each integration node carries a 130 fF MIM capacitor, which sets
the share of one trim unit and the integration time (about 2 ns). The outputs
drive two equal inverters and a NOR SR latch, followed by a buffer that drives
the logic input and about 5 fF of wire.

In a transient with the 3.7 pF top-plate loads, +0.2 mV and then −0.2 mV of
differential input gave cmp high and then low, crossing half the supply 2.9 ns
(tt) and 3.2 ns (ss_cold) after the clock edge, against the 10 ns allowed.

Headroom
--------

The headroom testbench holds both inputs at 0.70 V and runs two clock cycles. It
reads the PSP model's own VDS − VDSAT (the operating-point quantity vsat, with
vdss as the saturation voltage) of each device. The preamplifier tail and pair are
read in the reset phase before the second evaluation. The latch pair is read over
its integration phase, from the rising clock edge until the first latch output
falls below 90 % of vdda, and the least value counts.

============ ======= ======= ====== ======== ============ =========
Corner       Tail    Pair    Latch  margin   Pair at edge Unit
============ ======= ======= ====== ======== ============ =========
tt           229     256     229    229      134          mV
ss_cold      210     451     14     14       323          mV
ss_hot       203     241     96     96       128          mV
ff_cold      260     294     305    260      159          mV
ff_hot       237     62      399    62       −44          mV
============ ======= ======= ====== ======== ============ =========

The latch pair is tightest at ss_cold, where its input common mode is highest and
the integration nodes fall from only 1.08 V. The last column is the least pair
margin in the nanosecond after the rising clock edge, when the latch pulls the
preamplifier outputs down in common mode. At ff_hot the pair leaves saturation
there for a moment. That dip is not part of the margin figure.

Trim
----

Each magnitude bit has a binary group of 2.1 fF MIM units on each integration
node, 1 to 16 units. A NAND of the magnitude bit and the sign (or its complement)
drives one PMOS switch between the node and the group, and an NMOS that grounds
the group while it is idle, so no node floats. A PMOS switch keeps every terminal
within the rails as the node falls.

A capacitive imbalance x shifts the threshold by about Vov·x/(2 + x) at the latch,
divided by the preamplifier gain at the input. The step therefore shrinks as
units are added, and code 31 reaches about 24 times the first step instead of 31.

The trim testbench loads each input with a 3.7 pF MIM capacitor through 100 Ω,
buffers the 12 MHz clock, and steps the trim code through 0, +1, +31 and −31 in
one transient. Each code gets a rising staircase of ten levels, one decision a
clock, first coarse and then ten times finer inside the bracket that the coarse
pass found. A code whose decisions do not change exactly once stops the run with
an error. The fine resolution is 0.04 mV at codes 0 and +1 and 0.3 mV at ±31.

======== ======== ============= ============
Corner   span_mv  step_code1_mv mean_step_mv
======== ======== ============= ============
tt       24.63    1.04          0.79
ss_cold  21.33    0.80          0.69
ss_hot   25.83    1.04          0.83
ff_cold  23.73    1.00          0.77
ff_hot   26.13    1.12          0.84
======== ======== ============= ============

The specification asks for at least 20 mV of span at every corner. ss_cold is
the weakest, with 1.3 mV to spare.

Trim drift
~~~~~~~~~~

The drift runs use the same testbench on each process (tt with typical
resistors and capacitors, ss with wcs, ff with bcs) at 27 °C and 1.2 V and at
each of the four supply and temperature points. The weight is taken as the span
over 31. The step of the first code is printed as well, but its 0.04 mV
resolution is about 4 % of the step.

======= ============ ======== ======== ======== ========
Process 27 °C, 1.2 V 1.08 V   1.32 V   −40 °C   85 °C
======= ============ ======== ======== ======== ========
tt      24.63 mV     +1.2 %   −2.4 %   −4.9 %   +4.9 %
ss      24.03 mV     −1.2 %   0.0 %    −6.2 %   +6.2 %
ff      25.23 mV     +2.4 %   −3.6 %   −4.8 %   +7.1 %
======= ============ ======== ======== ======== ========

The largest drift is 7.1 % (ff, 85 °C), inside the 12 % budget. The first step
at 27 °C and 1.2 V is 0.96 mV (ss), 1.04 mV (tt) and 1.08 mV (ff), inside the
0.75 to 1.1 mV window, although ff is within the resolution of its upper end.
Its drift stays within ±8.3 % on ss and ff and reaches −11.5 % on tt at −40 °C,
where the resolution alone is ±4 %.

Offset
------

The kit gives 3.9 mV·µm over sqrt(W·L) for the threshold of one device. The
preamplifier pair (8.64 µm² each) gives 1.88 mV σ for the pair. The latch pair
(1.125 µm² each) gives 5.2 mV at the latch input, 1.3 mV at the input after a gain
of 3.95. The load resistors add a few tenths of a millivolt. The untrimmed offset
σ is therefore expected near 2.3 mV at tt, against the 5 mV stretch row. The
trim span of 21 mV at the weakest corner covers about nine σ.

Start-up
--------

The start-up testbench ramps vdda from 0 over 100 µs and over 10 ns with the
clock held low, and compares the tail current of the preamplifier, read from the
tail device, with its value when the supply is simply on. Both ratios are 1.000
at all five corners (startup bench). Note that the beta multiplier's zero-current
state is unstable in these models, because at a vanishing current the wide device
conducts four times more than the diode. The same testbench with the start-up
device removed also started at tt and ss_cold, so it shows that the bias starts
but cannot show that the start-up device is needed.

Power
-----

A transient at tt, 1.2 V, with the 12 MHz clock and alternating decisions, draws
26.0 µA on average from vdda and 37.1 µA from vref, 68 µW in all. In the reset
phase vdda draws 20.9 µA, nearly all of it in the bias.

Simulation time
---------------

One thread, CPU seconds of one run (signoff sim at each corner):

========== =========
Bench      CPU time
========== =========
trim       62 to 70 s
startup    6 s
headroom   4 s
noise      2 s
========== =========

Limitations
-----------

- The tail current follows the constant-gm law, so it runs from 20 µA at ss_cold
  to 59 µA at ff_hot, above the planned 40 µA there.
- The preamplifier gain is 3.5 to 4.5, below the planned 4 to 6.
- The preamplifier current flows in vref. At tt it lowers vref by 3.7 mV across
  its 100 Ω source, a gain error of 0.37 % in the converter, about 1.7 LSB at
  0.9 V of differential input.
- The latch margin at ss_cold is 14 mV.
- The headroom and start-up testbenches read device quantities by the
  schematic's instance names (for example ``@n.xdut.xpreamp.xmtail.nsg13_lv_nmos``),
  which an extracted netlist renames.

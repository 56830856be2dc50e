sar10 datasheet
===============

sar10 is a 10-bit, 1 MS/s fully differential successive-approximation ADC for a
microcontroller on IHP SG13G2. You place it as a hard macro beside the CPU's logic and
feed it a 12 MHz clock. It samples the input on the bottom plates of two binary MIM
capacitor arrays through clock-bootstrapped switches and resolves one bit a clock with a
resistively loaded preamplifier and a StrongARM latch. Its comparator offset is removed
once in production by a 6-bit capacitive trim, whose procedure ships with the macro. A
conversion takes twelve clock cycles.

Block diagram
-------------

::

                sampler                   CDAC P / CDAC N              comparator core
   vinp --[bootstrapped NMOS]--+-- bottom plates == cap_cmim == top P --+
   vinn --[bootstrapped NMOS]--+   (drivers on vref)          == top N --+--[preamp]--[StrongARM + trim]-- cmp
                               |                vcm --[PMOS top-plate switches]        ^ trim[5:0]
   clk --[phase generator: preset, track, sampling order]   constant-gm bias, load regulator  |
          ^ preset, track, eval        dac_p[9:0], dac_n[9:0]                            |
          +---------------------- SAR control (rtl/sar_ctrl.sv) <-----------------------+
                                    code[9:0], valid

Each array holds 1024 unit capacitors of 3.6 fF behind an attenuation capacitor on its top
plate. The comparator core (preamplifier, latch, trim array, bias and the preamplifier's
load regulator) is drawn and extracted. The sampler and the arrays are schematics with
estimated wire loads.

Pins
----

=========== ========= ================================ ==============================================
Pin         Direction Level                            Function
=========== ========= ================================ ==============================================
vinp, vinn  in        0 to 1.0 V, common mode 0.5 V    differential input, 2 V p-p full scale
vref        in        1.0 V                            DAC reference, sensed at a gate by the comparator
vcm         in        0.65 V                           top-plate common-mode voltage
clk         in        12 MHz, vddd logic               conversion clock
rst_n       in        vddd logic                       reset of the SAR control, active low
trim[5:0]   in        vddd logic, held in a conversion trim[5] sign, trim[4:0] magnitude
code[9:0]   out       vddd logic                       result, offset binary
valid       out       vddd logic                       high for one cycle when code is new
vdda, vssa  supply    1.08 to 1.32 V                   sampler, phase logic, comparator
vddd, vssd  supply    tied to vdda and vssa            SAR control
=========== ========= ================================ ==============================================

The ideal transfer is code = floor((vinp − vinn) / 1.953 mV) + 512, clipped to 0 and 1023.
vref carries the DAC's switching charge, 12.2 µA on average at 1 MS/s (see Integration),
and a static current under 5 µA. You must feed vref, vcm and the inputs through at most
100 Ω each; every figure below was simulated with exactly that source impedance and 1 ns
edges.

Timing
------

The SAR control steps on the falling clock edge, except for the start of tracking, which
takes a rising edge. Cycle k starts with rising edge Rk and its falling edge Fk follows
41.7 ns later. One conversion runs from R0 to F11::

    edge        R0  F0  R1  F1  R2  F2  R3  F3      R10 F10 R11 F11 R0
    clk     ____----____----____----____----____ .. ----____----____----
    track   ____------------____________________ .. ________________----
    preset  ----________________________________ .. ____________----____
    sample                  ^
    decide                      b9      b8          b1      b0
    code    ==================================== .. ============X=======
    valid   --------____________________________ .. ____________--------

============== ===================================================================
Edge           Action
============== ===================================================================
F11            code and valid update, the top plates close to vcm and every bottom
               plate is preset to vref
R0             tracking starts, the bootstrapped gates rise 1.4 ns later
F1             sampling instant: the top plates open, the bottom switches 1.4 ns
               later, and the first trial is applied 1.4 ns after that
R2 to R11      the latch evaluates bits 9 to 0
F2 to F11      the decision is registered and the next trial applied
============== ===================================================================

Tracking lasts 125 ns. code holds its value for a whole conversion, and valid is high
from F11 to the next F0.

vddd must be tied to vdda. The control has no level shifters towards the sampler
and the comparator, and no split of the two supplies was simulated.

=============================== ======================================================
Timing figure                   Value
=============================== ======================================================
clk to code and valid           within 3 ns of F11 by constraint, 0.444 to 1.529 ns
                                in the last routed run of the control (design note
                                Flow, Results)
First valid code after rst_n    at F11 of the first conversion, 11.5 cycles after the
                                first rising clock edge that sees rst_n high
Trim set-up                     change trim[5:0] only from F11 to the next F0, so that
                                a new word has at least 125 ns before the first
                                decision at R2
=============================== ======================================================

The release of rst_n is not timed, so the first conversion starts at the first or the
second rising edge after it. The trim testbench changes the trim word 2 ns after a
falling edge and reads the comparator from the second rising edge after the change on,
which leaves the word 123 ns to settle, and its thresholds at every word are those of
the trim span row.

Production trim
---------------

Trim the comparator once per part at 27 °C and 1.2 V with zero differential input
(vinp = vinn = 0.5 V). The procedure is sar10/trim.py:

1. Convert with trim = 0 and read the first decision (code[9]). Set trim[5] to it.
2. For each magnitude bit from trim[4] down to trim[0], set the bit and convert once. Keep
   the bit while the first decision still equals the untrimmed one.
3. Store the word. A magnitude of 31 means that the offset lies beyond the trim range;
   report the part as out of range.

On silicon each decision must be the majority of an odd number of conversions (the example takes five), because noise near the threshold can flip one. You call
the procedure with your tester's decision function::

    from sar10.trim import trim

    def first_decision(word):
        set_trim_pins(word)          # tester: drive trim[5:0]
        return convert()[9]          # tester: one conversion, code[9]

    result = trim(first_decision, votes=5)
    store(result.word, result.out_of_range)

The word is then held at every supply and temperature. The residual offset is at most one
trim step plus the drift of the trim's weight over supply and temperature times the
offset that it removes. The search stops on the last word that still leaves the offset's
own sign, so the residual keeps that sign.

Electrical characteristics
--------------------------

Every figure comes from the sign-off run inside the CI run on commit 4938c86 of
2026-12-25 (``signoff run signoff/sar10.toml`` on a clean clone), unless its row names
another run. The Source column says what was simulated:

- *converter*: the whole converter on transistors in ngspice, with the comparator core
  extracted from its layout, the sampler and the arrays as schematics with estimated wire
  loads, and the SAR control as logic gates;
- *core*: the extracted comparator core alone, in its testbench;
- *blocks*: the comparator's block schematics, because the testbench opens the
  regulator's loop inside the core;
- *model*: the real-number model in Icarus, with parameters measured on the blocks at
  the same corner;
- *logic*: the SAR control in Icarus or in the OpenROAD flow.

The corners are tt (1.2 V, 27 °C), ss_cold (1.08 V, −40 °C), ss_hot (1.08 V, 85 °C),
ff_cold (1.32 V, −40 °C) and ff_hot (1.32 V, 85 °C), with the kit's typical, slow or fast
devices. Mismatch runs use the fixed seeds 1 to 5.

Operating conditions
~~~~~~~~~~~~~~~~~~~~

=========================== ================================================
Parameter                   Value
=========================== ================================================
Resolution                  10 bit, offset binary
Conversion rate             1 MS/s with a 12 MHz clock, 12 cycles a conversion
Supplies vdda and vddd      1.08 to 1.32 V
Temperature                 −40 to 85 °C
Input                       each side 0 to 1.0 V about 0.5 V, 2 V p-p differential
LSB                         1.953 mV
vref                        1.0 V through at most 100 Ω
vcm                         0.65 V through at most 100 Ω
=========================== ================================================

Converter
~~~~~~~~~

=============================== ================ ====================== ==================== ==========
Parameter                       Limit            Figure                 Where                Source
=============================== ================ ====================== ==================== ==========
DC error of eight conversions   at most 1.5 LSB  0 LSB                  tt, centres of codes converter
over full scale, after trim                                             16, 150, 300, 453,
                                                                        601, 754, 899 and
                                                                        1007
The same at every corner        at most 3 LSB    1 LSB                  ff_hot, and ff_hot   converter
                                                                        at 1.08 V, the same
                                                                        eight codes
Code shift under 100 mV p-p,    at most 1 LSB    1 LSB                  all five corners     converter
3 MHz supply ripple
Threshold shift under the       at most 0.5 LSB  1.19 LSB, not met      ff_hot (0.57 to      converter
ripple at trim ±31 (stretch)                                            0.95 LSB elsewhere)
Sampling error after a          at most 0.5 LSB  0.017 LSB              ff_hot, late step    converter
full-scale step
Largest device voltage over     at most 1.0      1.092, not met         ss_cold              converter
vdda
Power, vdda plus vref           at most 200 µW   122.9 µW               tt                   converter
SNDR near Nyquist, −0.5 dBFS    at least 59 dB   59.36 dB               ss_hot (59.88 to     model
(stretch)                                                               60.36 dB elsewhere)
ENOB                                             9.57 bit               ss_hot               model
INL, worst of five capacitor                     0.32 LSB               tt and ss_hot        model
mismatch seeds
DNL, worst of five capacitor    at most 0.5 LSB  0.30 LSB               tt (0.27 LSB at      model
mismatch seeds                                                          ss_hot)
Model against transistors,      at most 1 LSB    1 LSB                  ff_hot (0 LSB        model and
eight conversions                                                       elsewhere)           converter
=============================== ================ ====================== ==================== ==========

The residual offset after trim can leave a code centre close to a transition, so a code
centre can read one code off at any corner.

Comparator
~~~~~~~~~~

=============================== ================ ====================== ==================== ==========
Parameter                       Limit            Figure                 Where                Source
=============================== ================ ====================== ==================== ==========
Offset after trim, held at      at most 3 mV     1.459 mV               tt, 5 seeds          converter
1.08 and 1.32 V, −40 and 85 °C
Untrimmed offset sigma          under 5 mV       1.19 mV                tt, 5 seeds          converter
(stretch)
Trim span, each sign            at least 20 mV   24.61 mV               ss_cold (28.30 mV    core
                                                                        at tt)
First trim step at 27 °C,       0.75 to 1.1 mV   1.24 mV, not met       tt (1.20 mV at ss,   core
1.2 V (design target)                            (design note Trim step 1.32 mV at ff)
                                                 widened by the group
                                                 wiring)
Trim weight drift from 27 °C,   at most 12 %     −10.7 %                ss_cold (−6.7 to     core
1.2 V (design target)                                                   +7.0 % elsewhere)
Preamplifier noise, 1 Hz to     at most 0.4 mV   0.269 mV, an estimate  tt                   core
1 GHz, at the comparator input                   from .noise
Headroom above saturation       at least 0 mV    53.0 mV                ss_cold              core
through the latch integration
Bias start-up, tail current     0.95 to 1.05     0.9995                 ss_hot               core
over its operating value
Regulator phase margin          at least 60°     69.8°                  ff_cold              blocks
Regulator loop gain at 1 kHz    at least 20 dB   33.3 dB                ss_hot               blocks
Regulator rail move after a     at most 12 mV    3.56 mV                ss_hot               core
50 mV, 1 ns vdda step
=============================== ================ ====================== ==================== ==========

The offset figures are at the converter input. The trim span and the first step were
measured on the core through stand-ins of the arrays and the attenuation capacitor, so
they are at the converter input too. The noise is referred to the preamplifier's input,
the top plates. At the converter input it is larger by the inverse of the top plates'
attenuation (about 0.79), about 0.34 mV.

Offset over fifteen seeds
~~~~~~~~~~~~~~~~~~~~~~~~~

``make offset-seeds CORES=4`` ran the offset bench at tt on fifteen mismatch seeds, outside
CI, on the tree of commit d3d9ba6 (the circuits of the CI run on commit 4938c86). Seeds 1
to 5 are those of the CI run. Every trimmed threshold is at the converter input, with the
trim word found at 27 °C and 1.2 V and then held. The span is the offset bench's estimate
from the kept trim magnitude (no estimate where the magnitude is 0 or 1).

====== ========== ========== ========== ========== ========== ========== ========== ========
Seed   Untrimmed  Trimmed,   1.2 V,     1.08 V,    1.08 V,    1.32 V,    1.32 V,    Span
       (mV)       largest    27 °C      −40 °C     85 °C      −40 °C     85 °C      (mV)
====== ========== ========== ========== ========== ========== ========== ========== ========
1      −0.934     1.459      −0.934     −0.884     −1.459     −0.584     −0.984
2      −2.397     0.553      −0.203     −0.553     −0.053     −0.378     −0.253     26.13
3      +0.691     0.841      +0.691     +0.766     +0.841     +0.641     +0.716
4      −1.909     0.759      −0.609     −0.759     −0.484     −0.759     −0.659     28.95
5      −1.503     0.616      −0.366     −0.491     −0.616     −0.241     −0.316     25.33
6      −5.566     1.559      −0.934     −1.559     −1.184     −0.759     −0.984     28.86
7      −0.447     0.572      −0.447     −0.572     −0.572     −0.397     −0.397
8      −0.609     0.759      −0.609     −0.659     −0.484     −0.759     −0.559
9      −0.284     0.334      −0.284     −0.234     −0.334     −0.234     −0.334
10     −2.397     1.347      −1.097     −1.247     −1.347     −0.872     −1.172     28.95
11     −4.591     1.184      −0.934     −1.184     −1.184     −0.759     −0.984     22.79
12     +2.641     0.472      +0.122     +0.472     +0.472     −0.103     +0.172     30.00
13     −0.609     0.759      −0.609     −0.559     −0.759     −0.434     −0.659
14     −5.484     1.578      −0.853     −1.578     −0.603     −1.128     −0.803     28.86
15     +1.584     0.622      +0.447     +0.622     +0.572     +0.322     +0.397     25.33
====== ========== ========== ========== ========== ========== ========== ========== ========

The largest trimmed offset is 1.578 mV (seed 14) against 3 mV, and the untrimmed sigma
over the fifteen seeds is 2.39 mV against the 5 mV stretch target. The untrimmed offsets
lean negative (twelve of fifteen, mean −1.45 mV). The cause of that systematic part was
not separated.

Integration
~~~~~~~~~~~

These figures come from the power testbench at tt in the same CI run, one conversion of a
0.1 V differential input at 1 MS/s, with vref, vcm and each input fed through 100 Ω, and
from the supply step testbench.

=================================== ====================== ===================================
Parameter                           Figure                 Note
=================================== ====================== ===================================
Sampling capacitance per input      4.65 pF                the difference of the two inputs'
                                                           charges over their difference
Charge into each input per          −1.02 pC (vinp, 0.55   negative: the plates, preset to
conversion                          V), −1.49 pC (vinn,    vref, return charge to the source
                                    0.45 V)
vref current, average               12.2 µA                the arrays' switching charge
vref current, peak                  0.93 mA                through the 100 Ω source
vref static current of the          4.3 pA                 the regulator senses vref at a gate
comparator core                                            (ff_hot, supply step testbench,
                                                           commit d3d9ba6)
vcm current, average                0.015 µA
vcm current, peak                   0.85 mA                through the 100 Ω source
=================================== ====================== ===================================

SAR control
~~~~~~~~~~~

=============================== ================ ====================== ==================== ==========
Parameter                       Limit            Figure                 Where                Source
=============================== ================ ====================== ==================== ==========
Failed checks of the            0                0 of 2140              Icarus               logic
self-checking testbench
Unknown outputs after reset     0                0                      Icarus               logic
Routing violations              0                0                      OpenROAD flow        logic
Setup slack, 5 % derate         at least 0 ns    1.371 ns               slow corner          logic
Hold slack, 5 % derate          at least 0 ns    0.098 ns               fast corner          logic
=============================== ================ ====================== ==================== ==========

Typical curves
--------------

The plots are made by sar10/plots.py (``make plots RUN=build/signoff``) from the logs of
the CI run on commit 4938c86 (2026-12-25). The model's plots rerun the model in Icarus
with the parameters that the run's model bench printed at ss_hot, the worst corner, and
stop if the rerun does not give the run's own SNDR, INL and DNL.

.. figure:: datasheet-transfer.png

   Transfer of the model at ss_hot, a ramp of 64 conversions an LSB with noise on.

.. figure:: datasheet-linearity.png

   DNL and INL of the model at ss_hot from a ramp of 64 conversions an LSB with noise on,
   with the bit weights of the capacitor mismatch seed of the largest DNL at that corner.

.. figure:: datasheet-spectrum.png

   Spectrum of 4096 conversions of a −0.5 dBFS sine near Nyquist, model at ss_hot with
   noise on and the supply ripple's static share.

.. figure:: datasheet-trim.png

   Comparator threshold at the converter input against the trim code, extracted core at
   the five corners. The trim testbench measures codes 0, +1, +31 and −31, and the model
   bench code 0 and each magnitude bit with either sign.

.. figure:: datasheet-offset.png

   Offset of the five mismatch seeds before and after the production trim, the trimmed
   code held at the trim point and at the four supply-temperature crossings.

.. figure:: comparator-layout.png

   Layout of the comparator core, 123.44 µm × 380.26 µm (``make layout-plot``), with its
   blocks and ports named.

Not yet met
-----------

These figures miss their limit or target. Each stands in signoff/pending with its
attempts, so the macro is not signed off (the sign-off run ends ``SIGNOFF OPEN``).

- Largest device voltage, 1.092 of vdda at ss_cold against 1.0. The sampler's phase
  gates after the fast edge on track and the comparator's SR latch are what is left; every
  device above 1.0 is named in doc/stress-devices.txt and the attempts are in the design
  note Voltage stress.
- First trim step, 1.20 to 1.32 mV against the 0.75 to 1.1 mV target (design notes Trim
  step widened by the group wiring and Trim span lost to the group wiring). The trimmed
  offset still stays at or under 1.46 mV against 3 mV.
- Threshold shift under the supply ripple at trim ±31, 1.19 LSB at ff_hot against the
  stretch target of 0.5 LSB (design note Supply ripple moves the trim weight), and 1.25
  LSB with the ripple bench's predicted brackets, the same within the search's 1/8 LSB
  (design note Simulation time, section Searches). The code shift under the ripple holds
  at its 1 LSB limit.

Running the checks
------------------

Every figure above comes from the project's sign-off command. You repeat one bench at one
corner with ``signoff sim signoff/sar10.toml BENCH --corner CORNER`` and the whole
sign-off with ``make check``. Only a run whose last line is ``SIGNOFF PASS`` is signed
off. The targets ``make convert``, ``make model CORNER=ss_hot``, ``make logic``, ``make
flow`` and ``make offset-seeds`` run the main job, the model, the SAR control's testbench,
its place and route and fifteen mismatch seeds of the offset bench (see the README).

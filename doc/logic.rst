Real-number model and SAR control testbench
===========================================

The real-number model (model/sar10_model.sv, module ``sar10_model``) stands for the
macro's analog side as the SAR control sees it: the sampler, both capacitor arrays with
their attenuation capacitors, and the comparator with its trim. It is driven by the
control's own outputs and returns ``cmp``, so the control (rtl/sar_ctrl.sv) runs
unchanged around it in Icarus Verilog 13 (``iverilog -g2012``). The model carries the
physical figures of one corner as parameters.

Ports
-----

========== ========= =========================================================
Port       Direction Function
========== ========= =========================================================
clk        in        conversion clock, a decision on each rising edge with eval
preset     in        from the control, the P terminating unit is on vref while high
track      in        from the control, its falling edge is the sampling instant
eval       in        from the control, high while the bits are decided
dac_p[9:0] in        from the control, P array bits on vref
dac_n[9:0] in        from the control, N array bits on vref
trim[5:0]  in        trim word, trim[5] the sign and trim[4:0] the magnitude
vin        in, real  differential input vinp - vinn (V), held through the conversion
vdda       in, real  analog supply (V), held through the conversion
cmp        out       comparator decision, unknown until the first decision
========== ========= =========================================================

Equations
---------

When ``track`` falls, each top plate keeps the charge of its sampling instant:

.. math::

   Q_P = C_{top,P} V_{CM} - C_{arr,P} (V_{INCM} + v_{in}/2) + q_P

   Q_N = C_{top,N} V_{CM} - C_{arr,N} (V_{INCM} - v_{in}/2) + q_N

Here :math:`C_{arr}` is the sum of the ten bits and the terminating unit of one side and
:math:`C_{top} = C_{arr} + C_{att}`. With ``NOISE_ON = 1``, :math:`q_P` and
:math:`q_N` are normal draws with an rms of :math:`\sqrt{k T C_{top}}`, the kT/C charge
that the top-plate switch leaves as it opens. The bottom plates then take the trial
code, and the charge redistributes:

.. math::

   V_{top,P} = \frac{Q_P + V_{REF} \left(\sum_i d_{P,i} C_{P,i} + \mathrm{preset} \cdot C_{term,P}\right)}{C_{top,P}}

   V_{top,N} = \frac{Q_N + V_{REF} \left(\sum_i d_{N,i} C_{N,i} + C_{term,N}\right)}{C_{top,N}}

The P terminating unit sits on vref only during the preset and the N one always, so for
a trial D the N array holds 1024 - D units. On every rising clock edge while ``eval``
is high the comparator decides

.. math::

   \mathrm{cmp} = \frac{V_{top,N} - V_{top,P}}{\alpha} > V_{OS} + V_{trim} + S (v_{dda} - V_{DDA}) + \sigma n

with :math:`\alpha` the mean of :math:`C_{arr}/C_{top}` over both sides,
:math:`V_{trim} = \pm \sum_i \mathrm{trim}[i] W_i` (positive when trim[5] = 1), and
:math:`n` a unit normal draw when ``NOISE_ON = 1``. Every comparator term is referred to
the converter input. With binary capacitors the left side equals
:math:`v_{in} - (2D - 1024) V_{REF} / 1024`, so with ``VREF_V = 1.0`` and every
comparator term at zero the model converts as the ideal transfer
floor((vin + 1 V) / 1.953 mV), clipped to 0 and 1023. An input exactly on a code edge
takes the lower code, because cmp is high only above the threshold.

Noise is drawn with ``$dist_normal`` from two streams, the sampler's seeded with
``SEED`` and the comparator's with its bitwise complement, so a run repeats exactly for
a given seed.

Parameters
----------

Each figure is a ``parameter real`` (``NOISE_ON`` and ``SEED`` are integers). A
testbench that passes measured values declares the same parameters at its top level and
hands them to the model, so that ``iverilog -P<top>.VOS_V=1.2e-3`` sets one without
writing a file. The defaults are the ideal converter at the typical corner.

================================ ==== =============================================== ===============
Parameter                        Unit Meaning                                         Default
================================ ==== =============================================== ===============
VREF_V                           V    reference at the arrays during a conversion,    1.0
                                      after its drop through the fixture's 100 ohm
VCM_V                            V    top-plate common mode                           0.65
VINCM_V                          V    input common mode                               0.5
UNIT_F                           F    one array unit at the corner                    3.6e-15
BIT_P0_F to BIT_P9_F             F    each P bit, mismatch included                   2^i UNIT_F
BIT_N0_F to BIT_N9_F             F    each N bit, mismatch included                   2^i UNIT_F
TERM_P_F, TERM_N_F               F    terminating unit of each side                   UNIT_F
ATTEN_F                          F    attenuation capacitor, wiring and gate load     0.88e-12
                                      on each top plate
TEMP_C                           C    temperature for the kT/C charge                 27
VOS_V                            V    untrimmed comparator offset                     0
TRIM_W0_V to TRIM_W4_V           V    threshold shift of each trim magnitude bit      0.85e-3 x 2^i
NOISE_V                          V    comparator noise rms, an estimate from .noise   0
SUPPLY_SENS                      V/V  first-decision threshold shift per volt of vdda 0
VDDA_V                           V    nominal analog supply                           1.2
NOISE_ON                              1 turns on the kT/C and comparator noise        0
SEED                                  seed of both noise streams                      1
================================ ==== =============================================== ===============

VCM_V cancels from the comparator's input difference and does not move a code in this
model. VINCM_V moves codes only when the two sides' attenuation differs.

What the model leaves out
-------------------------

The model is static within a conversion. It leaves out:

- Settling of the arrays, the reference and the top plates. The reference drop is
  the constant that VREF_V carries.
- The tracking bandwidth. The sampled input equals vin exactly.
- Charge injection, the leakage of the top-plate switches and the voltage coefficient
  and bottom-plate parasitics of the capacitors.
- The comparator's kickback and metastability, and any dependence of its offset, trim
  weight or noise on the input common mode, the code or the previous decision.
- A supply that moves during the conversion. The supply term reads vdda once per
  decision, and the supply ripple rows stay on transistors.
- The noise of the reference and of the input source.

Testbench
---------

The testbench (logic/sar_ctrl_tb.sv) connects the control to the model with ideal
parameters (binary capacitors, 1.0 V reference, no offset, trim, supply term or noise)
and compares every code with the ideal transfer. It runs these groups of conversions:

==================================== ============ ===================================================
Group                                Conversions  Inputs
==================================== ============ ===================================================
ends and mid-scale                   15           beyond each end, each full-scale end, the centres of
                                                  codes 0, 1, 100, 1022, 1023 and 510 to 513, and
                                                  0.05 LSB either side of mid-scale
bit boundaries                       76           0.05 LSB either side of the codes 2^k, 1024 - 2^k
                                                  and 512 +- 2^k, k = 0 to 9
random                               2000         uniform over full scale, fixed seed
first code after each reset          24           code centres
==================================== ============ ===================================================

A missing ``valid`` within 24 cycles counts as a failed check. Each reset also checks
the state that it must leave (code 0, valid low, both DAC words all ones, preset high,
track and eval low). The testbench prints ``failures = N``, the number of failed checks,
and prints every failure above it.

Reset test
----------

Reset is asserted once from power-up, with every register still unknown, and once in
each of the 24 half cycles of a conversion, a quarter cycle away from the clock edges.
Every output bit of the control (code, valid, dac_p, dac_n, preset, track and eval) is
checked 1 ns after each assertion and 1 ns after every clock edge from the first
assertion to the end of the run. The testbench prints ``unknown_outputs = N``, the
number of output bits that were unknown (x or z) at any of these checks, and names each
one.

Running it
----------

You run the testbench and the reset test with one command from the project's root::

    bash logic/run.sh

It compiles into ``$SIGNOFF_DIR``, or a temporary folder without one, and passes any
argument on to iverilog. Sign-off runs it as the bench ``logic`` for the rows
logic_bench and logic_reset. The last run was
``signoff sim signoff/sar10.toml logic --out /tmp/h2/sim -j 1``, on the model with ideal
parameters in Icarus:

=============== ====== =====
Row             Figure Limit
=============== ====== =====
logic_bench     0      0
logic_reset     0      0
=============== ====== =====

The run made 2140 checks in about 6 s of CPU time.

The planted fault tests/faults/code_from_trial.patch loads the code register from the
last trial word instead of the kept bits, so the LSB stays set after a low last
decision. With it applied to a copy of the project, the same command printed
``failures = 1063`` and ``unknown_outputs = 0``.

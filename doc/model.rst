Real-number model
=================

The real-number model (model/sar10_model.sv) stands for the macro's analog side in
Icarus, where the SAR control (rtl/sar_ctrl.sv) drives it as it drives the transistors. It
runs the records that are too long for ngspice: a spectrum near Nyquist and a linearity
ramp over all 1024 codes. Its parameters are not typed in. The model bench measures every
one of them again at each corner, on the blocks alone, and hands them to ``iverilog -P``, so
no file carries them from one run to the next. The bit capacitances are measured once more
under the kit's capacitor mismatch library at seeds 1 to 5, and the model runs once for each
seed. In these runs the comparator core is the extracted layout and the arrays and the
sampler are schematics, as the configuration's library sets them.

You run the bench at one corner with::

    signoff sim signoff/sar10.toml model --corner CORNER

It prints every block parameter under the model's own name in SI units
(``VOS_V = -0.00031369``). The nominal bit weights follow with ``nominal:`` in front, then
each seed's weights (``seed 4: BIT_P9_F = 2.025062673805e-12``) and each seed's figures on
a line of their own (``model: seed 4: sndr_db 59.368, ...``). Last come ``sndr_db``,
``enob``, ``inl_lsb`` and ``dnl_lsb``, each the worst over the five seeds (the lowest SNDR
and ENOB, the largest INL and DNL), and the line ``model: worst seeds`` names the seed of
each. signoff takes a figure only from a line that begins with ``name =``, so the seed
lines and the nominal weights are not figures. The Python is sar10/model.py, with the block measurements in sar10/model_blocks.py,
the Icarus runs in sar10/model_icarus.py and the figures in sar10/model_figures.py.

Figures
-------

Every figure below comes from the model with parameters measured at that corner on the
blocks (comparator core extracted, arrays and sampler schematic), one run of the command
above a corner on the tree of commit 79a994e, each with ``--out`` in a scratch folder. SNDR,
ENOB, INL and DNL are the worst over the five capacitor mismatch seeds, and every one of
them came from seed 4 except the DNL at ff_hot (seed 3, which ties seed 4 to four places).
VOS_V and NOISE_V carry no mismatch.

=========== ========= ====== ======= ======= ========= ===========
Corner      SNDR dB   ENOB   INL LSB DNL LSB VOS_V mV  NOISE_V mV
=========== ========= ====== ======= ======= ========= ===========
tt          59.87     9.65   0.26    0.27    −0.313    0.344
ss_cold     59.81     9.64   0.27    0.27    −0.188    0.347
ss_hot      59.37     9.57   0.28    0.30    −0.314    0.423
ff_cold     60.33     9.73   0.24    0.27    −0.312    0.270
ff_hot      59.95     9.67   0.26    0.23    −0.438    0.340
=========== ========= ====== ======= ======= ========= ===========

The DNL of each seed, in LSB, from the same runs:

=========== ====== ====== ====== ====== ======
Corner      Seed 1 Seed 2 Seed 3 Seed 4 Seed 5
=========== ====== ====== ====== ====== ======
tt          0.250  0.234  0.188  0.266  0.219
ss_cold     0.219  0.219  0.235  0.266  0.234
ss_hot      0.250  0.250  0.219  0.297  0.250
ff_cold     0.172  0.188  0.187  0.266  0.187
ff_hot      0.203  0.172  0.234  0.234  0.156
=========== ====== ====== ====== ====== ======

With nominal weights the same parameters gave 59.53 to 60.54 dB and a DNL of 0.17 to 0.22
LSB (the CI run on commit 78ab247). A run at tt on commit 6d4b4be, the tree before the
mismatch weights, repeats it with 60.08 dB, an INL of 0.136 LSB and a DNL of 0.187 LSB.
Seed 4 draws the P array's MSB 0.047 % above its nominal value, and its INL shows the step
at code 512 (see the datasheet's linearity plot). The kit's draws depend only on the
netlist and the seed, so a seed gives the same relative deviations at every corner, and the
corners differ in the unit's capacitance and in the other parameters.

The specification's stretch row asks for at least 59 dB near Nyquist at the worst corner.
The model meets it at ss_hot, where the comparator's noise estimate is largest, by
0.37 dB at the worst seed (0.53 dB with nominal weights). Before the preamplifier pair was
widened the nominal model missed there by 0.06 dB (58.94 dB with NOISE_V 0.492 mV, CI run
on commit 0f1c6e2). The attempts follow.

Without noise an ideal 10-bit converter gives 61.45 dB on this -0.5 dBFS sine.

The comparator's noise at ss_hot is the channel noise of the preamplifier pair (about
three quarters of the power) and its load resistors (the rest). Flicker noise is under
1 % of the power from 1 Hz to 1 GHz, and the input-referred density stays flat at about
12 nV/√Hz to 1 GHz, so neither more gate area against flicker nor capacitance on the preamplifier outputs
lowers the estimate. One output capacitor from 4.4 µm to 10 µm square moved the
preamplifier's bandwidth from 267 to 70 MHz and the noise from 0.386 to 0.392 mV. Only
more gm at the same gain helps. These figures come from .noise of the schematic core at
ss_hot (``signoff sim`` of the noise testbench on a configuration without the core's
layout, on the tree of commit 0f1c6e2).

One attempt was made on the schematic. The preamplifier pair, tail and load units and the
regulator were widened 1.5 times at the same current density, gain and load drop, with the
regulator's tail set to one finger of the preamplifier tail and its rail capacitor raised
from 45 to 55 µm square to keep 60° of phase margin at ff_cold. On the schematic the
noise testbench then gave 0.314 mV at ss_hot (0.386 mV before) and NOISE_V came to 0.397
mV (0.485 mV before). The other rows that were run stayed met: headroom 85.4 mV at
ss_cold, trim span 20.66 mV at ss_cold, phase margin 63.3° at ff_cold, regulator step
6.19 mV at ss_hot and tracking 0.016 LSB at ff_hot. Power at tt rose from 81.3 to
104.7 µW, above the 100 µW that the design holds itself to. The model bench itself stopped
on the schematic core at ss_hot, with and without the change, because its threshold
search found a first decision of 1 below an input that decided 0. At its 2 ns maximum
step the latch regenerated the wrong way near the threshold (design note Wrong first
decisions at a 2 ns maximum step). With the bench at 0.5 ns the changed schematic core
still stops, with 1 at +7.45 mV and 0 at +7.575 mV (``signoff sim`` of the model bench
at ss_hot on a configuration without the core's layout, tree of commit e0851ae with the change), so the
model's SNDR for the attempt is not measured. A
rerun of the model's trim and sine with the parameters of the extracted run at ss_hot
(58.94 dB, reproduced exactly by the rerun) and only NOISE_V
replaced gives 59.67 dB, an estimate that mixes extracted and schematic figures. The
attempt was not drawn.

The second attempt is the one the macro now carries. It widens only the preamplifier
pair, from 14.4 to 28.8 µm in eight fingers at L = 0.6 µm, on the same 37 µA tail. At half
the bias device's current density the pair has more gm for the same current, so the gain
rises and the input-referred noise falls with no power. It was drawn, and signoff/
comparator.toml passed DRC, LVS and its fault on it. These figures come from ``signoff
sim`` of each bench on that tree with the core extracted:

======================== ======== ============ ============
Figure                   Corner   Before       Second
                                               attempt
======================== ======== ============ ============
model SNDR               ss_hot   58.94 dB     59.53 dB
NOISE_V                  ss_hot   0.492 mV     0.423 mV
preamp_noise             tt       0.314 mV     0.269 mV
power                    tt       84.3 µW      85.2 µW
trim_span                ss_cold  24.80 mV     20.98 mV
headroom                 ss_cold  58.2 mV      49.4 mV
phase margin             ff_cold  64.7°        65.0°
regulator step           ss_hot   6.98 mV      6.49 mV
======================== ======== ============ ============

The price is the trim span. The higher gain divides the trim's weight at the converter
input, so the span at ss_cold falls to 20.98 mV against the 20 mV of the trim_span row.
The wider pair's gates also load the top plates (ATTEN_F 1.113 pF at ss_hot), which gives
back part of the noise gain.

The third attempt widened the whole preamplifier and the regulator 1.25 times at the same
density (pair 18 µm, tail 46 µA at tt, load units 1.25 µm wide, pass device 90 µm). It
gave 59.37 dB at ss_hot and kept the span at 24.96 mV, but raised power at tt to 96.5 µW
and cut the headroom at ss_cold to 38.1 mV, the phase margin at ff_cold to 62.9° and the
regulator step's margin (9.18 mV at ss_hot against 12 mV). It was drawn in a scratch copy
of the tree only and is not carried.

The trim weights at the converter input, in mV, from the same runs:

=========== ======= ======= ======= ======= ======= ===============
Corner      W0      W1      W2      W3      W4      SUPPLY_SENS mV/V
=========== ======= ======= ======= ======= ======= ===============
tt          1.341   2.118   3.673   6.656   11.745  +1.0
ss_cold     0.965   1.554   2.732   5.026   9.049   −1.0
ss_hot      1.343   2.246   3.802   6.914   12.385  −1.0
ff_cold     1.150   1.925   3.225   5.700   10.275  −1.0
ff_hot      1.465   2.241   3.794   6.774   11.983  +1.0
=========== ======= ======= ======= ======= ======= ===============

How each parameter is measured
------------------------------

Two testbenches serve every parameter, and a third measures the bit weights under
mismatch. All include the corner's netlist from signoff, so they simulate the same cells as
the other benches.

benches/model_blocks.sp holds both CDAC halves, the sampler and the comparator core in the
state of the first trial: the sampler in hold, the P array's bit 9 on vref and the N
array's bits 8 to 0 and terminating unit on vref, the reference, the common mode and the
inputs each behind the fixture's 100 ohm. Every bottom plate is held at its driver's level
by its own 0 V source, and the top plates and the comparator inputs are driven from
sources at vcm, the P side and the N side in opposite phase. A .op and a single-point .ac
at 1 MHz then give:

=================== ==========================================================================
Parameter           Measurement
=================== ==========================================================================
BIT_P0_F..BIT_N9_F  the current of each plate's source against the voltage across its bit,
                    nominal (replaced by each seed's, below)
TERM_P_F, TERM_N_F  the same for the terminating units
UNIT_F              both arrays' total over 2048
ATTEN_F             the rest of each top plate's current (attenuation capacitor, wiring, top-
                    plate switch) plus the comparator input that the plate drives, the mean
                    of both sides
VREF_V              the reference node in the .op, which carries only leakage at the first
                    trial (1.4 nA at ss_cold to 133 nA at ff_hot, at most 13 uV of drop)
NOISE_V             .noise of the core, latch in reset, input-referred from 1 Hz to 1 GHz,
                    divided by the attenuation, an estimate as for the preamp_noise row
=================== ==========================================================================

The opposite phases matter, because a capacitance between the top plates counts twice on
each side under a differential signal. The .op leaves the top-plate switches' gate at its
floating level rather than boosted, so the switches are on. With the gate held at 1.44 V
in one trial run at tt, ATTEN_F came out 6 fF (0.6 %) lower. Below 0 C the operating point
is found by ngspice's transient from zero, as in the converter runs.

benches/model_weights.sp holds the two CDAC halves alone, with their drivers disabled,
every bottom plate at ground through its own 0 V source and both top plates driven from vcm.
Its header is the corner's header from signoff with two changes: the cornerCAP.lib section
becomes its mismatch twin (cap_typ_mismatch, cap_wcs_mismatch or cap_bcs_mismatch) and the
seed option is set to the seed. The bench stops when the header holds no such line. A
single-point .ac at 1 MHz gives every bit's and terminating unit's capacitance as above, one
ngspice run a seed (0.9 s at tt, timed by hand with ``ngspice -b`` on the deck). The kit
draws each unit's area term with a sigma of 1 % over the square root of its area in µm²,
0.67 % for the 1.5 µm unit, and the transistors keep their nominal models. Each seed's
weights replace BIT_P0_F to TERM_N_F, and UNIT_F becomes their total over 2048. Every other
parameter comes from the two nominal testbenches.

The bench stops when either array of a seed has every weight within 1e-6 of its binary share
of the array, because such weights are nominal and not drawn (a header that kept the nominal
section, or a section that draws nothing), and when two seeds give the same weights.

benches/model_comparator.sp drives the core through one cap_cmim plate for each array, the
attenuation capacitor and the top-plate wiring, as the trim testbench does, with a buffered
clock and the top plates starting at vcm. A differential staircase makes one first decision
a clock. The staircase is cut into segments of three levels, one segment for each trim
word, and the trim pins change 2 ns after the falling edge that starts a segment. Each
transient narrows every segment's bracket fourfold, and four transients bring each bracket
to 0.125 mV at the testbench input. Its middle is taken as the threshold. The words are 0,
the five magnitude bits with the sign set (33, 34, 36, 40, 48) and the same bits with the
sign clear (1, 2, 4, 8, 16).

================ ==============================================================================
Parameter        Measurement
================ ==============================================================================
VOS_V            the threshold at word 0
TRIM_Wk_V        half the threshold at 32 + 2^k less the threshold at 2^k
SUPPLY_SENS      the threshold at word 0 once more with vdda 60 mV toward 1.2 V (60 mV below at
                 1.2 V), over the 60 mV. The threshold resolution makes this good to about
                 2 mV/V.
================ ==============================================================================

Each of these is referred to the converter input by the ratio of the testbench's
attenuation to the arrays', both from the .ac, because the stand-in plate (3.68 pF at tt)
is not the array (3.70 pF). The transients run at a 0.5 ns maximum step, and one that stops
on convergence is rerun at 0.25 and then 0.125 ns.

TEMP_C and VDDA_V are the corner's temperature and analog supply, and VCM_V is the
fixture's 0.65 V.

The model runs
--------------

Each run compiles the model, the SAR control and a testbench that the bench writes into its
run folder. The testbench reads each conversion's input and supply as 64-bit words, so that
Icarus gets exactly the values that Python wrote.

Steps 1 to 3 run once for each of the five seeds, with that seed's weights.

1. The production trim runs on the model with noise off. It takes the sign from the
   untrimmed first decision at zero input and then the magnitude from the MSB down
   (sar10/trim.py). At every corner and seed above it keeps magnitude 0 (word 32, or word 0
   for seed 4 at ss_cold).
2. With noise on (seed 1), 4096 conversions of a -0.5 dBFS sine with 2039 cycles in the
   record, 497.8 kHz at 1 MS/s. The SNDR counts every bin except DC against the sine's bin.
   ENOB is (SNDR - 1.76) / 6.02.
3. With noise on, a ramp from 4 LSB below to 4 LSB above full scale, 64 conversions an LSB
   (66048 in all). DNL and INL come from the code histogram, codes 0 and 1023 left out, on
   the line through the first and last transitions.

The analog supply of every conversion is the corner's supply 50 mV above or below it, drawn
from a fixed seed. This stands for the specification's 100 mV p-p ripple, which reaches each
conversion at a random phase. Note that the histogram has a floor of its own. The noise dithers the
conversions near each transition, so nominal binary arrays, with 0.3 to 0.5 mV of
comparator noise, show a DNL of 0.16 to 0.23 LSB at 64 conversions an LSB.

Agreement with the transistors
------------------------------

The conversions bench runs the model after its eight conversions on transistors, at the same
corner and in the same run. It measures the parameters with the same code, takes the trim
word that the transistors' trim found, and converts the same eight inputs with noise off at
the corner's supply. It measures only the thresholds that this word uses (word 0 and both
signs of each magnitude bit it sets), leaves out .noise and the supply point, and passes the
rest as 0, which cannot move these codes. It keeps the nominal weights of the blocks
testbench and never measures the mismatch weights, because the transistor conversions it is
compared with carry no mismatch either. The bench prints ``model_error_lsb``, the largest
magnitude of model code less transistor code, for the row model_agreement.

=========================== ============== ============== ================ ================
Run                         Trim word      dc_error_lsb   model_error_lsb  Model's own time
=========================== ============== ============== ================ ================
tt, vdda and vddd 1.08 V    0              0              0                20 s
tt                          0              0              0                18 s
ss_cold                     0              0              0                43 s
=========================== ============== ============== ================ ================

They come from ``signoff sim signoff/sar10.toml conversions --corner tt`` and ``--corner
ss_cold`` (comparator core extracted). At tt the bench runs at 1.2 V and, for the row
dc_ff_hot_low_supply, at 1.08 V. At ss_cold it runs the same point twice, and the second run
was stopped. The other three corners were not run with the model.

Cost
----

The model bench takes 5.3 to 7.0 CPU-minutes a corner, 30.6 in all over the five corners
(the user and system time of ``signoff sim`` in the runs of the table above). About 3.0
minutes go to Icarus, 0.6 a seed, and 2.2 to 3.8 to ngspice, where the operating points by
transient at -40 C cost the most. With nominal weights the bench took 2.7 to 4.6 minutes a
corner and 17.7 in all. The model's part of the conversions bench took 18 to 20 s at tt and
43 s at ss_cold, against about 17 minutes for the transistor conversions of one point.

Planted fault
-------------

tests/faults/double_lsb.patch gives bit 0 of the CDAC the two-unit group of bit 1, a slip of
one word when the line is copied. Both arrays then hold 1025 units and every other code is
missing. The model bench measures the doubled bit (nominal BIT_P0_F = 7.23 fF, equal to
bit 1, and 7.24 fF under seed 1). At tt (``signoff sim signoff/sar10.toml model --corner
tt`` on a copy of commit 79a994e with the patch applied) the worst seed's DNL rose from
0.27 to 1.11 LSB, its INL from 0.26 to 1.25 LSB and its SNDR fell from 59.87 to 55.67 dB,
so model_dnl went from met to missed. The project's row model_dnl holds the model's DNL to
0.5 LSB at every corner and catches it. The fault's own entry in the sign-off, which reruns
the row at all five corners, was not run on this tree. The specification sets no DNL, so this row is the model bench's own
gate.

What the model leaves out
-------------------------

- Every dynamic error of the transistors: DAC and reference settling, the tracking and the
  bootstrapped switch's nonlinearity, charge injection and kickback, and aperture jitter.
- The supply ripple's path within a conversion. The model takes one vdda a conversion and
  the static slope, while the ripple bench shows the first-decision threshold moving by
  about 1 LSB when vdda falls 3 ns ahead of a decision.
- Noise other than the sampled kT/C and the comparator's .noise estimate, which counts the
  preamplifier with the latch in reset and applies independently to each decision.
- The bend of the trim. Each magnitude bit is measured alone and the model adds the bits
  that a word sets, while the capacitive trim's shift does not grow exactly in proportion
  to its capacitance. No word with more than one bit set was compared with the sum.
- Transistor mismatch at the corners. Only the capacitors are drawn, so the offset, trim
  weights, noise and supply slope are the corner's nominal ones. The weights of seed N are
  another sample than the array of the offset bench's seed N, because the kit's draws follow
  the netlist and the weights testbench holds the arrays alone. In a run with a seed the
  other block testbenches draw their own mismatch for the same reason.
- The top-plate switch's leakage, and the drift of any parameter during a run.

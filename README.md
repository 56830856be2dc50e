# sar10

sar10 is a 10-bit, 1 MS/s fully differential SAR ADC hard macro for a microcontroller on
IHP SG13G2, built from sg13_lv devices only. The inputs are sampled on the bottom plates of
two binary cap_cmim arrays through clock-bootstrapped switches. One bit is resolved per
clock by a resistively loaded preamplifier and a StrongARM latch. The comparator offset is
removed once in production by a 6-bit capacitive trim on the latch nodes, and the trim
procedure ships with the macro (sar10/trim.py). A conversion takes twelve cycles of a
12 MHz clock.

```
              sampler                   CDAC P / CDAC N              comparator core
 vinp --[bootstrapped NMOS]--+-- bottom plates == cap_cmim == top P --+
 vinn --[bootstrapped NMOS]--+   (drivers on vref)          == top N --+--[preamp]--[StrongARM + trim]-- cmp
                             |                vcm --[PMOS top-plate switches]        ^ trim[5:0]
 clk --[phase generator: preset, track, sampling order]   constant-gm bias, load regulator  |
        ^ preset, track, eval        dac_p[9:0], dac_n[9:0]                            |
        +---------------------- SAR control (rtl/sar_ctrl.sv) <-----------------------+
                                  code[9:0], valid
```

The datasheet in doc/datasheet.rst is the user guide to the macro: its pins, the timing
of the twelve cycles, the production trim, the electrical characteristics and what is not
yet met.

## Results

The table below comes from the sign-off run inside the CI run on commit 4938c86
(2026-12-25, a clean clone with ../shared beside it, six cores): `signoff run
signoff/sar10.toml`, with the comparator core drawn and extracted and the sampler and
arrays as schematics. The regulator's stability testbench opens the loop inside the core,
so it simulates the core's block schematics. The drawn core's own rows are judged
extracted in signoff/comparator.toml, in the same CI run (doc/layout.rst gives its
figures).

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| dc_typical | at most 1.5 LSB | 0 LSB | tt, centres of codes 16, 150, 300, 453, 601, 754, 899 and 1007 | conversions | met |
| dc_corners | at most 3 LSB | 1 LSB | ff_hot (0 LSB at the other corners), the same eight codes | conversions | met |
| dc_ff_hot_low_supply | at most 3 LSB | 1 LSB | ff_hot at 1.08 V | conversions | met |
| offset_trimmed | at most 3 mV | 1.459 mV | tt, 5 mismatch seeds, trim point and 4 supply-temperature points each | offset | met |
| offset_sigma_untrimmed (stretch) | under 5 mV | 1.191 mV | tt, 5 seeds | offset | met |
| trim_span | at least 20 mV | 24.605 mV | ss_cold (28.295 mV at tt) | trim | met |
| supply_ripple | at most 1 LSB | 1 LSB | all five corners | ripple | met |
| ripple_threshold_shift (stretch) | at most 0.5 LSB | 1.192 LSB | ff_hot (0.569 to 0.947 LSB elsewhere) | ripple | not met, pending |
| track_settling | at most 0.5 LSB | 0.017 LSB | ff_hot (0.009 LSB at ss_cold) | tracking | met |
| overstress | at most 1.0 | 1.092 | ss_cold (1.046 to 1.066 elsewhere) | stress | not met, pending |
| bias_startup | 0.95 to 1.05 | 0.9995 | ss_hot | startup | met |
| headroom | at least 0 mV | 53.0 mV | ss_cold | headroom | met |
| regulator_phase_margin | at least 60° | 69.8°, block schematics | ff_cold | stability | met |
| regulator_loop_gain (project's gate) | at least 20 dB | 33.3 dB, block schematics | ss_hot | stability | met |
| regulator_step | at most 12 mV | 3.56 mV | ss_hot | supply_step | met |
| preamp_noise | at most 0.4 mV | 0.269 mV, an estimate from .noise | tt | noise | met |
| power | at most 200 uW | 122.9 uW | tt | power | met |
| model_agreement | at most 1 LSB | 1 LSB | ff_hot (0 LSB elsewhere) | conversions | met |
| model_sndr (stretch) | at least 59 dB | 59.36 dB, model | ss_hot (59.88 to 60.36 dB elsewhere) | model | met |
| model_dnl (project's gate) | at most 0.5 LSB | 0.297 LSB, model | tt | model | met |
| logic_bench | 0 failures | 0 | Icarus | logic | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | logic | met |
| flow_violations | 0 | 0 | OpenROAD flow | flow | met |
| flow_setup_slack | at least 0 ns | 1.371 ns | slow corner, 5 % derate | flow | met |
| flow_hold_slack | at least 0 ns | 0.098 ns | fast corner, 5 % derate | flow | met |

The residual offset after trim can leave a code centre close to a transition, so a code
centre can read one code off at any corner.

The last line of that run is `SIGNOFF OPEN`: every failing item is on the pending list,
so the macro is not signed off. The overstress row, with every device above 1.0 named
and its recorded attempts, is described in the design note Voltage stress in doc/. The
pending list also holds the first trim step, which is above its target window (design
notes Trim step widened by the group wiring and Trim span lost to the group wiring), and
the ripple's threshold shift at trim ±31, a stretch row that the larger trim array of
this tree took from 0.45 LSB to 1.19 LSB (design note Supply ripple moves the trim
weight). The ripple bench now starts six of its eight searches under the ripple from a
predicted shift, which moves each threshold shift by at most 0.0625 LSB, within the
search's 1/8 LSB: 1.254 LSB at ff_hot and 0.632 to 0.888 LSB elsewhere in `signoff sim`
runs at each corner on the later tree (design note Simulation time, section Searches). Below 0 °C the converter runs find their operating point by a transient from
zero (design note Operating point of the converter testbench).

## Getting started

Clone the project with the shared folder of its requirements, `../shared`, beside the
clone: the sign-off reads its locked limits from `../shared/lock`. You need:

- the IHP SG13G2 PDK under `$PDK_ROOT`;
- ngspice 45 with XSPICE, Icarus Verilog 13 (iverilog and vvp), Yosys with read_slang,
  OpenROAD with the flow under `$FLOW_HOME`, KLayout, Magic and Netgen;
- make, patch and rsync (.ci/run installs them with apt-get);
- Python 3.11 with numpy, pytest, matplotlib and pillow (.ci/run installs them with pip);
- the sign-off command `signoff`, which judges every row of the specification.

.ci/run stops with a message when ngspice, iverilog, vvp, yosys, openroad, klayout, magic,
netgen or signoff is missing. Only a run whose last line is `SIGNOFF PASS` is signed off.
Every open item stands in signoff/pending.

Run the main job, eight DC conversions on transistors at the typical corner after the
production trim:

```
make convert
```

It runs `signoff sim signoff/sar10.toml conversions --corner tt -j 2` under
`python3 -m sar10.runs`, which shows each step as the bench logs it: the trim's decisions,
then each input, code and error once the eight conversions, which run at once, have ended. Because --corner replaces the
corners of every row of the bench, the row at 1.08 V (dc_ff_hot_low_supply) also runs at tt
with both supplies at 1.08 V, so two runs proceed side by side and each line is headed by
its run (tt or tt_vdd_1.08_vddd_1.08). The lines are read from each run's command.log in
build/signoff/sar10.sim.conversions/spec/conversions/, which holds the bench's whole output.
Once signoff sim has exited, after its verdict on each row of the bench, the table of each
run is printed. signoff sim reports model_agreement as not measured until the model is
built. The target fails only when a log is missing or incomplete, whatever the status of
signoff sim. With `CORES=2` on a shared eight-core machine the target took 16.3 minutes of
wall time and 31.4 CPU-minutes (`/usr/bin/time -v make convert CORES=2`, tree of commit
ac59958, corner tt, the comparator core extracted from its layout, the sampler and array
as schematics). The first lines appeared within seconds, and with the conversions then run one at a
time a conversion ended about every 1.5 minutes. Every code was exact, so dc_error_lsb was 0 in both runs. The converter benches
run only through `signoff sim` and `signoff run`, which write the corner's header and the
simulator's start-up file.

To see the offset bench on more mismatch samples than CI's five, run

```
make offset-seeds
```

which runs `signoff sim signoff/sar10.toml offset --corner tt --samples 15 -j 2` (seeds 1
to 15, of which 1 to 5 are CI's) and prints each seed's untrimmed and trimmed offset and
the trimmed threshold at each held point. Each seed makes about 45 first decisions. With
`CORES=8` the fifteen seeds took 59 minutes on the extracted core (tree of commit
a9b7b05, 2026-12-25); the table is in the design note Comparator core, section Offset.

The real-number model, the SAR control's testbench and its place and route each have a
target of their own:

```
make model CORNER=ss_hot
make logic
make flow
```

`make model` measures the model's parameters on the blocks at one corner and prints the
model's SNDR, ENOB, INL and DNL (`signoff sim signoff/sar10.toml model --corner
ss_hot`; see the design note Real-number model). `make logic` runs the self-checking
testbench and reset test of the control around the model in Icarus (design note
Real-number model and SAR control testbench). `make flow` runs the control through the
kit's stock OpenROAD flow into build/flow (design note SAR control place and route).

Run the tests and the whole sign-off:

```
make check
```

`make check` runs pytest on tests/, draws the comparator core (`make layout`) and then runs
`signoff run signoff/sar10.toml` (the converter, with the core extracted) and `signoff run
signoff/comparator.toml` (the core alone: DRC, LVS and its trim span extracted). The CI
script .ci/run installs what it needs and calls `make check`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vinp, vinn | in | 0 to 1.0 V, common mode 0.5 V | differential input, 2 V p-p full scale |
| vref | in | 1.0 V | DAC reference, supply of the bottom-plate drivers and predrivers, sensed at a gate by the comparator's load regulator |
| vcm | in | 0.65 V | top-plate common-mode voltage |
| clk | in | 12 MHz | conversion clock |
| rst_n | in | vddd logic | SAR control reset, active low |
| trim[5:0] | in | vddd logic | trim[5] sign, trim[4:0] magnitude, static |
| code[9:0] | out | vddd logic | result, offset binary |
| valid | out | vddd logic | high for one cycle when code is new |
| vdda, vssa | supply | 1.08 to 1.32 V | sampler, phase logic, bias, preamplifier, latch, trim |
| vddd, vssd | supply | 1.08 to 1.32 V | SAR control |

The ideal transfer is code = floor((vinp - vinn) / 1.953 mV) + 512, clipped to 0 and 1023.
vref carries the DAC's switching charge, 12.2 uA on average at 1 MS/s (datasheet, section
Integration), and a static current under 5 uA. The preamplifier loads return to a rail that
the comparator's regulator draws from vdda, because a static current through the
reference's 100 ohm would scale every DAC level (see the design note Gain error from the
shared reference in doc/).

## Production trim

With zero differential input at 27 C and 1.2 V, the procedure reads the first decision of
a conversion (code[9]) with the trim at 0 and sets the sign pin to it. It then sets the
magnitude bits from trim[4] down, one conversion per bit, and keeps a bit while the first
decision still equals the untrimmed one. On silicon each decision is the majority of an odd
number of conversions, because comparator noise near the threshold can flip one. A result
of magnitude 31 is reported as out of range. The code is then held at every supply and
temperature.

## Simulation time

One thread runs each ngspice simulation. A bench keeps its ngspice processes for all of
its runs at a corner and seed, resetting between runs, and runs that do not depend on each
other run at once, at most five and never more than the cores it may use. The conversions, offset and ripple
benches integrate with the trapezoidal method at reltol 1e-3, which reproduced the
reference settings (gear, reltol 3e-4) on every figure of those benches at two corners
and on the offset bench's five seeds. The design note Simulation time in doc/ gives the
comparison, the cost of one run and the CI runs on six and two cores with their
CPU-minutes.

The CI of a clean clone on commit 4938c86 took 1 h 59 min of wall time and 495.3
CPU-minutes on six cores (`taskset -c 2-7`), and the one on commit 0c3c6e3 2 h 47 min
and 311.6 CPU-minutes on two cores, where it stopped on a planted fault before the
core's own configuration. Both miss the budget of 180 CPU-minutes (signoff/pending,
simulation_budget).

## Files

| Folder | Content |
|---|---|
| circuits/ | one block a file: sampler, cdac, bias, regulator, preamp, latch, trim, comparator, sar10 |
| rtl/ | SAR control, and the Yosys script that turns it into gates for the benches |
| model/ | real-number SystemVerilog model of the analog side |
| logic/ | self-checking testbench and reset test of the SAR control in Icarus |
| flow/ | the control's OpenROAD flow: configuration, constraints, run script and report reader |
| benches/ | ngspice testbenches and the converter testbench body |
| sar10/ | trim procedure, ngspice session driver, the measurements run as sign-off commands, the writer of the SAR control's XSPICE socket |
| layout/ | the comparator core's layout script and its plot |
| crossings/ | the configuration of the crossings, run outside CI |
| tests/ | pytest; tests/cases/ holds inputs written here, tests/faults/ the planted faults |
| signoff/ | sign-off configuration, the copied locked limits, the open items |
| doc/ | design review, converter and comparator design, design failure notes |

Design review
=============

The converter's architecture was reviewed before design work by reviewers who had no
part in it and who received only the requirements and the architecture. Each finding
below was worked through as a concrete case, and the architecture was changed before any
circuit was drawn. A later reading added the cases D1 to D3. The last column names the sign-off
row, bench or test that covers the finding. Where a row is still open, it is listed
in signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bootstrapped bottom-plate switch turns on against a plate left at 0 V by the
       previous code, with its gate at vin + vdda, so its gate-drain voltage reaches
       1.97 V at ss, 1.08 V.
     - serious
     - Tracking starts with a preset that ramps every bottom plate to vref while the
       top plates sit on vcm. The drivers float before the bootstrapped gates rise, and
       at the sampling instant the gates fall before any driver turns on.
     - overstress row (stress bench: a full-scale conversion and the return to
       tracking)
   * - R2
     - Plates that hold their level are pushed past the rails when the top plate
       steps, because equal drivers let the top plate move at once.
     - serious
     - The driver turns on through long predriver devices, so the switching plate
       ramps over several driver time constants. The predrivers swing 0 to vref.
     - overstress row; the stress bench prints the largest plate excursion
   * - R3
     - The gate pull-down of the bootstrap generator, cascoded once at vdda, is left
       with vin + Vth across the cascode.
     - serious
     - The pull-down is cascoded twice, and the upper cascode takes its gate from the
       boost capacitor, so its gate follows the input.
     - overstress row
   * - R4
     - A trim search on the sign of the first decision truncates, so the residual is up
       to a full step, and a tail current set by the supply moves the trim weight by
       about 17 %.
     - serious
     - The offset budget is step + drift x offset + noise. The preamplifier takes a
       constant-gm bias matched to its loads, and the bias gets a start-up row.
     - offset_trimmed row over five seeds, the trim point and the four
       supply-temperature crossings; the
       trim test of an offset just under a step boundary; bias_startup row
   * - R5
     - The span and the step bounds cannot both hold with a short-channel latch whose
       overdrive runs from 0.11 V to 0.59 V over the corners.
     - serious
     - Gain set by a resistor ratio, a long-channel latch pair, the step bounded only at
       the trim point.
     - trim_span row at every corner; the trim bench also prints the step at code 1
   * - R6
     - The signoff run overran 30 minutes on 8 cores, with the offset bench repeating
       bisections on the whole converter.
     - serious
     - One ngspice process per seed trims once and then bisects at the trim point and
       the four supply-temperature crossings, resetting between runs. The trim span is
       measured on the core alone. Until the simulation budget work, every run of a seed
       started its own process (47 a seed), which kept the draws but not the claim.
     - the CPU time of one conversion and of the whole run, in the design note
       Simulation time
   * - R7
     - With both terminating units grounded, every threshold sits half an LSB high.
     - minor
     - The N terminating unit is tied to vref, so the N array holds 1024 - D units.
     - dc_typical and dc_corners rows at code centres
   * - R8
     - The tracking budget left out the wcs capacitance and the top-plate switch,
       and the tracking row probed only the bottom plate.
     - minor
     - Every plate group is judged against its own top plate at the sampling instant.
       The top-plate switch was a 24 um PMOS, which recovers from the kick at the start
       of tracking in saturation and settles to 0.4 kohm at ss, 1.08 V, -40 C. It is
       60 um since case X8.
     - track_settling row at every corner
   * - R9
     - A bit drawn as one larger plate cannot match the unit in both area and
       perimeter, so bit ratios move at the capacitor corners.
     - minor
     - Every bit is built from repeated 1.5 x 1.5 um units.
     - dc_corners row at the ss and ff corners, which carry the capacitor corners
   * - R10
     - The ripple bench hit one parity of decisions and read zero by construction.
     - minor
     - Eight phases, each moved by half a cycle, edges 3 ns ahead of clock edges, trim
       at +31 and -31 in turn, each against a quiet conversion.
     - supply_ripple row at every corner
   * - R11
     - Comparator noise near the threshold can flip a trim step on silicon, and the
       procedure had no answer for an offset beyond its range.
     - minor
     - Each step takes the majority of an odd number of first decisions, and a result
       at either end of the range is reported as out of range.
     - trim tests with a noisy comparator stub and with an offset beyond the range
   * - R12
     - Offsets measured on the core alone, while the trim ran on the converter, belong
       to another chip, because the mismatch draws follow the netlist.
     - serious
     - The trim and every offset measurement of one seed run in one ngspice session on
       the converter netlist.
     - the offset bench repeats the untrimmed first decision after its searches and
       stops with an error if it differs
   * - D1
     - The latch input sits about 0.35 V below vdda, so the latch overdrive and the
       trim weight follow the supply, about 32 % between 1.08 and 1.2 V at ss, -40 C.
     - serious
     - Replaced by the regulated rail of V3. First fix: the preamplifier loads return to
       a 1.0 V reference pin of their own (vrefc),
       which does not move with vdda, so the latch input common mode is set by the
       reference and the constant-gm bias. The trim weight then drifts by at most 7.1 %
       over the four supply-temperature points on every process (trim testbench at
       those points, schematic).
     - offset_trimmed row; trim_span row; supply_ripple row
   * - D2
     - An offset bisection that starts inside the step bracketed at 27 C, 1.2 V finds
       no crossing elsewhere and converges on the bracket's end, so a 4 mV offset reads
       as 1.1 mV.
     - serious
     - Both ends of the final bracket are simulated before it is accepted, and an end
       that decides like its other side doubles the bracket outward until the decisions
       differ. No crossing within 60 mV stops the bench.
     - bisection tests with a threshold outside the starting bracket
   * - D3
     - An input that steps from 0 V to 1.0 V late in tracking lifts the bootstrapped
       gate before the plates follow, so gate-to-plate voltage exceeds vdda.
     - serious
     - The bottom switches (48 um in all) carry about a tenth of the tracking path
       resistance, and the stress bench steps the input from 0 V to 1.0 V late in
       tracking. With 16 um the switch saw 1.03 vdda at ss_cold; at 48 um it stays
       within vdda.
     - overstress row

Review of the first converter
-----------------------------

The first converter was read and simulated again at the crossings of the supply,
temperature and process ranges. The cases V1 to V15 below came from that reading, and the
cases W1 to W5 from a reading of the changed top-plate window and reference. Every fix is
in the tree, and the last column names the row, bench, test or fault that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ff, 85 C and 1.08 V an off PMOS top-plate switch, gate and well on vdda,
       conducts from a top plate that sits above vdda at the first trial, so codes 16
       and 1008 convert 4 and 5 LSB wrong.
     - serious
     - A 0.80 pF attenuation capacitor on each top plate (the array holds about 0.8 of
       the top-plate capacitance), vcm at 0.65 V, and an off gate kicked above vdda
       through a cascoded pull-down, sized against the lowest first-trial plate since
       case X2. Every driver is enabled together with
       ramps that grab a plate held at 0 V first, so no plate floats at the first trial.
     - row dc_ff_hot_low_supply (the eight conversions at ff_hot with vdda and vddd at
       1.08 V); the stress bench prints the top plates' range
   * - V2
     - The overstress row cannot close: the preamplifier input at the start of tracking,
       the top-plate switch during an input step, predriver and NAND stack nodes, and the
       Miller overshoot of ordinary gates.
     - serious
     - The attenuation bounds the top-plate kick. Predrivers ramp through 1 um enable
       devices into MIM capacitors and take slow enable copies; NAND and NOR stack nodes
       carry MOS capacitors. The control outputs take the Liberty edges of the cell that
       drives them. The Miller overshoot of a CMOS gate is analysed in the voltage stress
       note.
     - overstress row, listed in signoff/pending with its records
   * - V3
     - The preamplifier loads on their own reference pin hid a 2 LSB gain error: with one
       reference through one 100 ohm, codes 16 and 1008 read 14 and 1010 at tt.
     - serious
     - One reference pin. The loads return to a regulated rail that draws from vdda and
       senses vref at a gate only.
     - dc_typical and dc_corners on the one-reference fixture; regulator_phase_margin and
       regulator_step rows; the trim testbench's drift figures
   * - V4
     - The headroom bench left out the dip of the preamplifier pair at the latch's rising
       clock edge (-43.6 mV at ff_hot).
     - serious
     - The margin covers the whole integration; capacitors on the preamplifier outputs
       reduce the kick.
     - headroom row
   * - V5
     - With the trim at +-31 the ripple bench's input lay 0.11 LSB from a code edge.
     - serious
     - The comparator's threshold at each trim word is found by first decisions, the
       input is placed half an LSB above it, and the placement error and the threshold
       shift in LSB are printed.
     - supply_ripple row; ripple bench figures
   * - V6
     - The ripple bench passed a converter whose codes are stuck.
     - serious
     - A quiet code away from its expected code or at a rail stops the bench.
     - pytest with a constant-code converter stub
   * - V7
     - The stress bench passed NaN traces and a supply at 0 V, and the netlist reader
       dropped unknown subcircuits.
     - serious
     - Any non-finite or missing trace, a supply at or below zero, or an unknown
       subcircuit stops the bench.
     - pytest cases on NaN traces, a zero supply and an unknown subcircuit
   * - V8
     - The start-up bench ramped the supply, which starts the constant-gm loop with or
       without its start-up devices.
     - serious
     - The bench holds the bias in its zero-current state with the supply up and then
       releases it.
     - fault startup_cut (the kick device's gate on the wrong net) must fail
       bias_startup
   * - V9
     - The offset bench held the code at four points that moved one axis at a time.
     - serious
     - The trim point and the four crossings of 1.08 and 1.32 V with -40 and 85 C.
     - offset_trimmed row
   * - V10
     - The project wrote the corner header and the simulator start-up file itself.
     - serious
     - Deleted. The main job is `make convert`, which runs `signoff sim`.
     - README main job; every figure names its sign-off run
   * - V11
     - The narrow-top-switch fault applied only with fuzz.
     - minor
     - Made again against the tree.
     - fault narrow_top_switch
   * - V12
     - The tracking bench checked 4 of the 11 plate groups.
     - minor
     - All eleven, in one loop.
     - track_settling row
   * - V13
     - Several documents referred to a plan that the project does not contain.
     - minor
     - The documents say what the design does and why.
     - none needed
   * - V14
     - The README's results named no run, and one figure disagreed with a note.
     - minor
     - The results name the commit and date of their sign-off run.
     - none needed
   * - V15
     - Each trim word of the ripple bench met ripple edges near one kind of clock edge only.
     - minor
     - Each trim word meets ripple edges near rising and near falling clock edges.
     - supply_ripple row
   * - W1
     - A lower vcm alone leaves no switch that conducts at ss, 1.08 V, -40 C.
     - serious
     - vcm stays at 0.65 V, the lowest at which the PMOS switch conducts, and its off gate is boosted instead.
     - track_settling row at ss_cold; the stress bench's top-plate range
   * - W2
     - Loads moved to vdda make the latch overdrive follow vdda.
     - serious
     - The loads return to the regulated rail near vref.
     - offset_trimmed, supply_ripple and headroom rows; regulator rows
   * - W3
     - A loop that holds the latch input common mode lets the overdrive drift with
       temperature.
     - serious
     - The regulated rail follows vref, and the preamplifier's drop is set by its bias,
       so the overdrive is held rather than the common mode.
     - the trim testbench's drift figures; offset_trimmed row
   * - W4
     - Attenuation divides the offset and the trim step by alpha at the converter input.
     - serious
     - Every trim and offset figure is referred to the converter input, and the trim
       bench drives the core through the arrays' capacitance and the attenuation
       capacitor.
     - trim_span and offset_trimmed rows
   * - W5
     - The top-plate residue cannot place the ripple bench's input at a code centre.
     - serious
     - The threshold is found by first decisions in the same session.
     - supply_ripple row; ripple bench's placement error

Review of the drawn core
------------------------

The tree that ends the model, control and datasheet work was read whole, with the
waveforms of a clean-clone CI run and single-corner reruns, and the CPU time of the
sign-off was timed one deck change at a time. The cases X1 to X12 came from that reading,
and Y1 to Y5 from a reading of the plan that followed it. The last column names what
covers each case in this tree, or the open item in signoff/pending where the cure is not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At each rising latch clock the latch's outputs float at vdda while the extracted
       wiring couples 5.6 fF of the clock into each of their 22 fF, so the set and reset
       inverters see 1.19 vdda at ss_cold.
     - serious
     - The latch clock runs behind grounded shield tracks (0.61 and 0.70 fF from clk to
       the outputs in the extraction), and a clkb finger beside each output trunk
       cancels what is left. The set and reset inverters fell to 1.005 to 1.020.
     - overstress row; the stress bench lists every device above 1.0; the row stays in
       signoff/pending for what is left (voltage stress note)
   * - X2
     - The boosted off gate of the top-plate switch, enn_slow and clkb pass their rails.
     - serious
     - The boost is sized against the lowest first-trial plate (gate minus lowest plate
       0.92 to 0.97 vdda), enn_slow gets a 270 fF capacitor and a driver six times as
       strong (within 21 mV of its rail), and clkc and clkb run in separate shielded
       groups (clkb 1.02 to 1.03 vdda).
     - overstress row, in signoff/pending for what is left
   * - X3
     - The regulator has 0.7 to 3.8 dB of loop gain at ss_hot and the crossings, and the
       step row read only the first 3 ns after the supply step.
     - serious
     - The step row reads the rail from 0 to 100 ns after the step. The error amplifier
       gains a cross-coupled load and a slow integrating pair, and a 20 pF rail
       capacitor sets the dominant pole.
     - regulator_step, regulator_phase_margin and regulator_loop_gain rows; the planted
       fault regulator_sense_fixed must fail regulator_step
   * - X4
     - trim_span is 20.975 mV at ss_cold against 20 mV, less margin than one first step.
     - serious
     - A 2.7 µm trim unit with 640 fF integration capacitors, so the group wiring is
       about 0.23 of a unit: at least 24 mV at the worst corner on the extracted core,
       with no jump larger than the first step.
     - trim_span row of the core's own configuration; the offset bench prints each
       seed's span estimate
   * - X5
     - The model's bit weights were exact binary multiples of the unit.
     - serious
     - The model bench measures every bit of both arrays with the PDK's capacitor
       mismatch library at five fixed seeds and prints the worst seed's figures.
     - model_sndr and model_dnl rows; a test that refuses nominal weights
   * - X6
     - The eight DC codes were all even, so a stuck or doubled LSB converted with no
       error.
     - serious
     - Codes in which every bit is both 1 and 0, spread over full scale.
     - dc_typical, dc_corners, dc_ff_hot_low_supply and model_agreement rows; a test of
       the code list; a planted fault that must fail dc_typical
   * - X7
     - The sign-off took 365 CPU-minutes in its spec check, about four hours on two
       cores.
     - serious
     - One ngspice process per bench, corner and seed for runs made in turn and more for
       independent runs made at once, trapezoidal integration on the converter benches
       after a comparison with the reference settings, a 300 ns cold operating-point
       transient, and searches that start in the trim's brackets or at a predicted shift.
     - the design note Simulation time, with the CPU-minutes and wall time of the CI
       runs on six and on two cores; the budget is missed and stands in signoff/pending
       as simulation_budget
   * - X8
     - The tracking row stepped the input only at the start of tracking, while the
       top-plate switch recovers slowly at ss_cold.
     - serious
     - The tracking bench adds a full-scale step late in the window, and the top-plate
       switches are 60 µm with a stronger gate driver.
     - track_settling row; the planted fault narrow_top_switch
   * - X9
     - The ripple's threshold shift was measured on the first decision only, while a
       mid-scale code converted 1 LSB off under the ripple at ss_hot.
     - serious
     - The bench reads the comparator's input ahead of the last two decisions of every
       rippled and quiet conversion, turns the difference into an input shift with the
       gain of the last two trials, and adds the comparator's own largest shift at that
       trim word. The threshold-shift row takes the larger of the two shifts, printed
       beside the code shift.
     - ripple_threshold_shift and supply_ripple rows; tests of the residue arithmetic
   * - X10
     - The crossings were run on a tree before the preamplifier pair was doubled.
     - minor
     - Run them again on the current tree.
     - the crossings configuration on the tree of commit d3d9ba6 (design note
       Crossings)
   * - X11
     - Claims not true of the tree: the voltage stress law, the simulation-time note's
       reasons, one session per seed, decisions at 0.5 ns in the trim bench, a 1 mV step
       in the offset search, hand-copied replica sizes.
     - minor
     - The simulation-time note, the R6 case, the comparator note's step claim and the
       offset search's first bracket are corrected, a test ties the replica sizes to
       the circuit, and the voltage stress note gives the measured causes in place of
       the law. Its cures are not built yet.
     - a pytest case on the replica sizes
   * - X12
     - The datasheet cannot yet be integrated from.
     - minor
     - Input capacitance, charge per conversion, reference and vcm currents, timing,
       the trim set-up and vddd tied to vdda in the datasheet, each from a named run;
       the README lists the whole set-up.
     - the power and supply step testbenches' figures and the fifteen-seed offset run
       (datasheet, Offset over fifteen seeds)
   * - Y1
     - 20 dB of loop gain from the pass device alone needs a rail near 0.9 V, which costs
       the pair's headroom, the latch overdrive and the trim span.
     - serious
     - The rail stays at vref, and the gain comes from the error amplifier, with the
       pass device allowed into its linear region.
     - regulator_loop_gain and regulator_phase_margin rows at the corners; the
       stability testbench at the three crossings (comparator note, Load regulator)
   * - Y2
     - A larger most-significant trim group reaches 24 mV but leaves a 2.3 mV jump at
       code 16, a residual of 3.7 mV.
     - serious
     - No two adjacent codes differ by more than the first step, and a trim test has an
       offset inside the largest jump. The span comes from a larger unit, not from a
       larger top group.
     - trim_span row; tests of the trim procedure with a stub whose shifts follow the
       array
   * - Y3
     - The listed means without the integration change leave 260 to 340 CPU-minutes, and
       the change was to be accepted on thresholds alone.
     - serious
     - Each bench takes the change only after every figure it prints matches the
       reference at two corners, and the budget is kept with and without it.
     - the comparison table in the design note Simulation time
   * - Y4
     - A background trim from comparisons made during tracking settles off and walks.
     - serious
     - The background comparison repeats the production's first decision after the top
       plates are released, in a slot of its own.
     - not built: background trim is a later mode
   * - Y5
     - Power-down with the bias held fights the always-on start-up, and a release
       without a preset brings back the bootstrapped switch's overstress.
     - serious
     - Power-down holds the start-up's sense node, and release begins with a preset.
     - not built: power-down is a later mode
   * - D4
     - 0 LSB DC error named no codes; a top-level testbench elsewhere read code 16 as 17
       at tt. vref current bounded at 5 µA.
     - minor
     - Codes named; a centre can read one off; vref 12.2 µA average.
     - none needed

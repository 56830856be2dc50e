Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who
received only the requirements and the plan. Each finding below was worked through
as a concrete case, and the plan was changed before any circuit was drawn. A later
reading of the plan added the cases D1 to D3. The last column names the sign-off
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
     - offset_trimmed row over five seeds and four supply-temperature points; the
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
     - One ngspice session per seed trims once and then bisects at the four
       supply-temperature points. The trim span is measured on the core alone.
     - the CPU time of one conversion and of the whole run, recorded in the README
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
       The top-plate switch is a 24 um PMOS, which recovers from the kick at the start
       of tracking in saturation and settles to 0.4 kohm at ss, 1.08 V, -40 C.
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
     - The preamplifier loads return to a 1.0 V reference pin of their own (vrefc),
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
     - At every point both ends of the bracket are simulated first, and the bracket is
       doubled until the decisions differ. No crossing within 60 mV stops the bench.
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

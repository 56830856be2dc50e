Operating point of the converter testbench
==========================================

Some converter runs stopped before their transient with "Transient op failed, timestep
too small": the tt conversions after a change to the phase logic, and one input
(-706 mV) at ss_cold in the sign-off run.

Cause: in the operating point the SAR control's socket holds every output at 0 V, so
preset and track are both low and the top-plate switches are open. The top plates then
connect to nothing but capacitors and gates, and their voltage is undefined. Whether the
solver found a point depended on the order of the netlist and on the corner.

Fix: the testbench body sets both top plates to vcm with .ic, and every simulation carries
rshunt = 1e12, a 1 Tohm resistor from every node to ground. rshunt reaches the
internal node of every unit capacitor too (the kit's cap_cmim is 55 mohm in series with
the capacitor), so a top plate carries about 1025 of them, 1 nS in all: at 0.65 V on
about 5 pF it falls by roughly 0.15 mV a microsecond, alike on both plates (an estimate
from the node count, not a simulation). The difference between the plates, which the
comparator sees, falls in proportion to itself: about 30 µV in the 200 ns from the
sampling instant to the first decision at full scale, a few hundredths of an LSB. The
ss_cold case that failed converged with it, and the next sign-off run had no failed
operating point.

Later: with the XSPICE socket and the extracted comparator core, the .ic itself made the
operating point fail at ff_cold (1.32 V, −40 °C) for the first conversion after the trim
(CI run on commit 577ef10, conversions and stress benches at ff_cold). Without the .ic the
operating point converged at all five corners for inputs of −968, 0 and +968 mV (an
operating point and a 2 ns transient of the conversions deck at each, run by hand), with
the top plates at about 0.44 V; the preset phase takes them to vcm within 30 ns, before
the first sampling instant at 83 ns. The fixture therefore no longer sets them.

Without the .ic the operating point then failed elsewhere at −40 °C: at ff_cold for an
input of −120 mV, and for the offset bench's mismatch seeds 1 to 3 at 1.08 V (CI run on
commit 6a990db, stopped once these were seen). In every such case ngspice's gmin and
source stepping ended with every node at NaN, and inputs 1 µV away or 10 °C warmer
converged, so the failure is numerical. A node-voltage tolerance of 10 µV (vntol=1e-5 in
the configurations' spice options, against ngspice's default of 1 µV) made all of those
cases converge, with and without the .ic (operating point and a 2 ns transient of each
failing deck, run by hand). Newton's test is reltol × abs(v) + vntol, and with reltol at
3e-4 the first term is 195 µV at vcm, so the looser vntol does not coarsen the solution.
The mismatch seeds 6 and 7 at 1.08 V and −40 °C still failed with it.

With vntol at 1e-5 the CI run on commit 0052f79 failed in the same way at ff_cold (after
the input of +466 mV) and for seeds 2 to 4 at 1.08 V and −40 °C, so the looser tolerance
only moved the failures. Three attempts are now recorded: the .ic (fails at ff_cold,
first conversion), no .ic (fails at ff_cold and for seeds 1 to 3), no .ic with vntol =
1e-5 (fails at ff_cold and for seeds 2 to 4). The fixture is back at the first of them,
which fails least: dc_corners was then not measured at ff_cold and stood in signoff/pending.
The schematic comparator core converged at the same ff_cold point, so the extracted
core's netlist is involved; the device or node that first turns NaN is not found yet.

Fix (fourth attempt): below 0 °C every converter run now finds its operating point by
ngspice's transient operating point (optran) alone, a transient from zero with the
sources on, 1 ns steps over 1 µs, in place of Newton, gmin stepping and source stepping;
and it solves the analog side once for the XSPICE gates (option noopalter) in place of
ngspice's rounds of analog and event solutions. The gates hold every output at 0 V until
0.1 ns into the transient, so a second round cannot change what the analog side sees.
Three findings led there (decks of the failing runs, run by hand with ngspice 45):

- The failure is not the extracted core's. The schematic comparator core failed in the
  same way for mismatch seed 6 at 1.08 V and −40 °C, and so did the sampler and the two
  arrays with no comparator at all, while the sampler alone and the arrays alone
  converged at once. With rshunt at 1e9 in place of 1e12 the whole converter converged.
  A 1 Gohm shunt to ground on the internal nodes of one kind of the sampler's cells
  alone (every NAND, or every NOR, or every delay line) also made it converge, while
  shunts on the top-plate gate cell's nodes, or on the comparator's, did not: no single
  node is to blame, and the operating point at −40 °C is numerically
  marginal, so that any small change decides whether the stepping succeeds.
- When the stepping failed, ngspice fell back to its transient operating point with its
  default of 100 ns steps over 10 µs, which stopped with "timestep too small".
- With the XSPICE gates of the SAR control, ngspice asks for the analog operating point
  once for each round of its event iteration, so a run that needs the fallback needs it
  many times, and each time the stepping runs first: the ripple run at ff, 1.2 V, −40 °C
  with a trim word of 31 took 717 s for 39 transients from zero and then stopped with
  "Too many iterations without convergence". With optran alone but with the rounds, the
  first timepoint after the operating point still failed in two cases ("trouble with
  node" xtrim_topp2 with a trim word of 63 and ripple on, and vref for mismatch seed 5
  at 1.32 V), and both passed with noopalter.

Optran alone with noopalter converged on all five failing cases run by hand: the ripple
runs with trim words 31 and 63, mismatch seeds 5 (1.32 V) and 6 (1.08 V) at −40 °C, and
the first conversion at ff_cold (−968 mV). 1, 2, 5 and 10 µs gave the same node
voltages within 50 µV for seed 6 (of the nine nodes compared, the bias, the load rail,
both top plates, both preamplifier outputs, a bottom-switch gate, its boost capacitor
and the top-plate switch gate, only the last moved), so 1 µs is settled. A finer
transient from zero (0.1 ns steps) gave the same decision at the trim word of 63
(v(cmp) within 1 nV at the decision instant). At 27 and 85 °C Newton and the transient
give the same first decision (within 1 nV, ff), so the warmer corners keep Newton, which
is 5 to 8 s a run cheaper. The choice is by temperature alone (converter.operating_point),
so all runs of a threshold search at one point use the same method. The top-plate .ic
stays, as the initial value of that transient.

The tracking testbench, a plain deck, kept Newton at every corner. With the preamplifier
pair twice as wide its operating point failed at ff_cold in the CI run on commit 78ab247
(gmin and source stepping failed, then "timestep too small"), and track_settling was not
measured there. The deck now finds its operating point by the same transient from zero
with noopalter at every corner, because a plain deck has no simple test of its
temperature. ``signoff sim signoff/sar10.toml tracking`` on the tree of commit 78ab247
with this change (comparator core extracted) then gave 0.016 LSB at ff_hot, as Newton did
before, and 0.00007 LSB at ff_cold. The CI run on commit 3cd2912 gave the same figures.

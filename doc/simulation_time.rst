Simulation time
===============

The sign-off spends almost all of its time in the three testbenches that simulate the
whole converter: conversions, offset and ripple. Each of their runs is a transient of the
full netlist (2 x 1024 unit capacitors, about 580 MOS devices with the extracted
comparator core, the sampler and arrays as schematics, and the SAR control as XSPICE
gates), one thread a run. A first decision covers 3.45 clock periods and a conversion
13.35. Device evaluation is about 85 % of the analysis, so the number of time points and
Newton iterations sets the cost, not the matrix.

You can time any bench with ``python3 -m sar10.runtime build/signoff/sar10``, which prints
the run-minutes of each bench of a sign-off folder from the file times of its run folders.
Run-minutes equal CPU-minutes only on a machine that runs nothing else.

Cost of one run
---------------

These figures were measured on single runs driven by sar10/session.py on the netlists of
one ``signoff sim`` run (tree of commit 6d4b4be, 2026-12-25), with two to four other
simulations on the eight cores. The analysis time is ngspice's own ``rusage`` figure.

=============================== ============== ============== =================================
Run                             gear, 3e-4     trap, 1e-3     Of which
=============================== ============== ============== =================================
Load the deck (source)          1.5 to 2.5 s   same           once a process
Reset (reparse the netlist)     1.3 to 1.9 s   same           every run
First decision, tt              24.0 s         16.3 s         operating point 2.3 s and 1.9 s
                                                              (Newton fails, gmin stepping);
                                                              1668 and 1087 time points
First decision, ss_cold         33.4 s         not timed      operating-point transient of
                                                              1 us: 2971 of 8425 iterations
Conversion, tt                  101 s          66 s           six other runs beside it
=============================== ============== ============== =================================

Below 0 °C the operating point comes from a transient from zero (``optran``). Its length
was measured at ss_cold and ff_cold on one first decision, gear, against 1 µs:

========== ========================= ================================= ====================
optran     Iterations of the         Regulated rail at 200 ns,         Bias node at 0.5 ns,
           operating point (ss_cold) against 1 µs (ss_cold / ff_cold)  against 1 µs (ss_cold)
========== ========================= ================================= ====================
1 µs       2971                      0                                 0
300 ns     1571                      +0.9 µV / 0                       +0.11 mV
200 ns     1371                      +7.1 µV / +1.0 µV                 +0.97 mV
150 ns     1271                      +21.6 µV / not run                +2.97 mV
========== ========================= ================================= ====================

The converter benches take 300 ns, which leaves the rail within 1 µV (0.0005 LSB at the
converter input) and saves about 9 s of every cold run. The top plates at the first
decision agreed to 0.1 µV at 300 ns and 200 ns.

Processes of a bench
--------------------

Every bench keeps its ngspice processes for all of its runs at one corner and seed, and
every run resets. The reset reparses the netlist (about 1.5 s), which a run must do for
two reasons. It restores the SAR control's XSPICE gates to their initial state: a run
that only altered the input sources and ran the transient again decided 0 where a fresh
run decided 1, with both top plates held at vcm, because the gates kept their state from
the end of the run before. It also applies a new supply or temperature. With the reset,
the same process gives the same values to the last printed digit as a fresh one (top
plates at 2.9 clock periods, three first decisions at tt, gear and trap). A fresh process
for every run, as before, also loaded the deck and cost 3 to 4.5 s a run.

Runs that do not depend on each other run at once, each in a process of its own, one
thread each (sar10/parallel.py and the session pool in sar10/session.py). A bench runs at
most five at a time and never more than the cores that it may use. It starts the first
at once and one more, every two seconds or when a run ends, only while a core is idle
(from the count of running tasks in /proc/loadavg). Under the sign-off, which already
runs a bench on every core, the runs thus go in turn and slow no other bench; as the
other benches end, and in the planted faults, each of which reruns its row one run at a
time, they go side by side. Each task's lines are
printed together, in the order of a run one at a time, after all of them have ended.
These run at once where cores are idle:

- conversions: the eight DC conversions after the trim;
- offset: the untrimmed threshold beside the trimmed one at the trim point, then the four
  crossings;
- ripple: the positive trim word's quiet conversion beside the negative word's search and
  quiet conversion, then the eight rippled conversions beside the two searches that the
  others are predicted from (section Searches), then the other six searches;
- model: the blocks testbench beside the comparator testbench, whose eleven trim words
  are always shared among three copies of its staircase (words 0, 33, 34, 36; 40, 48, 1,
  2; 4, 8, 16), each from its own clock 0, so that its decisions do not depend on the
  load; the five mismatch seeds' capacitance runs; and the five seeds' Icarus runs.

Because every run resets, a run gives the same values in any process. The model and
conversions runs below, and the ripple runs of section Searches, were made before the
limit by idle cores was added, so each bench ran five at a time whatever the load; the
offset runs had a limit taken once for each set of runs, when it started. The
model bench was run with ``signoff sim signoff/sar10.toml model --corner tt`` and
``--corner ff_cold`` on this tree (2026-12-26, schematic sampler and arrays, comparator core extracted) and its
output compared line by line with the same bench in the CI run on commit 92541c8, leaving
out only the lines that name the work folder, the grouping of the words, the count of
transients and the CPU-minutes: every parameter, every seed's weights and figures and
the printed figures were equal at both corners, the three reruns at a 0.25 ns step at
ff_cold included. The bench took 3.3 run-minutes at tt against 8.5, with one other
bench beside it on the eight cores, and 5.2 at ff_cold against 9.2, with three others
(``python3 -m sar10.runtime``). Its ngspice took 5.7 CPU-minutes at tt against 5.1 and
7.9 at ff_cold against 5.9, because each copy of the staircase settles its own first
clock and parses its own netlist, and the machine was more loaded.

The conversions bench at tt (``signoff sim signoff/sar10.toml conversions --corner tt``)
printed the same lines as in that CI run, the trim's decisions, the eight codes, the
model's parameters and codes and model_error_lsb, in 10.0 run-minutes against 14.7, five
runs at once beside three other benches. With the limit by idle cores, the offset bench's
seeds 1 and 2 (``signoff sim signoff/sar10.toml offset --corner tt --samples 2``, the two
seeds side by side on the otherwise idle machine) printed the same lines as the same
seeds in that CI run, every decision and threshold, in 7.7 and 9.8 run-minutes against
15.5 and 18.3.

Integration settings
--------------------

The conversions, offset and ripple benches integrate with the trapezoidal method at
reltol 1e-3 (sar10/converter.py, INTEGRATION), set after every reset because the reset
reloads the header's options. The stress, tracking, headroom and supply-step benches,
which read peaks, keep the header's gear at reltol 3e-4, and so do the model, trim,
noise, power, stability and start-up benches. Every bench keeps the 0.5 ns maximum step.

The setting was compared with the reference (gear, reltol 3e-4, 0.5 ns) once, outside
CI, by running each bench whole through ``signoff sim`` on two copies of the tree of
commit 3615c98 that differ only in INTEGRATION (the reference copy sets it empty, so the
header's options apply), with the DC codes of tests/cases/dc_codes.txt of this tree.

The commands, on each copy, were ``signoff sim signoff/sar10.toml offset --corner tt
--samples 5``, and ``signoff sim signoff/sar10.toml ripple --corner CORNER`` and
``signoff sim signoff/sar10.toml conversions --corner CORNER`` at ss_hot and ff_cold, each
with its own ``--out``, and ``python3 -m sar10.compare REFERENCE_LOG OTHER_LOG`` on each
pair of command.log files. The reference copy's minutes limits were raised for the
ripple and conversions runs, whose first reference runs ran past them on the crowded
machine. Every threshold is within one step of its search, and every code is equal:

=================== ========================================== ======================= ==================
Bench, corner       Items compared                             Largest difference      Search step
=================== ========================================== ======================= ==================
offset, tt, seeds   5 trim codes; per seed the untrimmed and   thresholds 0.1 mV       0.08 to 0.1 mV
1 to 5              five held thresholds; offset_before_mv     (seeds 1 and 2), 0.075
                    and offset_after_mv                        (seed 4), 0 (seeds 3
                                                               and 5); offset_after_mv
                                                               0.378 against 0.428 mV
                                                               (seed 1), equal
                                                               elsewhere
ripple, ss_hot      2 quiet thresholds, 2 quiet and 8 rippled  quiet 0.039 LSB,        1/16 and 1/8 LSB
                    codes, 16 end-decision input shifts,       rippled 0.125 LSB,
                    8 rippled threshold shifts, 4 figures      end shifts 0.0022 LSB,
                                                               threshold_shift_lsb
                                                               0.4476 against 0.4498
ripple, ff_cold     as at ss_hot                               quiet 0.0625 LSB,       1/16 and 1/8 LSB
                                                               rippled 0.125 LSB,
                                                               end shifts 0.0003 LSB
conversions, ss_hot trim code and 8 codes, dc_error_lsb and    0, every code equal     whole codes
                    model_error_lsb
conversions,        as at ss_hot                               0, every code equal     whole codes
ff_cold
=================== ========================================== ======================= ==================

The reference run at ss_hot is the row at vdda and vddd 1.08 V, which at that corner is
the corner's own point. On the same crowded machine, with both copies running side by
side, the five offset seeds took 93.1 CPU-minutes with the reference settings and 63.8
with the trapezoidal ones (0.69), close to the 0.68 of one first decision above.

The trim testbench was compared the same way at ss_cold and ff_hot (its own options,
gear at reltol 1e-4 and a 2 ns step, against trap at reltol 1e-3): with trap, the fine
pass of its staircase found two and three changes of the decision for code 0 and code 1,
so the testbench stopped with an error at both corners. A decision that changes more
than once along a rising staircase is no threshold, so the trim testbench keeps gear.
Whether the trapezoidal method at the 2 ns step or the looser reltol made it was not
separated.

The trim testbench was also run at gear with reltol 3e-4 in place of its own 1e-4
(``signoff sim signoff/sar10.toml trim`` at all five corners on a copy of the tree of
commit 92541c8 that differs only in that option, 2026-12-26, compared with the CI run on
92541c8). Every figure was equal at every corner but step_code1_mv at ff_hot, 1.36 against
1.32 mV, one step of the fine pass. At tt, the two decks run side by side under
``/usr/bin/time`` on a loaded machine took 1068 and 1207 CPU-seconds, 11.5 % less, which
is about 10 CPU-minutes over both configurations, so the testbench keeps reltol 1e-4.

Searches
--------

Every threshold search starts where the answer is and simulates a bracket end only when
the bisection needs it (sar10/search.py). The offset bench brackets its untrimmed
threshold from the trim code and a guessed 1.3 mV step, its trimmed threshold at the trim
point within one such step of zero, and each of the four crossings within 0.4 mV of the
trim point's threshold, and it repeats one untrimmed decision at the end to show that the
mismatch draws held. The ripple bench finds the positive trim word's threshold from a
bracket of 9 to 19 LSB and the negative word's within 1 LSB of its mirror, with no
conversion to bracket it. A bracket whose ends decide alike doubles outward, so a wrong
guess costs decisions, never a wrong figure.

Under the ripple, the bench searches eight thresholds: two trim words, two clock edges
(the decision and the sampling instant) and a ripple edge 3 ns ahead of each, with vdda
falling or rising. At each clock edge it searches the positive trim word's threshold
under the first such phase from half a LSB either side of the quiet threshold, as all
eight were searched before. The shift follows the sign of the trim word and the
direction of the ripple edge, because the trim weight moves with vdda (design note Supply
ripple moves the trim weight), so the other three searches at that clock edge start a
quarter LSB either side of the shift that this predicts (sar10/ripple.py,
predicted_shift). In the CI run on commit 92541c8 the big shifts, about 1 LSB, lay
outside the half-LSB bracket, which then doubled outward, and such a search took eight
decisions.

The bench was run whole at every corner with ``signoff sim signoff/sar10.toml ripple
--corner CORNER`` on this tree (2026-12-26, comparator core extracted, sampler and arrays
as schematics) and its log compared with the same corner's log in the CI run on commit
92541c8. At every corner both quiet thresholds and all ten codes were equal, and each of
the eight threshold shifts moved by at most 0.0625 LSB, half the search's resolution of
1/8 LSB, because a bracket that starts elsewhere ends on other points:

========== ============== ===================== ===================== ==================
Corner     Runs, before   threshold_shift_lsb,  threshold_shift_lsb,  Largest change of
           and now        before                now                   a shift
========== ============== ===================== ===================== ==================
tt         67, 48         0.9426                0.8801                0.0625 LSB
ss_cold    61, 44         0.5690                0.6315                0.0625 LSB
ss_hot     67, 48         0.9474                0.8876                0.0625 LSB
ff_cold    67, 46         0.8208                0.7583                0.0625 LSB
ff_hot     67, 47         1.1917                1.2542                0.0625 LSB
========== ============== ===================== ===================== ==================

The row figure adds the end decisions' input shift to the largest shift at the word, so
it moves by the same 0.0625 LSB. The stretch row ripple_threshold_shift is missed either
way. These runs made five runs at once whatever the load, with up to five other benches
beside them, so their minutes say little; at ff_hot the bench took 17.3 run-minutes
against 37.5 in the CI run.

CI runs
-------

Four CI runs of a clean clone with ../shared beside it were timed with ``/usr/bin/time
-v bash .ci/run`` under an empty HOME, the first two confined with ``taskset``, which
also sets the sign-off's number of parallel runs, the last two on all eight cores. CPU-minutes are user plus system time of the whole
CI (apt, pip, tests, layout, both sign-off configurations and their planted faults).
Run-minutes are the spec check's benches, from ``python3 -m sar10.runtime
build/signoff/sar10``.

=============== ============ ============ ============ ============= ======================
Commit          Cores        Wall         CPU-minutes  Spec check    Verdict
                                                       run-minutes
=============== ============ ============ ============ ============= ======================
0c3c6e3         0 and 1      2 h 47 min   311.6        267.7         SIGNOFF FAIL (faults),
                                                                     stopped before
                                                                     signoff/comparator.toml
4938c86         2 to 7       1 h 59 min   495.3        409.8         SIGNOFF OPEN (sar10),
                                                                     SIGNOFF PASS
                                                                     (comparator), exit 0
92541c8         0 to 7       2 h 2 min    607.7        487.3         SIGNOFF OPEN (sar10),
                                                                     SIGNOFF PASS
                                                                     (comparator), exit 0
e360083         0 to 7       1 h 8 min    438.7        370.3         SIGNOFF FAIL (faults),
                                                                     stopped before
                                                                     signoff/comparator.toml
=============== ============ ============ ============ ============= ======================

The two-core run shared the machine with other simulations on the six other cores for
its whole length. The six-core run shared it with the crossings configuration on cores 0
and 1 from its 63rd minute, and in its last 30 minutes, while its planted faults ran, with the fifteen-seed offset run on four of its own cores and two ripple runs
on cores 0 and 1, so its wall time is longer than on an idle machine. Its spec check alone took 8235 s (137 minutes) on two cores. It
failed on the planted fault narrow_top_switch, because track_settling was then pending
at ss_cold, so the fault could catch nothing; the top-plate switch of commit 4938c86
meets the row, and the fault is caught again. The six-core run's spec check took 4414 s.

The eight-core run of commit 92541c8 had the machine to itself. Its spec check took
4058 s and its planted faults 2622 s, then the core's configuration about ten minutes.
The sign-off starts all eight faults at once, and each reruns its row one run at a time
(``-j 1``): the fault on the array's least significant bit reran the model bench at its
five corners in turn, 43.7 minutes, while the others had ended within 16.6 minutes (the
conversions at tt) and left seven cores idle. On the machine that runs CI for the
project, the spec check of the same tree took 4815 s, and CI was stopped at its limit
of two hours while the planted faults ran.

The run of commit e360083 had the machine to itself and ran each bench's independent
runs side by side where cores were idle (section Processes of a bench), with a limit
taken once for each set of runs. Its spec check took 3144 s and its planted faults
878 s: the model fault 14.6 minutes, the conversions at tt 8.4. It failed on the planted
fault regulator_sense_fixed, whose layout was never built because two layout builds
collided in the kit's PCell library (design note Planted fault run on a layout that was
never built), so make stopped before the core's configuration.

Run-minutes of each bench of the four spec checks:

============ ============ ============ ============ ============
Bench        0c3c6e3      4938c86      92541c8      e360083
============ ============ ============ ============ ============
ripple       89.4         166.3        203.2        130.2
conversions  57.1         77.1         88.8         75.8
offset       49.9         63.9         75.2         63.8
model        31.6         35.3         42.5         35.1
trim         18.7         39.9         44.2         37.6
stress       7.6          9.8          12.6         10.9
tracking     4.7          6.8          8.7          7.2
flow         3.5          3.1          3.3          2.8
power        2.5          3.2          4.0          3.0
other        2.8          4.1          4.8          3.8
all          267.7        409.8        487.3        370.3
============ ============ ============ ============ ============

The ripple bench of commit 4938c86 made 57 first decisions at each corner against 37:
its threshold shifts grew from 0.45 to about 1.1 LSB with the larger trim array, so the
searches around the trim words' thresholds needed wider brackets. Each converter run
also took longer on the fully loaded machine (14.2 minutes for the longest conversion
set against 11.0).


Budget
------

The target is the whole CI within 180 CPU-minutes and 40 minutes of wall time on eight
cores, and 110 minutes of wall time on two. It is missed. The CI of commit 4938c86 took
495.3 CPU-minutes, 2.75 times the target. On eight idle cores it could not end before
62 minutes, and on two it would take about four hours. Its planted faults alone took
2064 s of wall time, because each reruns its row one run at a time. The three converter benches
(ripple, conversions, offset) take 75 % of the spec check's run-minutes and bound the
budget, followed by the planted faults, which rerun the model at five corners, a
conversion set at tt and the tracking testbench at five corners.

The table gives the whole CI with and without the integration change. Without it, the
three converter benches are taken as their run-minutes over 0.69, the ratio measured on
the five offset seeds (section Integration settings); the other benches keep gear in
both columns.

=============== ======================= ======================= ==================
Commit          With trap, reltol 1e-3  Gear, reltol 3e-4       Target
                (measured)              (estimated)
=============== ======================= ======================= ==================
0c3c6e3         311.6 CPU-minutes,      about 400               180 CPU-minutes;
                2 h 47 min on two cores                         110 min on two
                without the core's                              cores
                configuration
4938c86         495.3 CPU-minutes,      about 630               180 CPU-minutes;
                1 h 59 min on six cores                         40 min on eight
                                                                cores
92541c8         607.7 CPU-minutes,      about 770               180 CPU-minutes;
                2 h 2 min on eight                              40 min on eight
                cores                                           cores
=============== ======================= ======================= ==================

Nothing was bought by a row, corner, seed, point, input, resolution or fault less. The
runs at once (section Processes of a bench) shorten the wall time where cores are idle,
mainly in the planted faults, and cost no fewer CPU-minutes; only the ripple bench's
predicted brackets (section Searches) save decisions. The fallback of the plan, the
searches inside one transient with a source stepping the input from one decision to the
next, was not built: in one transient the control runs whole conversions, so each
decision of a search would cost a conversion, 12 clock periods against the 3.45 of a
first decision from reset, which is more than the parse and the operating point that it
saves (about 3.8 s of the 16.3 s of a first decision at tt).


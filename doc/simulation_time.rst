Simulation time
===============

Every transient of the converter runs the full netlist: 2 x 1024 unit capacitors, 451 MOS
devices and the SAR control co-simulated in Icarus. On an idle machine one conversion
(13.35 clock periods) takes 55 CPU-seconds at tt, and a first-decision run (3.45 clock
periods) takes 14 CPU-seconds. The Icarus image runs once per ngspice process, so every
transient starts a fresh process, which adds about 1.2 s. Each run uses one thread, with
method=gear, reltol=3e-4 and a 0.5 ns maximum step, which falls back to 0.25 ns once when
ngspice stops with a timestep too small or a co-simulation time reversal.

The table gives the plan's estimate beside the CPU time of the last sign-off run of this
tree, taken from the age of each run folder (one single-threaded process a folder, eight at
a time on eight cores). The spec check took 22.5 minutes of wall time and the faults 1.2
minutes.

============================ ========= ============================================ ======== ==========
Bench                        Runs      Work per run                                 Plan     Measured
                                                                                    CPU-min  CPU-min
============================ ========= ============================================ ======== ==========
conversions                  5 corners trim (6 first decisions), 8 conversions        48       48.0
offset                       5 seeds   trim, untrimmed bisection, 4 held bisections   44       58.1
                                       and the repeat check: 39 first decisions
trim                         5 corners core staircases at codes 0, +31, -31, +1        3        6.0
ripple                       5 corners 8 rippled and 2 quiet conversions               50       51.5
tracking                     5 corners tracking to the sampling instant                         2.1
stress                       5 corners a full-scale conversion and the return to                5.7
                                       tracking, every MOS judged
headroom, startup            5 each    short runs of the core                          11       0.8
noise, power                 tt        .noise; 2 conversions                            2        1.8
faults                       3         the tracking row at five corners, the trim     10       about 2.5
                                       tests twice
model, logic, flow           not built                                                 13
============================ ========= ============================================ ======== ==========

The transistor benches add up to 174 CPU-minutes, inside the plan's 200. One conversion
costs 0.92 CPU-minutes, below the 1.1 at which the plan's budget breaks.

Extracted core
--------------

The table above is of the schematic converter. With the comparator core extracted, the
SAR control as XSPICE gates and the operating point below 0 °C found by a transient from
zero, the CI run on commit 400c753 (clean clone with ../shared beside it, eight cores,
2026-12-24) took 53.1 minutes of wall time and 328 CPU-minutes in all; its spec check of
signoff/sar10.toml took 2891 s. The spec check spent these minutes, each run's from its
header to its last file:

============================ ========= ========= ===========
Bench                        Runs      CPU-min   Longest run
============================ ========= ========= ===========
ripple                       5         128.0     31.0
offset                       5 seeds   88.9      19.5
conversions                  6         64.3      11.7
trim                         5         16.9      3.5
stress                       5         6.3       1.4
tracking                     5         1.9       0.4
power                        1         1.7       1.7
headroom, startup, noise,    21        1.8       0.1
stability, supply_step
============================ ========= ========= ===========

That is 310 CPU-minutes, against 174 for the schematic converter, so on eight cores the
spec check alone cannot finish in under 39 minutes, and the whole CI run is over its 30
minutes. The ripple runs took 21 to 31 minutes each, the longest at ss_cold and ff_cold
(31 and 28), where every run adds its transient from zero. The longest single runs, one ripple corner and one offset seed, bound the
wall time from below whatever the core count.


Model, logic and flow added
---------------------------

The CI run on commit 0f1c6e2 (clean clone with ../shared beside it, eight cores,
2026-12-24) added the model, logic and flow benches and six faults. It took 83.2 minutes
of wall time: 66.4 minutes (3981 s) for the spec check of signoff/sar10.toml, 12.4
minutes for its faults and about 4 minutes for signoff/comparator.toml. The machine was
not idle during that run. Up to four other single-threaded ngspice runs of trim and noise
studies ran beside it, so the eight cores were shared by about twelve processes, and
every run took longer than it would alone. The spec check spent these minutes of wall
time, each run's from its first file to its last:

============================ ========= ============ ===========
Bench                        Runs      Run-minutes  Longest run
============================ ========= ============ ===========
ripple                       5         154.0        38.1
offset                       5 seeds   142.7        32.4
conversions                  6         120.4        23.1
trim                         5         21.8         4.8
model                        5         13.5         3.8
stress                       5         8.5          2.1
flow                         1         3.3          3.3
tracking                     5         2.5          0.5
power                        1         2.3          2.3
supply_step, startup,        21        2.5          0.3
headroom, stability, noise
logic                        1         under 0.1
============================ ========= ============ ===========

These 472 run-minutes are not CPU-minutes, because the runs shared the cores. On an idle
machine the benches of the earlier run take 310 CPU-minutes, and model, flow and logic
add about 17, so the spec check needs about 41 minutes on eight cores at best and the
whole CI run about 60. Either way it is over the 30 minutes it should take. The ripple,
offset and conversion benches, which simulate the whole converter, take nine tenths of
the time.

Rising ripple steps added
-------------------------

The CI run on commit 57f73f9 (clean clone with ../shared beside it, eight cores, idle
machine, 2026-12-24) took 89.4 minutes of wall time: 69.1 minutes (4143 s) for the spec
check of signoff/sar10.toml, 15.3 minutes (918 s) for its faults and about 4 minutes for
signoff/comparator.toml. The ripple bench now searches its threshold with vdda rising as
well as falling ahead of each kind of clock edge, which doubles its threshold searches.
Each run's minutes from its first file to its last, read from the run's folders:

============================ ========= ============ ===========
Bench                        Runs      Run-minutes  Longest run
============================ ========= ============ ===========
ripple                       5         195.7        47.0
offset                       5 seeds   126.8        30.8
conversions                  6         90.1         17.2
trim                         5         21.4         4.5
model                        5         18.3         4.4
stress                       5         9.1          2.1
flow                         1         3.3          3.3
tracking                     5         2.8          0.6
power                        1         2.2          2.2
supply_step, startup,        21        2.3          0.3
headroom, stability, noise
logic                        1         0.1          0.1
============================ ========= ============ ===========

The longest ripple run, 47 minutes, bounds the spec check's wall time whatever the number
of cores, so the whole CI run cannot come under about 55 minutes without a shorter
ripple bench. It stays over the 30 minutes that CI should take.

The CI run on commit 3cd2912 (idle machine, 2026-12-24), with the wider preamplifier pair
and the tracking testbench's transient operating point, took 93.3 minutes: 70.1 minutes
(4206 s) for the spec check, 17.5 minutes (1052 s) for its faults and about 5 minutes for
signoff/comparator.toml.

The CI run on commit 6d74bd1 (clean clone with ../shared beside it, eight cores, idle
machine, 2026-12-24), whose circuits and benches are those of commit 3cd2912, took 87.5
minutes (23:07:41 to 00:35:09): 63.8 minutes (3830 s) for the spec check, 17.9 minutes
(1072 s) for its faults and about 5 minutes for signoff/comparator.toml. Each run's
minutes from its first file to its last, read from the run's folders:

============================ ========= ============ ===========
Bench                        Runs      Run-minutes  Longest run
============================ ========= ============ ===========
ripple                       5         180.1        41.4
offset                       5 seeds   114.7        25.3
conversions                  6         90.7         17.1
trim                         5         20.9         4.5
model                        5         18.0         4.3
stress                       5         9.2          2.2
tracking                     5         3.4          0.8
flow                         1         3.2          3.2
power                        1         2.7          2.7
supply_step, startup,        21        2.8          0.3
headroom, stability, noise
logic                        1         0.1          0.1
============================ ========= ============ ===========

The 446 run-minutes are CPU-minutes here, as nothing else ran. The three benches that
simulate the whole converter take 86 % of them, and the longest ripple run, 41 minutes,
bounds the spec check's wall time. The run is 57.5 minutes over the 30 minutes that CI
should take.

The CI run on commit d948f7d (clean clone with ../shared beside it, eight cores, idle
machine, 2026-12-25), whose circuits and benches are those of commit 3cd2912, took 84.7
minutes (03:03:43 to 04:28:28): 64.1 minutes (3846 s) for the spec check, 15.5 minutes
(932 s) for its faults and about 5 minutes for signoff/comparator.toml. It gave every
figure of the run on commit 6d74bd1. Read from the file times in its run folders, ripple
took 184.3 run-minutes (longest run 42.3), offset 116.4 (25.7) and conversions 85.7
(15.8) of 448 in all, again 86 % for the three whole-converter benches. The run is 54.7
minutes over the 30 minutes that CI should take.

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

============================ ========= ============================================ ======== ========
Bench                        Runs      Work per run                                 Plan     Measured
                                                                                    CPU-min  CPU-min
============================ ========= ============================================ ======== ========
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
faults                       3         the tracking row at five corners and the trim   10       about 2.5
                                       tests twice
model, logic, flow           not built                                                 13
============================ ========= ============================================ ======== ========

The transistor benches add up to 174 CPU-minutes, inside the plan's 200. One conversion
costs 0.92 CPU-minutes, below the 1.1 at which the plan's budget breaks.

Extracted core
--------------

The table above is of the schematic converter. With the comparator core extracted and the
SAR control as XSPICE gates, the CI run on commit ce6373e (clean clone, eight cores) spent
these CPU-minutes in its spec check, from the age of each run folder, read 47 minutes
after the run started, while the ripple bench and the second configuration were still
running, so the ripple figure is a lower bound:

============================ ========= ========
Bench                        Runs      CPU-min
============================ ========= ========
offset                       5 seeds   104.0
conversions                  6         62.7
ripple (still running)       5         57.9
trim                         5         20.2
stress                       5         6.6
tracking                     5         2.6
power                        1         2.0
headroom, startup, noise,    21        2.4
stability, supply_step
============================ ========= ========

That is 258 CPU-minutes and more, against 174 for the schematic converter, so on eight
cores the spec check alone takes over 30 minutes of wall time. The last complete CI run on
record took 2614 s. The longest single runs are one offset seed (about 20 minutes) and
one ripple corner, which bound the wall time from below whatever the core count.

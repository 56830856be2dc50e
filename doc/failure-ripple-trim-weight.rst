Supply ripple moves the trim weight
===================================

What failed
-----------

In the CI run on commit 400c753 (comparator core extracted) the ripple bench's
first-decision threshold moved by 0.81 to 1.19 LSB over the five corners when vdda falls
by 100 mV 3 ns ahead of the decision's rising clock edge, at trim words 63 and 31 (+31
and −31). The stretch row ripple_threshold_shift asks at most 0.5 LSB, and the code shift
of supply_ripple is 1 LSB at every corner: the row holds at its 1 LSB limit with no
margin. The shift takes the sign of the trim word.

What was run
------------

Decks made by hand from the CI run's ripple deck at tt, 1.2 V, 27 °C (its header and
netlist), each a threshold search of first decisions to 1/16 LSB, with the ripple of
the bench's phase 2 (vdda up 3 ns ahead of the sampling instant, down 3 ns ahead of the
decision edge). The supplies were split with a second source so that one part of the
macro sees the ripple and the rest a quiet 1.2 V. Shifts in LSB at the converter input,
against the quiet threshold of the same deck (a capacitor on a bias node does not move
the quiet threshold: with 1 pF on pbias or on nbias it stayed within 1/16 LSB, so the
rows with capacitors use the quiet threshold without them):

=============================================== ================ ===========
Ripple on                                       Comparator core  Shift
=============================================== ================ ===========
whole macro, trim word 63                       extracted        +1.0
whole macro, trim word 0                        extracted        0.0
comparator core and latch clock gate only       extracted        +1.0
all but the comparator core and clock gate      extracted        0.0
latch clock gate only                           extracted        0.0
comparator core, trim word 63                   schematic        +0.45 to +0.51
its bias block only                             schematic        +0.64
its bias block and load regulator               schematic        +0.55
its load regulator only                         schematic        −0.13
its latch and trim array only                   schematic        −0.06
comparator core, 1 pF from pbias to vdda        schematic        −0.15
comparator core, 1 pF from nbias to vssa        schematic        −0.20
comparator core, 200 fF from pbias to vdda      schematic        0.0
comparator core, 500 fF from pbias to vdda      schematic        −0.14
comparator core, 300 fF on pbias and on nbias   schematic        −0.14
=============================================== ================ ===========

Cause
-----

The shift is the trim's weight changing, not the comparator's own offset: it vanishes
at trim word 0 and follows the sign of the word. It enters through the constant-gm bias
on vdda, which alone gives the largest shift. The likely path, not measured directly: a
fast vdda step couples into the PMOS mirror's gate-source voltage and moves the bias
current for some nanoseconds; the preamplifier's tail follows nbias, its gain changes,
and with it the input-referred weight of a trim that acts behind the preamplifier, at
the latch nodes. The extracted core shows about twice the schematic's shift; which of
its parasitics adds the rest was not separated.

Fix
---

A PMOS gate capacitor from pbias to vdda (xmdec, 4 µm × 12 µm, about 550 fF in
inversion) now holds the mirror's gate-source voltage through the step. It sits at the
end of the bias mirror row in the drawn core, which stays clean in DRC and LVS.

The value was chosen on the extracted core with the same threshold search as the
ripple bench (quiet threshold, then the threshold with vdda falling 3 ns ahead of the
decision's rising clock edge and ahead of the sampling instant), trim word 63, from
decks made by hand from the ripple bench's header and netlist, with an ideal capacitor
added to the extracted netlist. Shifts in LSB at the converter input, resolution 1/8 LSB:

===================================== ======== ============ ==============
Capacitor from pbias                  Corner   Decision     Sampling
                                               edge         instant
===================================== ======== ============ ==============
none                                  tt       +1.06        +0.06
200 fF to vdda                        tt       +0.44        +0.06
400 fF to vdda                        tt       +0.31        −0.06
700 fF to vdda                        tt       +0.19        −0.06
1 pF to vdda                          tt       +0.19        −0.19
1.5 pF to vdda                        tt       +0.19        −0.31
700 fF to vdda, 300 fF nbias to vssa  tt       +0.06        −0.19
none                                  ss_cold  +1.19        −0.19
700 fF to vdda                        ss_cold  +0.06        not run
the drawn PMOS, 48 µm²                tt       +0.19        −0.06
the drawn PMOS, 48 µm²                ss_cold  +0.06        not run
the drawn PMOS, trim word 31          tt       −0.19        not run
===================================== ======== ============ ==============

Above about 700 fF the shift at the decision edge stops falling and the one at the
sampling instant grows with the opposite sign, so a larger capacitor buys nothing.
The rest of the shift at tt comes from a path that was not separated.

With the capacitor drawn, the start-up, headroom, stability, supply-step and trim
testbenches at ss_cold on the extracted core (``signoff sim signoff/sar10.toml BENCH
--corner ss_cold``) gave bias_startup 1.000, headroom 58.2 mV, phase margin 80.0°,
regulator step 4.4 mV and trim span 24.80 mV. Without the capacitor the CI run on
commit 400c753 gave the worst headroom as 58.8 mV and the worst trim span as 24.795 mV,
both at ss_cold.

The ripple bench at ss_cold on the extracted core with the drawn capacitor
(``signoff sim signoff/sar10.toml ripple --corner ss_cold``, tree of commit 675ab1b)
gave a code shift of 0 LSB at all eight phases, against 1 LSB without it, and a
threshold shift of at most 0.4375 LSB. The largest shift is now the one with vdda
falling 3 ns ahead of the sampling instant at trim word 63 (−0.44 LSB), and the one
ahead of the decision edge is +0.19 LSB.

The CI run on commit 0f1c6e2 ran the ripple bench at all five corners with the drawn
capacitor. Threshold shifts in LSB, at trim words 63 and 31, with vdda falling 3 ns ahead
of the sampling instant (phase 1) and of the decision's rising clock edge (phase 2):

======== ========= ========= ========= ========= ==========
Corner   63, ph. 1 63, ph. 2 31, ph. 1 31, ph. 2 Code shift
======== ========= ========= ========= ========= ==========
tt       −0.06     +0.19     +0.06     −0.19     0
ss_cold  −0.44     +0.06     +0.31     −0.19     0
ss_hot   −0.06     +0.44     +0.06     −0.44     1
ff_cold  −0.06     +0.06     +0.06     −0.06     0
ff_hot   −0.06     +0.06     +0.06     −0.06     0
======== ========= ========= ========= ========= ==========

The first-decision threshold now moves by at most 0.44 LSB, under the 0.5 LSB of the
stretch row ripple_threshold_shift, at every corner. At ss_hot one of the eight phases
(phase 6, ripple delay 247 ns, trim word 31) still gives code 511 instead of 512. With
0.44 LSB of shift and at most 0.03 LSB of placement error, the input keeps only a few
hundredths of an LSB from the threshold there, and a phase whose edges meet another
decision of the conversion, or meet the first one at a slightly worse time, crosses it.
supply_ripple is met at 1 LSB, but not with the 0 LSB margin that the design aims for.
The capacitor is the first recorded attempt at that margin.

That run searched the threshold only with vdda falling ahead of each kind of clock edge.
The bench now also searches it with vdda rising there (phases 5 and 6). At ss_hot
(``signoff sim signoff/sar10.toml ripple --corner ss_hot``, commit ee9ce3d) vdda rising
3 ns ahead of the decision's clock edge moves the threshold by +0.56 LSB at trim word 31
and −0.44 LSB at word 63, against −0.44 and +0.44 LSB for the falling step. Phase 6 is
that rising step, so its input, placed 0.5 LSB above the quiet threshold, converts one
code lower. The stretch row ripple_threshold_shift is missed there (0.5625 LSB). The
latch's integration nodes reset to vdda, which is a likely path for the trim weight to
follow the supply, but that path has not been separated by simulation.

Two parts of the shift
----------------------

The threshold was then searched on the comparator core alone, which gives the bench's
figures to within 0.1 LSB. A deck made by hand holds the ss_hot header of the ripple
bench at 1.2 V, the core, its clock buffer on vdda and the top-plate stand-ins of the
model bench. vdda steps by 100 mV in 1 ns at a chosen lead ahead of the first decision's
rising clock edge, and the threshold is bisected to 1/50 LSB. One ngspice run makes one
decision. With the drawn core extracted (netlist of the ripple run on commit ee9ce3d)
the search gives +0.56 and −0.48 LSB at trim word 31 for a rising and a falling step
3 ns ahead, and −0.52 and +0.42 LSB at word 63. The bench gave +0.56 and −0.44 LSB at
word 31.

Moving the step's lead separates two parts. Shifts in LSB at the converter input for a
rising step at trim word 31, ss_hot:

===================================== ======= ======= ======= ======= =======
Comparator core                       1 ns    3 ns    6 ns    12 ns   25 ns
===================================== ======= ======= ======= ======= =======
extracted                             +1.60   +0.56   −0.24   −0.46   −0.34
schematic                             +0.84   +0.08   −0.50   −0.60   −0.46
schematic, reset switches of intp and +0.20   −0.40   −0.56   −0.60   −0.44
intn 2 µm wide
===================================== ======= ======= ======= ======= =======

The fast part has the sign of the trim word and decays within a few nanoseconds. It is
the reset of the integration nodes. The 0.5 µm reset PMOS takes about 2 ns to pull
intp and intn to the new vdda, and the node that carries the trim capacitors lags more.
The extracted wiring on these nodes makes it about twice the schematic's. A wider
reset switch removes it.

The slow part has the opposite sign and stays for tens of nanoseconds, so it reaches
every decision of a conversion that follows a ripple edge, not only the first one. It
is the trim weight's own supply sensitivity, about 2.3 % for 100 mV at ss_hot. The
schematic core with the wide reset switches was split onto a quiet and a stepped vdda,
one block at a time on the stepped one (lead 12 ns, trim word 31, rising step):

======================================================= =========
Block on the stepped vdda                               Shift LSB
======================================================= =========
latch, all of it                                        −0.30
latch, reset of outx and outy only                      −0.16
latch, reset of intp and intn only                      −0.06
latch, cross-coupled PMOS only                          −0.06
latch, clock buffer only                                −0.04
latch, output stage and SR latch only                   0.00
load regulator                                          −0.24
constant-gm bias                                        −0.08
trim array and its gates                                +0.04
======================================================= =========

The latch's share follows from its reset level. The cross-coupled NMOS turn on once
intp falls about one threshold below outy, which rests at vdda, and the trim's share of
the imbalance grows with that fall. The regulator's share is the rail rising with vdda
through the pass device's output conductance. The regulator's loop gain is only 3.8 dB
at ss_hot (design note Comparator core). Neither is a settling error, so no capacitor or switch
width removes it.

Second and third attempts
-------------------------

The second attempt widened the reset switches of intp and intn from 0.5 to 2 µm on the
schematic (table above). It removes the fast part, but the shift 3 ns after a rising
step becomes −0.40 LSB and stays near −0.6 LSB for the later decisions, against +0.08
and −0.60 LSB with the 0.5 µm switches. The largest shift does not fall, so it was not
drawn.

The third attempt reset intp and intn to the regulated rail instead of vdda (schematic,
0.5 and 2 µm switches). The fast part goes (+0.08 LSB at a 1 ns lead), and the slow part
is −0.44 LSB at 12 ns, because the reset level now follows the rail and the rail still
follows vdda. The rail must then recharge both integration nodes at every reset. With
a decision at the third clock edge, the rail dips to 0.933 V after each decision and is
still 12 mV below its 1.003 V at the next rising clock edge. The preamplifier's output
common mode, and with it the latch overdrive, would then depend on the previous
decisions. It was not taken further.

On this core the slow part alone is 0.45 to 0.6 LSB at trim word ±31, so neither
attempt brings the shift well under the 0.5 LSB of the stretch row. Removing the slow
part needs the latch on a supply of its own, regulated against vdda, and a load
regulator with more loop gain. These decks were run on the schematic and on the
extracted netlist of commit ee9ce3d at ss_hot only. The other corners were not run this
way.

Fix
---

The fix came from the preamplifier. Its pair was widened to twice its width at the same
tail current for the model's noise (design note Real-number model). The higher gain
divides the trim's weight at the converter input by about 1.18, and both parts of the
shift scale with that weight. In the CI run on commit 78ab247 (comparator core extracted)
the code shift is 0 LSB at all five corners and all eight phases, and the largest
threshold shifts are:

======== ========== ========= ==========
Corner   Threshold  Trim      Code shift
         shift LSB  word
======== ========== ========= ==========
tt       0.3125     63, 31    0
ss_cold  0.3125     63, 31    0
ss_hot   0.4375     63, 31    0
ff_cold  0.0625     both      0
ff_hot   0.0625     both      0
======== ========== ========= ==========

ripple_threshold_shift is met with 0.0625 LSB to spare at ss_hot, and supply_ripple has
its 0 LSB margin at every corner. The 2 µm reset switches were not carried over.

Again with the larger trim array
--------------------------------

The trim array on the 2.7 µm unit, with 640 fF integration capacitors in place of
180 fF (design note Trim span lost to the group wiring), brought the shift back. The
ripple bench at tt (``signoff sim signoff/sar10.toml ripple --corner tt``, core
extracted) gave these figures on three trees of the same day:

=============================================== ============= ============= ==========
Tree                                            Threshold     Code shift    Commit
                                                shift (LSB)   (LSB)
=============================================== ============= ============= ==========
new regulator and top-plate switch              0.067         0             f3e4312
the same with the larger trim array             1.067         1             212d07b
the same with the latch clock's shields         0.943         1             4938c86 (CI)
=============================================== ============= ============= ==========

The two-path regulator alone took the shift at tt from about 0.45 LSB to 0.07 LSB, and
the trim array took it to about 1 LSB. The shift again takes the sign of the trim word.
Why the larger unit and integration capacitors make the trim's weight follow a vdda step
was not measured. The stretch row ripple_threshold_shift (1.19 LSB at ff_hot in the CI
run) stands in signoff/pending as ripple_threshold_stretch until it is.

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

Fix (not made yet)
------------------

Decoupling the bias against fast supply steps: an ideal 200 fF from pbias to vdda took
the schematic's shift from +0.51 to 0.0 LSB, and larger capacitors overshoot to about
−0.15 LSB. The extracted core, with twice the shift, will want its own value. The
capacitor must be drawn in the comparator core and checked against bias_startup (the
start-up kick must still pull pbias down), the trim span, headroom and the regulator's
stability, and the ripple bench then run on the extracted core. Until then the margin
stands in signoff/pending as ripple_margin.

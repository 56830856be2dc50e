Comparator core layout
======================

The comparator core (subcircuit ``comparator`` in circuits/comparator.spice, with
its bias, load regulator, preamplifier, latch and trim array) is drawn by
layout/comparator.py, a klayout.db script. The script places IHP's PCells from the
SG13_dev library (nmos, pmos, rppd, cmim, ptap1, ntap1 and via_stack) one at a
time and wires them with straight Metal2, Metal3 and Metal4 rectangles and via
stacks of its own. Once drawn, the core is simulated from its extracted netlist
(capacitance only), so the circuit files no longer carry estimated wire loads. Both
configurations give the comparator its layout. signoff/comparator.toml judges the trim
span on it, and signoff/sar10.toml simulates it in every converter bench, so
offset_trimmed, preamp_noise and the converter rows are figures of the extracted core.
The exception is the regulator's stability bench. It opens the loop at the sense gate,
which a flat extraction has no place for, so it runs the schematic's blocks (see the
design note Comparator core).

.. image:: comparator-layout.png
   :alt: Comparator core layout

The picture is made by ``make layout-plot``: layout/plot.py renders build/gds/comparator.gds
and finds the port labels, and sar10/layout_plot.py names the blocks and ports.

Floorplan
---------

The core is a stack of rows, each centred on the vertical axis x = 0. Every row
of transistors or resistors sits inside its own tap ring, ptap1 for NMOS,
resistor and switch rows, and ntap1 inside an n-well for PMOS rows. The rows are,
from the bottom:

===== =============== ===========================================================
Row   Kind            Contents
===== =============== ===========================================================
1     capacitors      coutp, the 45 µm rail capacitor, coutn
2     PMOS            regulator diode, pass device (24 fingers) and spare
3     NMOS            regulator sinks, followers, error pair and tail
4     PMOS            bias diode and mirror, start-up pull-up
5     NMOS            start-up sense and kick, wide device, tail, reference
6     NMOS            preamplifier input pair with a dummy at each end
7     rppd            14 load units and 6 bias units
8     NMOS            latch: input pair, foot, cross-coupled pair, output stages
9     PMOS            latch: reset devices, cross-coupled pair, output stages
10    mixed           trim switch and park device of each group
11    capacitors      trim groups and the integration capacitors
12    NMOS            trim NAND gates and side select
13    PMOS            trim NAND gates and side select
===== =============== ===========================================================

Source and drain strips leave their device downwards on Metal2 to a wiring
channel under the row, and gates leave upwards to a channel above it. Inside a
channel each net has one horizontal Metal3 track. A net that reaches more than
one channel gets a vertical Metal4 trunk, which joins its tracks with via
stacks. Capacitors share one Metal5 bottom plate (vssa) per row, and each group
has its own TopMetal1 sheet, which a tab brings out to a via stack beyond the
plate.

Matching
--------

The layout is mirror-symmetric about x = 0 wherever the circuit is:

- The preamplifier pair is split into four halves of two fingers in the order
  A B B A, with a shorted dummy finger at each end.
- The tail and the wide bias device are split into halves on either side of the
  reference device.
- The load units and the bias resistor units share one row. The bias units
  stand in mirrored pairs, and every unit of the outn load is the mirror image
  of the unit at the same place in the outp load. The order is computed by
  ``interleave()`` so that the two loads have nearly the same centroid.
- The latch rows are mirrored about the foot, which is drawn as two halves. The
  SR latch is split so that the set side lies left and the reset side right,
  and the clock buffer sits at the right end.
- The intp trim groups lie left of the axis and the intn groups right, with the
  integration capacitors between them.

The routing follows the same symmetry. Nets of the differential path (intp and
intn, outx and outy, outp and outn, inp and inn, set and rst, q and qb, the
select, stack and top-plate nets of each bit, and the regulator's two branches)
get mirrored trunks, and share a track where they do not overlap. Clock, foot,
tail, rail and the supplies get tracks that are symmetric about the axis, and a
trunk on the axis or a mirrored pair of trunks. Tracks are 1.2 µm apart rather
than at the minimum pitch.

The latch clock is kept away from the latch's outputs and integration nodes,
which float at vdda for a nanosecond or two after each rising clock. In the four
channels of the latch rows the tracks are stacked in groups, outwards from the
row: outputs, integration nodes and latch inputs, then the logic, then clkc, clk
and clkb, with a vssa shield track over the whole channel between two groups. The
clock buffer's two stages are spaced apart, and a 12 µm clkb finger beside each
output trunk cancels the clock coupling that is left (design note Latch outputs
kicked by the clock wiring).

The trim top plates are kept short, because their wiring adds to the weight of
an 11.4 fF unit. The groups stand in columns of up to eight units, 4 µm apart, so
that their tall TopMetal1 sheets couple little. Each switch and park device sits right under its group, the park
device's drain under the group's via stack, and the top-plate net stays in the
one channel between the two rows. The switch drains (intp or intn) leave
downwards and its sources upwards, so the node and the top plate never run side
by side. The switch and park gates are contacted beside the active area for the
same reason.

Differences from the schematic
------------------------------

LVS merges parallel devices, so the halves and fingers above match the
schematic devices. These points differ on purpose:

- The bit 4 switch is drawn with four fingers instead of two. With two, its
  n-well island is 3.02 µm tall, and the deck's generated buried layer then
  fails NBL.a against the tap's own nBuLay.
- The input pair's dummies are two 3.6 µm × 0.6 µm NMOS fingers with gate, source
  and drain on vssa. LVS drops them.

Building and checking
---------------------

You need the kit (PDK_ROOT) and KLayout on the path. You run these commands from the
project's root:

=============================================================== ==============================================
Command                                                         Result
=============================================================== ==============================================
``make layout``                                                 build/gds/comparator.gds
``make layout-plot``                                            doc/comparator-layout.png
``signoff run signoff/comparator.toml --only drc``              KLayout DRC with the kit's deck
``signoff run signoff/comparator.toml --only lvs``              Magic extraction and netgen match
``signoff extract signoff/comparator.toml comparator``          build/extracted/comparator.spice, in seconds
``python3 layout/wiring.py intp intn``                          wiring capacitance of nets of that netlist
``signoff sim signoff/comparator.toml trim --corner tt``        trim testbench on the extracted netlist
``signoff run signoff/comparator.toml --only spec -j 2``        the trim_span row at every corner
=============================================================== ==============================================

Device sizes and counts are constants at the top of the script, and each block
(regulator, bias and preamplifier, latch, trim) is one function that returns its
rows. A change of the circuit is therefore an edit of those numbers or of one
block's device list, followed by ``make layout`` and the checks above. The
script stops with an error when a PCell cannot be found or a port of the
comparator gets no label. To draw only some blocks while you work, set BLOCKS
(for example ``BLOCKS="latch trim"``) and OUTPUT in the environment of
``klayout -zz -r layout/comparator.py``. The port check is then skipped.

Results
-------

All figures below come from the drawn layout and its extracted netlist, in the CI run on
commit 4938c86 (2026-12-25), whose signoff/comparator.toml run ended ``SIGNOFF PASS``.

================================= =========================== ==========================================================
Figure                            Value                       Command
================================= =========================== ==========================================================
Size                              123.44 µm × 380.26 µm       ``make layout``
Area (comparator.area_um2)        46,939 µm²                  ``signoff run signoff/comparator.toml --only drc,lvs``
DRC                               0 errors                    ``signoff run signoff/comparator.toml --only drc``
LVS                               match, 153 devices in       ``signoff run signoff/comparator.toml --only lvs``
                                  netgen's count
Wiring (comparator.wiring_fF)     1247 fF                     ``signoff run signoff/comparator.toml --only pex``
trim_span                         24.605 mV at ss_cold        ``signoff run signoff/comparator.toml --only spec``
Planted fault (crossed pair)      caught by LVS               ``signoff run signoff/comparator.toml --only faults``
================================= =========================== ==========================================================

Wiring capacitance of the nodes that matter most, from ``python3 layout/wiring.py``
on the netlist of ``signoff extract signoff/comparator.toml comparator`` (tree of commit
cf14bd3, the drawing of the CI run on commit 4938c86):

================ ========= ========= =================
Net              p side    n side    Unit
================ ========= ========= =================
intp, intn       32.11     32.32     fF
outx, outy       16.53     17.52     fF
outp, outn       27.36     32.00     fF
top plate, bit 0 3.18      3.17      fF
top plate, bit 4 11.16     11.16     fF
latch clk, clkb  35.87     33.26     fF
================ ========= ========= =================

The preamplifier outputs differ by 4.6 fF since the latch's channels were restacked
behind their shields, beside the 29 fF capacitor on each. The trim testbench shows a
systematic threshold of about +1.1 mV at code 0, which was already 1.06 mV before the
restack, so the share of this difference was not separated. Balancing the two tracks is
not done yet.

Trim testbench on the extracted netlist (``signoff run signoff/comparator.toml``, one
run a corner, CI runs on commits 3cd2912 and 6d74bd1, the same figures in both):

======== ======== ============= ============
Corner   span_mv  step_code1_mv mean_step_mv
======== ======== ============= ============
tt       22.40    1.32          0.72
ss_cold  20.98    1.08          0.68
ss_hot   23.45    1.36          0.76
ff_cold  21.06    1.28          0.68
ff_hot   22.89    1.40          0.74
======== ======== ============= ============

The trim_span row asks for at least 20 mV at every corner, so ss_cold has
0.98 mV to spare. With the earlier 14.4 µm preamplifier pair it had 4.8 mV (24.80 mV,
CI run on commit 0f1c6e2). The schematic figure at tt (25.56 mV of span, a first
step of 1.00 mV, ``signoff sim signoff/comparator.toml trim --corner tt --schematic``)
is of that earlier pair and was not run again.

Limitations
-----------

- Each trim group's node carries 3.2 to 11.2 fF of wiring, from its TopMetal1
  sheet and tab, its via stack and its short Metal2 and Metal3 wires, about 2.6 fF
  of it whatever the group's size (extraction of commit 3802b3f). On the former
  2.1 fF unit this wiring held the span to about 19 first steps, and the 11.4 fF
  unit was chosen against it (design note Trim span lost to the group wiring). The
  first step still lies above the target window of 0.75 to 1.1 mV, and the item
  trim_step stands in signoff/pending.
- The wiring channels take about half of the height, so the core is tall and
  narrow. The rail capacitor alone takes 47 µm at the bottom.
- No antenna check is run, and the layout has no fill.

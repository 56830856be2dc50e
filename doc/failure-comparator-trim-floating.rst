Trim capacitors on floating nodes
=================================

What failed
-----------

The first trim array put two PMOS switches in series between each latch
integration node and its capacitor, one gated by the magnitude bit and one by
the sign. At trim code 0 the capacitor plates and the node between the two
switches had no DC path. At -40 °C the junction leakage that pins such nodes
vanishes in the models, and ngspice failed to find an operating point (every
node voltage came back as NaN) in the trim testbench at tt, 1.2 V.

Cause
-----

Nodes held only by off transistors and capacitors. A simulator option such as
``rshunt`` does not help, and the same nodes would drift on silicon.

Fix
---

Each bit and side now has one PMOS switch driven by a NAND of the magnitude bit
and the sign (or its complement). The NAND output also drives an NMOS that
grounds the idle capacitor, so every node has a DC path at every code. The trim
testbench finds its operating point at every corner. A capacitor that is switched
in starts from ground and is charged to vdda by the reset switches within the
first reset phase.

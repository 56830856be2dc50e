sar10 tracking after a full-scale input step

.include fixture.spice

.control
* Step from +1 V to -1 V as tracking starts at R0 = tclk
* This is the worst case for the P plates, which the preset leaves at vref.
alterparam vdiff=-1.0
alterparam vstep=-2.0
alterparam tstep=83.333n
reset

* Operating point by a transient from zero
* Newton and its stepping fail at ff_cold on this deck, as on the converter runs below
* 0 C (design note Operating point of the converter testbench). The transient gives the
* same point where Newton converges, so every corner takes it.
option noopalter
optran 0 0 0 1n 1u 0

* Save the inputs, top plates and plate groups
save vinp_source vinn_source xsar.topp xsar.topn
foreach group 9 8 7 6 5 4 3 2 1 0 t
  save xsar.pp$group xsar.pn$group
end
tran 0.1n 207.5n

* Judge each group against the ideal sample
* Each group is read against its own top plate 1 ns before the sampling
* instant F1 = 2.5 tclk.
let lsb = 2.0/1024
let ideal = v(vinp_source) - v(vinn_source)
let settle_error_lsb = 0
foreach group 9 8 7 6 5 4 3 2 1 0 t
  let error = abs((v(xsar.pp$group) - v(xsar.topp)) - (v(xsar.pn$group) - v(xsar.topn)) - ideal) / lsb
  meas tran settle$group find error at=207.3n
  if settle$group > settle_error_lsb
    let settle_error_lsb = settle$group
  end
end
print settle_error_lsb
.endc

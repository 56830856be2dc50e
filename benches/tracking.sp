sar10 tracking after a full-scale input step

* The input steps from +1 V to -1 V differential as tracking starts at R0 = tclk,
* the worst case for the P plates, which the preset leaves at vref and must
* discharge to 0 V. The sampled voltage is read 1 ns before the sampling instant
* F1 = 2.5 tclk, across every bottom plate group against its own top plate.

.include fixture.spice

.control
alterparam vdiff=-1.0
alterparam vstep=-2.0
alterparam tstep=83.333n
reset

* save the inputs, the top plates and every plate group
save vinp_source vinn_source xsar.topp xsar.topn
foreach group 9 8 7 6 5 4 3 2 1 0 t
  save xsar.pp$group xsar.pn$group
end
tran 0.1n 207.5n

* judge each group against the ideal sample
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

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
save vinp_source vinn_source xsar.topp xsar.topn xsar.pp9 xsar.pp5 xsar.pp0 xsar.ppt xsar.pn9 xsar.pn5 xsar.pn0 xsar.pnt
tran 0.1n 207.5n
let lsb = 2.0/1024
let ideal = v(vinp_source) - v(vinn_source)
let error9 = abs((v(xsar.pp9) - v(xsar.topp)) - (v(xsar.pn9) - v(xsar.topn)) - ideal) / lsb
let error5 = abs((v(xsar.pp5) - v(xsar.topp)) - (v(xsar.pn5) - v(xsar.topn)) - ideal) / lsb
let error0 = abs((v(xsar.pp0) - v(xsar.topp)) - (v(xsar.pn0) - v(xsar.topn)) - ideal) / lsb
let errort = abs((v(xsar.ppt) - v(xsar.topp)) - (v(xsar.pnt) - v(xsar.topn)) - ideal) / lsb
meas tran e9 find error9 at=207.3n
meas tran e5 find error5 at=207.3n
meas tran e0 find error0 at=207.3n
meas tran et find errort at=207.3n
let settle_error_lsb = e9
if e5 > settle_error_lsb
  let settle_error_lsb = e5
end
if e0 > settle_error_lsb
  let settle_error_lsb = e0
end
if et > settle_error_lsb
  let settle_error_lsb = et
end
print settle_error_lsb
.endc

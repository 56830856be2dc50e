* Comparator core

.include bias.spice
.include regulator.spice
.include preamp.spice
.include latch.spice
.include trim.spice

.subckt comparator vdda vssa vref inp inn clkc trim5 trim4 trim3 trim2 trim1 trim0 cmp
xbias vdda vssa nbias bias
xregulator vdda vssa vref nbias rail rail regulator
xpreamp rail vssa inp inn nbias outp outn preamp
xlatch vdda vssa outp outn clkc intp intn cmp latch
xtrim vdda vssa intp intn trim5 trim4 trim3 trim2 trim1 trim0 trim
.ends comparator

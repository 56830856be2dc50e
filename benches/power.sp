sar10 power at 1 MS/s

.include fixture.spice

.control
* Convert a mid-scale input
alterparam vdiff=0.1
reset
save vvdda#branch vvref#branch
tran 1n 2050n

* Average over the second conversion
* The window runs from its preset at 12.5 tclk to the next one at 24.5 tclk.
meas tran idda avg vvdda#branch from=1041.7n to=2041.7n
meas tran iref avg vvref#branch from=1041.7n to=2041.7n

* Add vdda and vref, the control's vddd left out
let power_uw = -(idda*@vvdda[dc] + iref*@vvref[dc])*1e6
print power_uw
.endc

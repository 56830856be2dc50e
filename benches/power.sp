sar10 power at 1 MS/s

* Averages the vdda and vref supply currents over the second conversion, from its
* preset at 12.5 tclk to the next one at 24.5 tclk, with a mid-scale input.
* The SAR control is logic and is excluded.

.include fixture.spice

.control
alterparam vdiff=0.1
reset
save vvdda#branch vvref#branch
tran 1n 2050n
meas tran idda avg vvdda#branch from=1041.7n to=2041.7n
meas tran iref avg vvref#branch from=1041.7n to=2041.7n
let power_uw = -(idda*@vvdda[dc] + iref*@vvref[dc])*1e6
print power_uw
.endc

sar10 power at 1 MS/s

.include fixture.spice

.control
* Convert a mid-scale input
let vdiff = 0.1
alterparam vdiff=$&vdiff
reset
save vvdda#branch vvref#branch vvcm#branch vvinp#branch vvinn#branch
tran 1n 2050n

* Average over the second conversion
* The window runs from its preset at 12.5 tclk to the next one at 24.5 tclk.
meas tran idda avg vvdda#branch from=1041.7n to=2041.7n
meas tran iref avg vvref#branch from=1041.7n to=2041.7n

* Add vdda and vref, the control's vddd left out
let power_uw = -(idda*@vvdda[dc] + iref*@vvref[dc])*1e6
print power_uw

* Reference and vcm currents for the integrator
* The peaks are through the testbench's 100 ohm source resistors.
meas tran iref_low min vvref#branch from=1041.7n to=2041.7n
meas tran iref_high max vvref#branch from=1041.7n to=2041.7n
meas tran icm avg vvcm#branch from=1041.7n to=2041.7n
meas tran icm_low min vvcm#branch from=1041.7n to=2041.7n
meas tran icm_high max vvcm#branch from=1041.7n to=2041.7n
let iref_avg_ua = -iref*1e6
let iref_peak_ua = max(abs(iref_low), abs(iref_high))*1e6
let icm_avg_ua = -icm*1e6
let icm_peak_ua = max(abs(icm_low), abs(icm_high))*1e6
print iref_avg_ua iref_peak_ua icm_avg_ua icm_peak_ua

* Charge into each input over one conversion
* The plates are preset to vref and then track the input, so each input takes back
* about C x (vin - vref), a negative charge, and the difference of the two charges
* over the input difference is the sampling capacitance per input.
meas tran qinp integ vvinp#branch from=1041.7n to=2041.7n
meas tran qinn integ vvinn#branch from=1041.7n to=2041.7n
let qinp_fc = -qinp*1e15
let qinn_fc = -qinn*1e15
let csample_pf = -(qinp - qinn)/vdiff*1e12
print qinp_fc qinn_fc csample_pf
.endc

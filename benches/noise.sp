sar10 comparator preamplifier noise
.include ../circuits/comparator.spice

.param vcm=0.65

* Supplies and reference
vdda vdda 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 100 noisy=0

* Inputs at vcm, source resistors kept silent so that only the core counts
vinps inps 0 dc {vcm} ac 1
vinns inns 0 dc {vcm}
rinp inps inp 100 noisy=0
rinn inns inn 100 noisy=0

* Latch held in reset as the load
vclk clks 0 0
rclk clks clkc 100 noisy=0
vtrim trims 0 0
rtrim trims trim 100 noisy=0

xdut vdda 0 vref inp inn clkc trim trim trim trim trim trim cmp comparator
cwire cmp 0 5f

.control
noise v(xdut.outp, xdut.outn) vinps dec 20 1 1G 1
setplot noise2

* Stop on a non-positive total
let preamp_noise_mv = 1000 * inoise_total
if (preamp_noise_mv le 0) or (preamp_noise_mv ne preamp_noise_mv)
  echo error: input-referred noise is not positive
  quit 1
end

* Sum the rppd load terms
* The per-device totals carry dots in their names, which the control language cannot
* address, so the listing is written out and summed outside, with the load units found
* by their nets in the netlist of this run.
print all > noise_terms.txt
shell PYTHONPATH=$ROOT python3 -m sar10.loadnoise cells.spice noise_terms.txt || echo error: the load noise check failed

echo preamp_noise_mv is an estimate from .noise and is referred to the input over 1 Hz to 1 GHz
print preamp_noise_mv
.endc

.end

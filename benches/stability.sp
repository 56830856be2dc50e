sar10 load regulator loop stability
.include ../circuits/comparator.spice

.param vcm=0.65

* Supplies and reference
vdda vdda 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 100

* Inputs at vcm through the top-plate load
vinps inps 0 {vcm}
vinns inns 0 {vcm}
rinp inps inp 100
rinn inns inn 100
xctopp inp 0 cap_cmim w=49.5u l=49.5u
xcattp inp 0 cap_cmim w=23u l=23u
xctopn inn 0 cap_cmim w=49.5u l=49.5u
xcattn inn 0 cap_cmim w=23u l=23u

* Latch in reset, trim at code 0
vclk clks 0 0
rclk clks clkc 100
vtrim trims 0 0
rtrim trims trim 100

* Core with the loop opened at the sense gate
* The sense input is a gate and nothing else, so the loop is broken there without
* loading either side. The inductor closes it for the operating point only.
xbias vdda 0 nbias bias
xregulator vdda 0 vref nbias rail sense regulator
xpreamp rail 0 inp inn nbias outp outn preamp
xlatch vdda 0 outp outn clkc intp intn cmp latch
xtrim vdda 0 intp intn trim trim trim trim trim trim trim
cwire cmp 0 5f
lbreak rail sense 1g
cinject probe sense 1
vprobe probe 0 dc 0 ac 1

.control
ac dec 40 1k 10g

* Take the loop gain at the break
let loop = -v(rail) / v(sense)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_phase at=unity_hz

* Report the margin
let phase_margin_deg = 180 + phase_deg
let loop_gain_db = gain_db
let unity_mhz = unity_hz / 1e6
print loop_gain_db unity_mhz phase_margin_deg
.endc

.end

sar10 comparator bias start-up
.include ../circuits/comparator.spice

.param vcm=0.65
.param on=0 ramp=100u held=0

* Supply ramp from 0, or held at vdd when on = 1
vdda vdda 0 pwl(0 {on*vdd} 1n {on*vdd} {1n+ramp} {vdd})
vrefs vrefs 0 {vref}
rref vrefs vref 100

* Inputs at vcm, clock held low
* The latch stays in reset. The bias does not see the clock, and a quiet clock keeps the
* 100 us ramp short.
vinps inps 0 {vcm}
vinns inns 0 {vcm}
rinp inps inp 100
rinn inns inn 100
xctopp inp 0 cap_cmim w=49.5u l=49.5u
xcattp inp 0 cap_cmim w=23u l=23u
xctopn inn 0 cap_cmim w=49.5u l=49.5u
xcattn inn 0 cap_cmim w=23u l=23u
vclk clks 0 0
rclk clks clkc 100
vtrim trims 0 0
rtrim trims trim 100

xdut vdda 0 vref inp inn clkc trim trim trim trim trim trim cmp comparator

* Hold switches on the bias loop
* With held = 1 they keep the mirror gate at vdda and the reference gate at ground, the
* bias's zero-current state, for the first 100 ns with the supply already on, and then
* open. Only the start-up circuit can then leave that state.
vhold holds 0 pwl(0 {held*vdd} 100n {held*vdd} 101n 0)
rhold holds hold 100
vholdb holdbs 0 pwl(0 {vdd-held*vdd} 100n {vdd-held*vdd} 101n {vdd})
rholdb holdbs holdb 100
xholdp xdut.xbias.pbias holdb vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xholdn xdut.nbias hold 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire cmp 0 5f

.options method=gear reltol=1e-4
* Tail current from a replica
* An extracted core renames its devices, so a copy of the tail at its own size sits on
* the tail's terminal voltages through unity VCVS, and its current is read.
etd td 0 xdut.xpreamp.tail 0 1
etg tg 0 xdut.nbias 0 1
xrtail td tg 0 0 sg13_lv_nmos w=28.8u l=0.6u ng=8
.save @n.xrtail.nsg13_lv_nmos[ids]

.control
* Find the operating value with the supply on
alterparam on = 1
reset
tran 10n 2u
meas tran itail_on find @n.xrtail.nsg13_lv_nmos[ids] at=2u
set itail_on = "$&itail_on"

* Ramp slowly over 100 us
alterparam on = 0
alterparam ramp = 100u
reset
tran 100n 120u
meas tran itail_slow find @n.xrtail.nsg13_lv_nmos[ids] at=120u
let bias_ratio = itail_slow / $itail_on
print bias_ratio

* Release the loop from its zero-current state
alterparam on = 1
alterparam held = 1
reset
tran 10n 2u
meas tran itail_hold find @n.xrtail.nsg13_lv_nmos[ids] at=90n
meas tran itail_held find @n.xrtail.nsg13_lv_nmos[ids] at=2u

* Stop when the switches did not reach the zero-current state
let held_ratio = itail_hold / $itail_on
print held_ratio
if abs(held_ratio) gt 0.01
  echo error: the bias was not held at zero current before the release
  quit 1
end
let bias_ratio = itail_held / $itail_on
print bias_ratio

* Ramp fast over 10 ns
alterparam ramp = 10n
reset
tran 1n 2u
meas tran itail_fast find @n.xrtail.nsg13_lv_nmos[ids] at=2u
let bias_ratio = itail_fast / $itail_on
print bias_ratio
.endc

.end

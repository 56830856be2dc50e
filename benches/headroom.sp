sar10 comparator headroom
.include ../circuits/comparator.spice

.param vcm=0.65

* Supplies and reference
vdda vdda 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 100

* Both inputs at vcm
vinps inps 0 {vcm}
vinns inns 0 {vcm}
rinp inps inp 100
rinn inns inn 100
xctopp inp 0 cap_cmim w=49.5u l=49.5u
xcattp inp 0 cap_cmim w=23u l=23u
xctopn inn 0 cap_cmim w=49.5u l=49.5u
xcattn inn 0 cap_cmim w=23u l=23u

* Clock, two evaluations
vclk clks 0 pulse(0 {vdd} 41.417n 0.5n 0.5n 41.167n 83.333n)
rclk clks clkc 100

* Trim code 0
vtrim trims 0 0
rtrim trims trim 100

xdut vdda 0 vref inp inn clkc trim trim trim trim trim trim cmp comparator
cwire cmp 0 5f

.options method=gear reltol=1e-4
.save v(vdda) v(clkc) i(vdda) v(xdut.xlatch.outx) v(xdut.xlatch.outy)
* PSP reports vsat as VDS minus its own saturation voltage vdss
.save @n.xdut.xpreamp.xmtail.nsg13_lv_nmos[vsat]
.save @n.xdut.xpreamp.xmina.nsg13_lv_nmos[vsat] @n.xdut.xpreamp.xminb.nsg13_lv_nmos[vsat]
.save @n.xdut.xlatch.xmina.nsg13_lv_nmos[vsat] @n.xdut.xlatch.xminb.nsg13_lv_nmos[vsat]

.control
tran 0.1n 200n
let tail = @n.xdut.xpreamp.xmtail.nsg13_lv_nmos[vsat]
let pairp = @n.xdut.xpreamp.xmina.nsg13_lv_nmos[vsat]
let pairn = @n.xdut.xpreamp.xminb.nsg13_lv_nmos[vsat]
let latchp = @n.xdut.xlatch.xmina.nsg13_lv_nmos[vsat]
let latchn = @n.xdut.xlatch.xminb.nsg13_lv_nmos[vsat]

* Find the second latch integration
* It runs from the rising clock edge (clkc at half the supply) until the first latch
* output falls below 90 % of the supply, when regeneration starts.
let half = 0.5 * v(vdda)[0]
let start = 0.9 * v(vdda)[0]
let lowest = (v(xdut.xlatch.outx) lt v(xdut.xlatch.outy)) * v(xdut.xlatch.outx) + (v(xdut.xlatch.outx) ge v(xdut.xlatch.outy)) * v(xdut.xlatch.outy)
meas tran integrate_from when v(clkc)=$&half rise=2
meas tran integrate_to when lowest=$&start fall=1 from=$&integrate_from

* Take the preamplifier from the reset phase through the integration
* The rising clock pulls the latch pair's sources down and kicks the preamplifier
* outputs low, so the window runs from the reset phase past the clock edge.
meas tran tail_min min tail from=90n to=$&integrate_to
meas tran pairp_min min pairp from=90n to=$&integrate_to
meas tran pairn_min min pairn from=90n to=$&integrate_to
meas tran pairp_edge min pairp from=124n to=$&integrate_to
meas tran pairn_edge min pairn from=124n to=$&integrate_to

* Take the latch pair while it integrates
meas tran latchp_min min latchp from=$&integrate_from to=$&integrate_to
meas tran latchn_min min latchn from=$&integrate_from to=$&integrate_to

* Average the supply current over one clock cycle
meas tran idda avg i(vdda) from=83.333n to=166.667n

* Report VDS - VDSAT in mV and the core power
let tail_mv = 1000 * tail_min
let pair_mv = 1000 * min(pairp_min, pairn_min)
let latch_mv = 1000 * min(latchp_min, latchn_min)
let pair_edge_mv = 1000 * min(pairp_edge, pairn_edge)
let margin_mv = min(tail_mv, min(pair_mv, latch_mv))
let core_power_uw = -1e6 * idda * v(vdda)[0]
print tail_mv pair_mv latch_mv pair_edge_mv margin_mv core_power_uw
.endc

.end

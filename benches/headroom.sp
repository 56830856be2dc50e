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
* Replicas of the probed devices
* An extracted core renames its devices, so each probed device is copied at its own
* size onto the terminal voltages of the original, through unity VCVS, and its copy is
* read. PSP reports vsat as VDS minus its own saturation voltage vdss.
.subckt nreplica d g s b w=1u l=1u ng=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xm dr gr sr br sg13_lv_nmos w={w} l={l} ng={ng}
.ends nreplica
xrtail xdut.xpreamp.tail xdut.nbias 0 0 nreplica w=28.8u l=0.6u ng=8
xrpairp xdut.outn inp xdut.xpreamp.tail 0 nreplica w=28.8u l=0.6u ng=8
xrpairn xdut.outp inn xdut.xpreamp.tail 0 nreplica w=28.8u l=0.6u ng=8
xrlatchp xdut.intp xdut.outp xdut.xlatch.foot 0 nreplica w=1.5u l=0.75u
xrlatchn xdut.intn xdut.outn xdut.xlatch.foot 0 nreplica w=1.5u l=0.75u
.save @n.xrtail.xm.nsg13_lv_nmos[vsat]
.save @n.xrpairp.xm.nsg13_lv_nmos[vsat] @n.xrpairn.xm.nsg13_lv_nmos[vsat]
.save @n.xrlatchp.xm.nsg13_lv_nmos[vsat] @n.xrlatchn.xm.nsg13_lv_nmos[vsat]

.control
tran 0.1n 200n
let tail = @n.xrtail.xm.nsg13_lv_nmos[vsat]
let pairp = @n.xrpairp.xm.nsg13_lv_nmos[vsat]
let pairn = @n.xrpairn.xm.nsg13_lv_nmos[vsat]
let latchp = @n.xrlatchp.xm.nsg13_lv_nmos[vsat]
let latchn = @n.xrlatchn.xm.nsg13_lv_nmos[vsat]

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

sar10 load regulator supply step
.include ../circuits/comparator.spice

.param vcm=0.65

* Supply with a 50 mV step of 1 ns at 200 ns
vdda vdda 0 pwl(0 {vdd} 200n {vdd} 201n {vdd+0.05})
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

xdut vdda 0 vref inp inn clkc trim trim trim trim trim trim cmp comparator
cwire cmp 0 5f

.options method=gear reltol=1e-4
.save v(xdut.rail) v(vdda)

* Replicas of the regulator's vdda branches
* An extracted core renames its devices, so each branch device is copied at its own
* size onto the terminal voltages of the original, through unity VCVS, and its copy is
* read.
.subckt nreplica d g s b w=1u l=1u ng=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xm dr gr sr br sg13_lv_nmos w={w} l={l} ng={ng}
.ends nreplica
.subckt preplica d g s b w=1u l=1u ng=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xm dr gr sr br sg13_lv_pmos w={w} l={l} ng={ng}
.ends preplica
xrspare xdut.xregulator.spare xdut.xregulator.spare vdda vdda preplica w=18u l=0.6u ng=20
xrcross xdut.xregulator.drive xdut.xregulator.spare vdda vdda preplica w=17.1u l=0.6u ng=19
xrdiode xdut.xregulator.drive xdut.xregulator.drive vdda vdda preplica w=9u l=0.2u ng=5
xrsdiode xdut.xregulator.sdiode xdut.xregulator.sdiode vdda vdda preplica w=1u l=2u
xrsload xdut.xregulator.slow xdut.xregulator.sdiode vdda vdda preplica w=1u l=2u
xrinject xdut.xregulator.spare xdut.xregulator.slow vdda vdda preplica w=8u l=1u ng=2
xrfref xdut.xregulator.shref vref vdda 0 nreplica w=4u l=0.5u ng=2
xrfsense xdut.xregulator.shsense xdut.rail vdda 0 nreplica w=4u l=0.5u ng=2
.save @n.xrspare.xm.nsg13_lv_pmos[ids] @n.xrcross.xm.nsg13_lv_pmos[ids] @n.xrdiode.xm.nsg13_lv_pmos[ids]
.save @n.xrsdiode.xm.nsg13_lv_pmos[ids] @n.xrsload.xm.nsg13_lv_pmos[ids] @n.xrinject.xm.nsg13_lv_pmos[ids]
.save @n.xrfref.xm.nsg13_lv_nmos[ids] @n.xrfsense.xm.nsg13_lv_nmos[ids]
.save vrefs#branch

.control
tran 0.05n 300n

* Rail before the step and its largest move over 100 ns from the edge
* The window covers the loop's recovery and not only the rail capacitor's share of
* the first nanoseconds.
meas tran rail_before avg v(xdut.rail) from=150n to=200n
let move = abs(v(xdut.rail) - rail_before)
meas tran move_max max move from=200n to=300n

* Quiescent draw of the regulator from vdda, the load current aside
let pbranch = @n.xrspare.xm.nsg13_lv_pmos[ids] + @n.xrcross.xm.nsg13_lv_pmos[ids] + @n.xrdiode.xm.nsg13_lv_pmos[ids] + @n.xrsdiode.xm.nsg13_lv_pmos[ids] + @n.xrsload.xm.nsg13_lv_pmos[ids] + @n.xrinject.xm.nsg13_lv_pmos[ids]
let branch = pbranch + @n.xrfref.xm.nsg13_lv_nmos[ids] + @n.xrfsense.xm.nsg13_lv_nmos[ids]
meas tran branch_avg avg branch from=150n to=200n

* Static current of the core from vref, before the step
meas tran iref_avg avg vrefs#branch from=150n to=200n

* Report
let vref_static_ua = 1e6 * abs(iref_avg)
print vref_static_ua
let rail_v = rail_before
let dropout_mv = 1000 * (v(vdda)[0] - rail_before)
let regulator_step_mv = 1000 * move_max
let regulator_quiescent_uw = 1e6 * abs(branch_avg) * v(vdda)[0]
print rail_v dropout_mv regulator_step_mv regulator_quiescent_uw
.endc

.end

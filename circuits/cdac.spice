* sar10 capacitor DAC, one side

* Unit capacitor groups
* Every bit is built from repeated 1.5 x 1.5 um units (3.6 fF), never a larger plate:
* the kit scales only the area term at its corners, and m= copies share one mismatch draw.
.subckt cdac_units1 top bot
xc top bot cap_cmim w=1.5u l=1.5u
.ends cdac_units1

.subckt cdac_units2 top bot
xa top bot cdac_units1
xb top bot cdac_units1
.ends cdac_units2

.subckt cdac_units4 top bot
xa top bot cdac_units2
xb top bot cdac_units2
.ends cdac_units4

.subckt cdac_units8 top bot
xa top bot cdac_units4
xb top bot cdac_units4
.ends cdac_units8

.subckt cdac_units16 top bot
xa top bot cdac_units8
xb top bot cdac_units8
.ends cdac_units16

.subckt cdac_units32 top bot
xa top bot cdac_units16
xb top bot cdac_units16
.ends cdac_units32

.subckt cdac_units64 top bot
xa top bot cdac_units32
xb top bot cdac_units32
.ends cdac_units64

.subckt cdac_units128 top bot
xa top bot cdac_units64
xb top bot cdac_units64
.ends cdac_units128

.subckt cdac_units256 top bot
xa top bot cdac_units128
xb top bot cdac_units128
.ends cdac_units256

.subckt cdac_units512 top bot
xa top bot cdac_units256
xb top bot cdac_units256
.ends cdac_units512

* Bit driver on vref with its predriver
* The driver turns on through long, narrow predriver devices, so its plate ramps over
* several driver time constants and the plates that hold their level stay near the rails
* while the top plate steps. It turns off through short devices, so the two driver
* devices never conduct together. en low floats the plate for tracking.
.subckt cdac_driver vref vssa en enn en_slow enn_slow d plate wn=0.3u wp=1.5u wsp=0.15u wsn=0.15u
* predriver: pgate = nand(en, d), ngate = nor(enn, d)
* The driver turns on through a 1 um enable device into a capacitor on its gate, both
* scaled with the driver, so every plate ramps over about 4 ns: none floats while the
* others switch, and the top plate follows the ramp through its switch at the preset.
* The driver turns off through short devices on the fast enable and the data. Longer
* enable devices without the capacitors (up to 40 um) let ngspice's quasi-static charge
* partition drive their stack node to -9 V, and so do fast edges on them, so the long
* devices take slow copies of the enable.
xpg_pa pgate en vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpg_pb pgate d vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpg_na pgate en_slow pg_mid vssa sg13_lv_nmos w={wsp} l=1u as={wsp*0.34u} ad={wsp*0.34u} ps={2*(wsp+0.34u)} pd={2*(wsp+0.34u)}
xpg_nb pg_mid d vssa vssa sg13_lv_nmos w={wsp} l=0.13u as={wsp*0.34u} ad={wsp*0.34u} ps={2*(wsp+0.34u)} pd={2*(wsp+0.34u)}
xng_pb ng_mid d vref vref sg13_lv_pmos w={wsn} l=0.13u as={wsn*0.34u} ad={wsn*0.34u} ps={2*(wsn+0.34u)} pd={2*(wsn+0.34u)}
xng_pa ngate enn_slow ng_mid vref sg13_lv_pmos w={wsn} l=1u as={wsn*0.34u} ad={wsn*0.34u} ps={2*(wsn+0.34u)} pd={2*(wsn+0.34u)}
xng_na ngate enn vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xng_nb ngate d vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ramp capacitors, about 20 fF per 0.15 um of NMOS enable device and a sixth of that for
* the PMOS one, which carries a third of the current, so a plate held at 0 is grabbed
* before the plates that rise to vref can lift it; and the stack nodes' own
xpg_ramp pgate vssa cap_cmim w={3.6u*sqrt(wsp/0.15u)} l={3.6u*sqrt(wsp/0.15u)}
xng_ramp ngate vssa cap_cmim w={1.5u*sqrt(wsn/0.15u)} l={1.5u*sqrt(wsn/0.15u)}
xpg_stack pg_mid vssa cap_cmim w=1.5u l=1.5u
xng_stack ng_mid vssa cap_cmim w=1.5u l=1.5u

* driver
xdp plate pgate vref vref sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xdn plate ngate vssa vssa sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends cdac_driver

* Capacitor DAC, one side
* Bits 9 to 0 carry 512 to 1 units and the terminating unit one more, 1024 units on top.
* Drivers scale with their bits down to bit 6, so those plates settle with about the
* same time constant, 0.35 ns for the MSB against the 41.7 ns half cycle.
.subckt cdac vref vssa top en term b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt

* enable inverse for the predrivers
xen_p enn en vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_n enn en vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* slow enable copies for the long predriver devices
* At the preset the ngates fall under the on PMOS enable devices, and their channels pull
* enn_slow down, to -0.12 V with a 0.3 um driver. Six times the driver and a capacitor hold
* it within about 20 mV of 0 V, and its edges stay near 1 ns.
xens_p1 enn_slow en vref vref sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xens_n1 enn_slow en vssa vssa sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xens_hold enn_slow vssa cap_cmim w=13u l=13u ; about 270 fF against the 4.8 um2 of enable gates
xens_p2 en_slow enn vref vref sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xens_n2 en_slow enn vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* arrays
xc9 top p9 cdac_units512
xc8 top p8 cdac_units256
xc7 top p7 cdac_units128
xc6 top p6 cdac_units64
xc5 top p5 cdac_units32
xc4 top p4 cdac_units16
xc3 top p3 cdac_units8
xc2 top p2 cdac_units4
xc1 top p1 cdac_units2
xc0 top p0 cdac_units1
xct top pt cdac_units1

* attenuation capacitor
* 0.80 pF beside the 3.69 pF array gives the array about 0.8 of the top-plate capacitance,
* so the top plate swings at most +-0.4 V about vcm and stays inside the window that the
* top-plate switch and the preamplifier input allow.
xcatt top vssa cap_cmim w=23u l=23u

* drivers
* The MSB drivers hold their plates within 50 mV of the rails while a lower bit
* switches. The small bits keep at least a 1.5 um PMOS, whose gate capacitance
* absorbs the charge that a fast data edge couples into the predriver output.
xd9 vref vssa en enn en_slow enn_slow b9 p9 cdac_driver wn=4u wp=12u wsp=1.2u wsn=2u
xd8 vref vssa en enn en_slow enn_slow b8 p8 cdac_driver wn=2u wp=6u wsp=0.6u wsn=1u
xd7 vref vssa en enn en_slow enn_slow b7 p7 cdac_driver wn=1u wp=3u wsp=0.3u wsn=0.5u
xd6 vref vssa en enn en_slow enn_slow b6 p6 cdac_driver wn=0.5u wp=1.5u wsn=0.25u
xd5 vref vssa en enn en_slow enn_slow b5 p5 cdac_driver
xd4 vref vssa en enn en_slow enn_slow b4 p4 cdac_driver
xd3 vref vssa en enn en_slow enn_slow b3 p3 cdac_driver
xd2 vref vssa en enn en_slow enn_slow b2 p2 cdac_driver
xd1 vref vssa en enn en_slow enn_slow b1 p1 cdac_driver
xd0 vref vssa en enn en_slow enn_slow b0 p0 cdac_driver
xdt vref vssa en enn en_slow enn_slow term pt cdac_driver

* estimated wire loads: top-plate routing and comparator lead, and the bottom plates'
* own area to substrate at about 5 % of their capacitance
cw_top top vssa 80f
cw_p9 p9 vssa 92f
cw_p8 p8 vssa 46f
cw_p7 p7 vssa 23f
cw_p6 p6 vssa 12f
cw_p5 p5 vssa 6f
cw_p4 p4 vssa 3f
cw_p3 p3 vssa 2f
cw_p2 p2 vssa 1f
cw_p1 p1 vssa 1f
cw_p0 p0 vssa 1f
cw_pt pt vssa 1f
.ends cdac

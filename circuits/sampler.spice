* sar10 input sampler

* Clock-bootstrapped gate generator
* Holds vdda across the boost capacitor while off and stacks it on the input while on.
* The gate pull-down is cascoded twice, and the upper cascode takes its gate from the
* boost capacitor, so it follows the input and no device sees more than vdda.
.subckt sampler_boost vdda vssa in ck gate
* clock inverse
xckn_p ckn ck vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xckn_n ckn ck vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* boost capacitor: 32 x 32 um, about 10x the gate and well load, so the boost stays
* near 0.9 vdda
xcboot ctop cbot cap_cmim w=32u l=32u

* recharge to vdda while the gate is low; well on ctop because ctop rises above vdda
xcharge ctop gate vdda ctop sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* late clock inverse for the bottom-plate release
xlate1 vdda vssa ck late1 sampler_slowinv
xlate2 vdda vssa late1 late2 sampler_slowinv
xlate3 vdda vssa late2 ckn_late sampler_slowinv

* bottom plate to ground while off, released 0.7 ns after turn-on so it never floats
* while the gate network charges from the capacitor
xbottom cbot ckn_late vssa vssa sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* bottom plate to the input while on
xinput cbot gate in vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* boost capacitor onto the gate
xtop gate steer ctop ctop sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* steering node: ctop while off, the input side of the capacitor while on
xsteer_off steer gate ctop ctop sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsteer_on steer gate cbot vssa sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsteer_kick steer ck cbot vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pulls steer high at turn-off, outweighs xsteer_on so the capacitor is released
xsteer_rel steer ck vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate pull-down, double cascode
xdown_hi gate ctop casc_hi vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdown_mid casc_hi vdda casc_lo vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdown_lo casc_lo ckn vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
cw_gate gate vssa 5f
cw_ctop ctop vssa 3f
.ends sampler_boost

* Phase logic cells on vdda
.subckt sampler_inv vdda vssa a y
xp y a vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn y a vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends sampler_inv

* delay stage: minimum inverter into a MOS capacitor, about 0.35 ns
* A large load keeps the output clear of the Miller bump that a weak long-channel
* stage shows when its input edge is fast.
.subckt sampler_slowinv vdda vssa a y
xp y a vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn y a vssa vssa sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcap vssa y vssa vssa sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends sampler_slowinv

.subckt sampler_nor2 vdda vssa a b y
xpa mid a vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpb y b mid vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xna y a vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb y b vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* stack node capacitor, so a fast input edge cannot pump the node past vdda
xcap vssa mid vssa vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends sampler_nor2

.subckt sampler_nand2 vdda vssa a b y
xpa y a vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpb y b vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna y a mid vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb mid b vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* stack node capacitor, so a fast input edge cannot pump the node below ground
xcap vdda mid vdda vdda sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends sampler_nand2

* Delay of about 1.4 ns, four stages
.subckt sampler_delay vdda vssa a y
x1 vdda vssa a d1 sampler_slowinv
x2 vdda vssa d1 d2 sampler_slowinv
x3 vdda vssa d2 d3 sampler_slowinv
x4 vdda vssa d3 y sampler_slowinv
cw1 d1 vssa 2f
cw2 d2 vssa 2f
cw3 d3 vssa 2f
.ends sampler_delay

* Top-plate switch gate
* The off level sits about 0.16 vdda above vdda, so an off PMOS top-plate switch does
* not conduct from a plate that rises to vcm + 0.4 V at the first trial, while the gate
* stays within vdda of the lowest first-trial plate, vcm - 0.4 V. Off: the gate is pulled
* to vdda for 1.4 ns, the pull-up opens, then a capacitor kicks it up. On: the kick
* is taken back first, and the cascoded pull-down closes right after.
.subckt sampler_topgate vdda vssa on gate
xoff vdda vssa on off sampler_inv
xoff_delay vdda vssa off offd sampler_delay
xoffd_inv vdda vssa offd offdn sampler_inv

* pull-up pulse while off is new; the long channel limits the leak from the boosted gate
* 6 um brings both 60 um switch gates to vdda within the pulse. Its release lifts the
* gate by 0.07 to 0.11 V, which the kick below does not take back.
xpulse vdda vssa off offdn pullup sampler_nand2
xup gate pullup vdda vdda sg13_lv_pmos w=6u l=0.6u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* kick once the pull-up is open, taken back at once when on rises
xkick_nand vdda vssa off offd kickn sampler_nand2
xkick_late1 vdda vssa kickn kickd1 sampler_slowinv
xkick_late2 vdda vssa kickd1 kickd2 sampler_slowinv
xkick_and vdda vssa kickn kickd2 kick sampler_nor2
* sized with the pull-up's lift against the lowest first-trial plate
xcboost gate kick cap_cmim w=2.4u l=2.4u

* pull-down once the kick is gone; the cascode holds the boosted gate off the lower device
xdown_nor vdda vssa off kick pulldown sampler_nor2
* 4 um holds the gate near ground while both top plates fall through the on switches
* at the start of tracking
xdown_casc gate vdda casc vssa sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdown casc pulldown vssa vssa sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* keeper: feeds the lower device's leak from vdda while off. Without it the boosted gate
* fed it through the cascode and lost 0.33 V over a conversion at ff, 85 C, 1.08 V.
xkeep casc pulldown vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* cascode node capacitor, so the pull-down's rising gate cannot pump casc far past vdda
xcasc_cap vssa casc vssa vssa sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_gate gate vssa 10f
.ends sampler_topgate

* Sampler: both sides, top-plate switches and phase generator
* Sampling order at the end of tracking: top plates open, then the bottom switches
* 1 ns later, then the drivers are enabled 1 ns after that. At the start of
* tracking the drivers float first and the bottom switches close 1 ns later.
.subckt sampler vdda vssa vinp vinn vcm topp topn preset track en
+ pp9 pp8 pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 ppt
+ pn9 pn8 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0 pnt

* input buffers
xbt1 vdda vssa track trackn sampler_inv
xbt2 vdda vssa trackn trackb sampler_inv
xbp1 vdda vssa preset presetn sampler_inv

* top phase: closed during preset and tracking
xtop_nand vdda vssa trackn presetn phi_top sampler_nand2
xtop_gate vdda vssa phi_top phi_topn sampler_topgate

* bottom phase: tracking, delayed on both edges, and only once the drivers float
xtrack_delay vdda vssa trackb track_late sampler_delay
xbot_nand vdda vssa track_late enn phi_botn sampler_nand2
xbot_inv vdda vssa phi_botn phi_bot sampler_inv

* driver enable: low while tracking or while a bottom switch may still be on
xbot_delay vdda vssa phi_bot phi_bot_late sampler_delay
xen_nor vdda vssa trackb phi_bot_late en_int sampler_nor2
xen_inv1 vdda vssa en_int enn sampler_inv
* The enable drives both arrays, so the drivers float well before the bottom switches close.
xen_p1 en_mid en_int vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xen_n1 en_mid en_int vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen_p2 en en_mid vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2 as=1.56p ad=1.02p ps=10.04u pd=6.68u
xen_n2 en en_mid vssa vssa sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* gate generators
xboost_p vdda vssa vinp phi_bot gate_p sampler_boost
xboost_n vdda vssa vinn phi_bot gate_n sampler_boost

* top-plate switches to vcm
* PMOS, because the top plates swing 0.2 to 1.2 V at the first decision and an
* NMOS gate held at 0 V would see 1.2 V against a 1.08 V supply. At the start of
* tracking the plates fall from vref faster than the top plate can follow, so the
* top plate is kicked by up to 0.8 V and recovers in saturation with only vcm of
* gate drive. At ss, 1.08 V, -40 C, 60 um carries 95 to 140 uA with the plate 0.15 to
* 0.35 V below vcm, against 43 to 58 uA for 24 um, which left an input step 45 ns
* before sampling 69 LSB short.
xtopsw_p topp phi_topn vcm vdda sg13_lv_pmos w=60u l=0.13u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
xtopsw_n topn phi_topn vcm vdda sg13_lv_pmos w=60u l=0.13u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u

* bottom-plate switches scaled with their bits, 48 um in all for about 50 ohm at
* ss, 1.08 V, -40 C, a tenth of the tracking path with the top-plate switch in
* saturation, so an input that steps during tracking keeps the switch's
* gate-to-plate voltage within vdda
xswp9 pp9 gate_p vinp vssa sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xswp8 pp8 gate_p vinp vssa sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xswp7 pp7 gate_p vinp vssa sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xswp6 pp6 gate_p vinp vssa sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xswp5 pp5 gate_p vinp vssa sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xswp4 pp4 gate_p vinp vssa sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xswp3 pp3 gate_p vinp vssa sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xswp2 pp2 gate_p vinp vssa sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xswp1 pp1 gate_p vinp vssa sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xswp0 pp0 gate_p vinp vssa sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xswpt ppt gate_p vinp vssa sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

xswn9 pn9 gate_n vinn vssa sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xswn8 pn8 gate_n vinn vssa sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xswn7 pn7 gate_n vinn vssa sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xswn6 pn6 gate_n vinn vssa sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xswn5 pn5 gate_n vinn vssa sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xswn4 pn4 gate_n vinn vssa sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xswn3 pn3 gate_n vinn vssa sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xswn2 pn2 gate_n vinn vssa sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xswn1 pn1 gate_n vinn vssa sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xswn0 pn0 gate_n vinn vssa sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xswnt pnt gate_n vinn vssa sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* estimated wire loads: input rails along the array
cw_vinp vinp vssa 20f
cw_vinn vinn vssa 20f
cw_vcm vcm vssa 10f
.ends sampler

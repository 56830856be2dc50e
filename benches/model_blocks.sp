* sar10 model: array, attenuation and reference at the first trial

.param vcm=0.65 vin=0.5

* Supplies, reference and common mode through the fixture's 100 ohm, kept silent for .noise
vvdda vdda 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 100 noisy=0
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 100 noisy=0
vvinp vinp_source 0 {vin}
rvinp vinp_source vinp 100 noisy=0
vvinn vinn_source 0 {vin}
rvinn vinn_source vinn 100 noisy=0

* Control levels in the first trial: sampled, P array at 512, N array at 511 plus its terminating unit
vpreset preset 0 0
vtrack track 0 0
vhigh high 0 {vddd}

xsampler vdda 0 vinp vinn vcm topp topn preset track en
+ pp9 pp8 pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 ppt
+ pn9 pn8 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0 pnt sampler
xcdac_p vref 0 topp en 0 high 0 0 0 0 0 0 0 0 0
+ pp9 pp8 pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 ppt cdac
xcdac_n vref 0 topn en vdda 0 high high high high high high high high high
+ pn9 pn8 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0 pnt cdac

* Bottom plates held at their drivers' levels, so each source carries its bit's current alone
vpp9 pp9 vref 0
vpp8 pp8 0 0
vpp7 pp7 0 0
vpp6 pp6 0 0
vpp5 pp5 0 0
vpp4 pp4 0 0
vpp3 pp3 0 0
vpp2 pp2 0 0
vpp1 pp1 0 0
vpp0 pp0 0 0
vppt ppt 0 0
vpn9 pn9 0 0
vpn8 pn8 vref 0
vpn7 pn7 vref 0
vpn6 pn6 vref 0
vpn5 pn5 vref 0
vpn4 pn4 vref 0
vpn3 pn3 vref 0
vpn2 pn2 vref 0
vpn1 pn1 vref 0
vpn0 pn0 vref 0
vpnt pnt vref 0

* Top plates and comparator inputs at vcm, driven in opposite phase. inp moves with the N
* top plate, as in the macro.
vtopp topp 0 dc {vcm} ac 1
vtopn topn 0 dc {vcm} ac 1 180
vcmpp cmpp 0 dc {vcm} ac 1 180
vcmpn cmpn 0 dc {vcm} ac 1
xcomparator vdda 0 vref cmpp cmpn clkc 0 0 0 0 0 0 cmp comparator
vclkc clkc 0 0
cwire cmp 0 5f

* Array stand-ins of the comparator testbench
xstandp sbotp stopp cap_cmim w=49.5u l=49.5u
xsattp stopp 0 cap_cmim w=23u l=23u
cstopp stopp 0 80f
xstandn sbotn stopn cap_cmim w=49.5u l=49.5u
xsattn stopn 0 cap_cmim w=23u l=23u
cstopn stopn 0 80f
vsbotp sbotp 0 {vin}
vsbotn sbotn 0 {vin}
vstopp stopp 0 dc {vcm} ac 1
vstopn stopn 0 dc {vcm} ac 1 180

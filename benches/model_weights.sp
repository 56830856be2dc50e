* sar10 model: bit capacitances of both arrays

.param vcm=0.65

* Drivers disabled, so each plate source carries its bit's current alone
vvref vref 0 {vref}
ven en 0 0
vlow low 0 0

xcdac_p vref 0 topp en low low low low low low low low low low low
+ pp9 pp8 pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 ppt cdac
xcdac_n vref 0 topn en low low low low low low low low low low low
+ pn9 pn8 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0 pnt cdac

* Bottom plates held at ground
vpp9 pp9 0 0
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
vpn8 pn8 0 0
vpn7 pn7 0 0
vpn6 pn6 0 0
vpn5 pn5 0 0
vpn4 pn4 0 0
vpn3 pn3 0 0
vpn2 pn2 0 0
vpn1 pn1 0 0
vpn0 pn0 0 0
vpnt pnt 0 0

* Top plates driven at vcm
vtopp topp 0 dc {vcm} ac 1
vtopn topn 0 dc {vcm} ac 1

* ideal capacitors at the nodes of the model's blocks testbench

.param vcm=0.65 vref=1.0

* reference through 100 ohm into a 1 Mohm load, 1 uA
vvref vref_source 0 {vref}
rvref vref_source vref 100
rload vref 0 1meg

* top plates and comparator inputs driven differentially
vtopp topp 0 dc {vcm} ac 1
vtopn topn 0 dc {vcm} ac 1 180
vcmpp cmpp 0 dc {vcm} ac 1 180
vcmpn cmpn 0 dc {vcm} ac 1

* bits of 2^k fF on P and 1.1 x 2^k fF on N, terminating units 1 and 1.2 fF
* P bit 9 and N bits 8 to 0 and the N terminating unit on vref, as at the first trial
cp0 topp pp0 1f
vpp0 pp0 0 0
cp1 topp pp1 2f
vpp1 pp1 0 0
cp2 topp pp2 4f
vpp2 pp2 0 0
cp3 topp pp3 8f
vpp3 pp3 0 0
cp4 topp pp4 16f
vpp4 pp4 0 0
cp5 topp pp5 32f
vpp5 pp5 0 0
cp6 topp pp6 64f
vpp6 pp6 0 0
cp7 topp pp7 128f
vpp7 pp7 0 0
cp8 topp pp8 256f
vpp8 pp8 0 0
cp9 topp pp9 512f
vpp9 pp9 vref 0
cpt topp ppt 1f
vppt ppt 0 0
cn0 topn pn0 1.1f
vpn0 pn0 vref 0
cn1 topn pn1 2.2f
vpn1 pn1 vref 0
cn2 topn pn2 4.4f
vpn2 pn2 vref 0
cn3 topn pn3 8.8f
vpn3 pn3 vref 0
cn4 topn pn4 17.6f
vpn4 pn4 vref 0
cn5 topn pn5 35.2f
vpn5 pn5 vref 0
cn6 topn pn6 70.4f
vpn6 pn6 vref 0
cn7 topn pn7 140.8f
vpn7 pn7 vref 0
cn8 topn pn8 281.6f
vpn8 pn8 vref 0
cn9 topn pn9 563.2f
vpn9 pn9 0 0
cnt topn pnt 1.2f
vpnt pnt vref 0

* plate wiring, which must not count
cwire9 pp9 0 50f
cwire8 pn8 0 40f

* load beside the arrays: 300 fF on P, 310 fF on N, and 20 fF between the top plates
crestp topp 0 300f
crestn topn 0 310f
ccross topp topn 20f

* comparator gates: 25 fF on inp, 28 fF on inn
cgatep cmpp 0 25f
cgaten cmpn 0 28f

* stand-ins: 700 and 710 fF plates, 200 and 190 fF beside them
vsbotp sbotp 0 0.5
vsbotn sbotn 0 0.5
vstopp stopp 0 dc {vcm} ac 1
vstopn stopn 0 dc {vcm} ac 1 180
cstandp stopp sbotp 700f
cstandn stopn sbotn 710f
csrestp stopp 0 200f
csrestn stopn 0 190f
.end

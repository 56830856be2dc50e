* Stand-in converter for the measurement tests

* Ideal comparator and quantizer with a known threshold: 4.3 mV at 1.2 V and
* 27 C, moved 0.9 mV per trim step (scaled with vdd), drifting 10 uV/C. The
* quantizer has a gain error of 0.2 %, so the outer codes land one off. A
* supply ripple moves the threshold by ripple x (4 mV + 20 mV x delay / 333.3 ns).
.param vdiff=0 trimword=0 tclk=83.333n ripple=0 ripple_delay=0
.param trimsign={2*floor(trimword/32)-4*floor(trimword/64)-1}
.param trimsize={trimword-32*floor(trimword/32)}

bthreshold threshold 0 v=4.3m+trimsign*trimsize*0.9m*vdd/1.2+10u*(temper-27)+ripple*(4m+20m*ripple_delay/333.333n)
rthreshold threshold 0 1meg
bcmp cmp 0 v=(vdiff > v(threshold)) ? vdd : 0
rcmp cmp 0 1meg
bcode codev 0 v=min(max(floor((vdiff*1.002-v(threshold))/1.953125m)+512,0),1023)
rcode codev 0 1meg

bcode9 code9 0 v=vddd*(floor(v(codev)/512)-2*floor(v(codev)/1024))
bcode8 code8 0 v=vddd*(floor(v(codev)/256)-2*floor(v(codev)/512))
bcode7 code7 0 v=vddd*(floor(v(codev)/128)-2*floor(v(codev)/256))
bcode6 code6 0 v=vddd*(floor(v(codev)/64)-2*floor(v(codev)/128))
bcode5 code5 0 v=vddd*(floor(v(codev)/32)-2*floor(v(codev)/64))
bcode4 code4 0 v=vddd*(floor(v(codev)/16)-2*floor(v(codev)/32))
bcode3 code3 0 v=vddd*(floor(v(codev)/8)-2*floor(v(codev)/16))
bcode2 code2 0 v=vddd*(floor(v(codev)/4)-2*floor(v(codev)/8))
bcode1 code1 0 v=vddd*(floor(v(codev)/2)-2*floor(v(codev)/4))
bcode0 code0 0 v=vddd*(floor(v(codev))-2*floor(v(codev)/2))
vvalid valid 0 0

* Latch clock, ten pulses from the fourth clock period as in the macro. The top
* plates carry the input less the trial level of bit 1, then of bit 0 from 11.5 tclk,
* at 1.4 mV an LSB, with no ripple on them.
.subckt standin_sar vss codev
vclkc clkc vss pulse(0 {vdd} {3*tclk} 0.1n 0.1n {tclk/2-0.1n} {tclk})
btopn topn vss v=1.4m*(vdiff*1.002/1.953125m+512-(time < 11.5*tclk ? 4*floor(v(codev)/4)+2 : 2*floor(v(codev)/2)+1))
btopp topp vss v=0
.ends standin_sar
xsar 0 codev standin_sar

* SAR control outputs at the levels that every run checks: preset until the first
* rising edge, the first trial from the third falling edge to the twelfth, then tracking
vpreset preset 0 pwl(0 {vddd} {tclk} {vddd} {1.01*tclk} 0)
vtrack track 0 pwl(0 0 {13*tclk} 0 {13.01*tclk} {vddd})
veval eval 0 pwl(0 0 {2.5*tclk} 0 {2.51*tclk} {vddd} {12.5*tclk} {vddd} {12.51*tclk} 0)
vdac_p9 dac_p9 0 {vddd}
vdac_p8 dac_p8 0 pwl(0 {vddd} {2.5*tclk} {vddd} {2.51*tclk} 0 {12.5*tclk} 0 {12.51*tclk} {vddd})
vdac_p7 dac_p7 0 pwl(0 {vddd} {2.5*tclk} {vddd} {2.51*tclk} 0 {12.5*tclk} 0 {12.51*tclk} {vddd})
vdac_p6 dac_p6 0 pwl(0 {vddd} {2.5*tclk} {vddd} {2.51*tclk} 0 {12.5*tclk} 0 {12.51*tclk} {vddd})
vdac_p5 dac_p5 0 pwl(0 {vddd} {2.5*tclk} {vddd} {2.51*tclk} 0 {12.5*tclk} 0 {12.51*tclk} {vddd})
vdac_p4 dac_p4 0 pwl(0 {vddd} {2.5*tclk} {vddd} {2.51*tclk} 0 {12.5*tclk} 0 {12.51*tclk} {vddd})
vdac_p3 dac_p3 0 pwl(0 {vddd} {2.5*tclk} {vddd} {2.51*tclk} 0 {12.5*tclk} 0 {12.51*tclk} {vddd})
vdac_p2 dac_p2 0 pwl(0 {vddd} {2.5*tclk} {vddd} {2.51*tclk} 0 {12.5*tclk} 0 {12.51*tclk} {vddd})
vdac_p1 dac_p1 0 pwl(0 {vddd} {2.5*tclk} {vddd} {2.51*tclk} 0 {12.5*tclk} 0 {12.51*tclk} {vddd})
vdac_p0 dac_p0 0 pwl(0 {vddd} {2.5*tclk} {vddd} {2.51*tclk} 0 {12.5*tclk} 0 {12.51*tclk} {vddd})
vdac_n9 dac_n9 0 pwl(0 {vddd} {2.5*tclk} {vddd} {2.51*tclk} 0 {12.5*tclk} 0 {12.51*tclk} {vddd})
vdac_n8 dac_n8 0 {vddd}
vdac_n7 dac_n7 0 {vddd}
vdac_n6 dac_n6 0 {vddd}
vdac_n5 dac_n5 0 {vddd}
vdac_n4 dac_n4 0 {vddd}
vdac_n3 dac_n3 0 {vddd}
vdac_n2 dac_n2 0 {vddd}
vdac_n1 dac_n1 0 {vddd}
vdac_n0 dac_n0 0 {vddd}

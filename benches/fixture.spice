* sar10 converter testbench body

.include $ROOT/circuits/sar10.spice
.include $ROOT/build/sar_ctrl_gates.spice

.param vdiff=0 trimword=0 tclk=83.333n vincm=0.5 vcmtop=0.65
.param vstep=0 tstep=10n
.param ripple=0 ripple_delay=0 ripple_period=333.333n

* supplies; vdda carries an optional square ripple about vdd
vvdda vdda 0 dc {vdd} pulse({vdd-ripple/2} {vdd+ripple/2} {ripple_delay} 1n 1n {ripple_period/2-1n} {ripple_period})
vvddd vddd 0 {vddd}
vvref vref_source 0 {vref}
rvref vref_source vref 100
vvcm vcm_source 0 {vcmtop}
rvcm vcm_source vcm 100

* differential input about 0.5 V, stepping by vstep at tstep with a 1 ns edge
vvinp vinp_source 0 pwl(0 {vincm+(vdiff-vstep)/2} {tstep} {vincm+(vdiff-vstep)/2} {tstep+1n} {vincm+vdiff/2})
rvinp vinp_source vinp 100
vvinn vinn_source 0 pwl(0 {vincm-(vdiff-vstep)/2} {tstep} {vincm-(vdiff-vstep)/2} {tstep+1n} {vincm-vdiff/2})
rvinn vinn_source vinn 100

* 12 MHz clock, rising at every multiple of tclk, reset released at 20 ns
vclk clk_source 0 pulse(0 {vddd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 20n 0 20.5n {vddd})
rrst rst_source rst_n 100

* static trim pins from the 6-bit word trimword, bit 5 the sign
vtrim5 trim5 0 {vddd*(floor(trimword/32)-2*floor(trimword/64))}
vtrim4 trim4 0 {vddd*(floor(trimword/16)-2*floor(trimword/32))}
vtrim3 trim3 0 {vddd*(floor(trimword/8)-2*floor(trimword/16))}
vtrim2 trim2 0 {vddd*(floor(trimword/4)-2*floor(trimword/8))}
vtrim1 trim1 0 {vddd*(floor(trimword/2)-2*floor(trimword/4))}
vtrim0 trim0 0 {vddd*(floor(trimword)-2*floor(trimword/2))}

* top plates at vcm in the operating point, where the control's socket still
* holds every output at 0 V and the top-plate switches are open
.ic v(xsar.topp)={vcmtop} v(xsar.topn)={vcmtop}

* macro and its SAR control
xsar vdda 0 vref vcm vinp vinn clk preset track eval
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ trim5 trim4 trim3 trim2 trim1 trim0 cmp sar10_core
xcontrol vddd clk rst_n cmp preset track eval
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid sar_ctrl_gates

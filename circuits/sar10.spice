* sar10 analog macro

* Latch clock gate on vdda
.subckt sar10_clockgate vdda vssa clk eval clkc
xna clkn clk mid vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb mid eval vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpa clkn clk vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpb clkn eval vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* stack node capacitor, so a fast eval edge cannot pump the node below ground
xcap vdda mid vdda vdda sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip clkc clkn vdda vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xin clkc clkn vssa vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* estimated wire load to the comparator
cw_clkc clkc vssa 10f
.ends sar10_clockgate

* Macro
* The sampler, cdac and comparator cells are not included here, because the
* testbench supplies them. The comparator's positive input takes the N array's top plate: the top plates move
* opposite to their inputs, so cmp is high when the input lies above the trial level.
.subckt sar10_core vdda vssa vref vcm vinp vinn clk preset track eval
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ trim5 trim4 trim3 trim2 trim1 trim0 cmp

xsampler vdda vssa vinp vinn vcm topp topn preset track en
+ pp9 pp8 pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 ppt
+ pn9 pn8 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0 pnt sampler

* P terminating unit on vref only during preset, N terminating unit always,
* so the N array holds 1024 - D units for a trial D
xcdac_p vref vssa topp en preset
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ pp9 pp8 pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 ppt cdac
xcdac_n vref vssa topn en vdda
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ pn9 pn8 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0 pnt cdac

xclock vdda vssa clk eval clkc sar10_clockgate
* The comparator senses vref at a gate only, so the reference carries only the
* DAC's switching charge.
xcomparator vdda vssa vref topn topp clkc trim5 trim4 trim3 trim2 trim1 trim0 cmp comparator
.ends sar10_core

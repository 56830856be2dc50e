* StrongARM latch with SR output

.subckt latch vdda vssa inp inn clkc intp intn cmp

* Clock buffer
xmck1n clkb clkc vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small first stage, light load on clkc
xmck1p clkb clkc vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmck2n clk clkb vssa vssa sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives the foot and four reset gates
xmck2p clk clkb vdda vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Foot and input pair
xmfoot foot clk vssa vssa sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; keeps the pair's sources within tens of mV of ground
xmina intp inp foot vssa sg13_lv_nmos w=1.5u l=0.75u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; long channel, about 0.4 V overdrive at every corner, small gate to limit kickback
xminb intn inn foot vssa sg13_lv_nmos w=1.5u l=0.75u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as above

* Cross-coupled pairs
xmcn1 outx outy intp vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum L, 2 um so regeneration starts before intp drops the input pair out of saturation with the drawn wiring
xmcn2 outy outx intn vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcp1 outx outy vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1.5x the NMOS for mobility
xmcp2 outy outx vdda vdda sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Reset switches
xmrp1 intp clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; recharges 130 fF plus trim well within the reset phase
xmrp2 intn clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrp3 outx clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrp4 outy clk vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Integration capacitors
xcintp intp vssa cap_cmim w=11u l=11u ; about 180 fF, sets the converter-input trim step near 1 mV
xcintn intn vssa cap_cmim w=11u l=11u

* Output inverters
xmsetn set outx vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, equal loads on outx and outy
xmsetp set outx vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrstn rst outy vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrstp rst outy vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NOR SR latch
xmq1 q rst vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum logic
xmq2 q qb vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmq3 qmid rst vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, twice the inverter PMOS
xmq4 q qb qmid vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmqb1 qb set vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmqb2 qb q vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmqb3 qbmid set vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmqb4 qb q qbmid vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Output buffer and its twin on q
xmoutn cmp qb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the logic input and about 5 fF of wire
xmoutp cmp qb vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdumn qdum q vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal load on q and qb
xmdump qdum q vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends latch

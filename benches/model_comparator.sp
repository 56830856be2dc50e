* sar10 model: comparator core driven through the array stand-ins

.param vcm=0.65 vin=0.5

* Supplies and reference
vdda vdda 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 100

* In the converter vref also feeds the DAC drivers. A bare gate on this node made the
* trim testbench stop with timestep too small.
cdrivers vref 0 1p

* Clock through a buffer
vclk clks 0 pulse(0 {vdd} 41.417n 0.5n 0.5n 41.167n 83.333n)
rclk clks clkin 100
xbufn1 clkmid clkin 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbufp1 clkmid clkin vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufn2 clkc clkmid 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufp2 clkc clkmid vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Differential staircase about vin, one level a clock
evp inps vinnode stair 0 0.5
evn inns vinnode stair 0 -0.5
vinsrc vinnode 0 {vin}
rinp inps botp 100
rinn inns botn 100

* One plate stands for the 1024 units of each array, as in the trim testbench. The top
* plates start at vcm, as the top-plate switches leave them at the sampling instant.
xarrayp botp inp cap_cmim w=49.5u l=49.5u
xattp inp 0 cap_cmim w=23u l=23u
cwtopp inp 0 80f
xarrayn botn inn cap_cmim w=49.5u l=49.5u
xattn inn 0 cap_cmim w=23u l=23u
cwtopn inn 0 80f
.ic v(inp)={vcm} v(inn)={vcm}

xdut vdda 0 vref inp inn clkc trim5 trim4 trim3 trim2 trim1 trim0 cmp comparator
cwire cmp 0 5f

* Staircase and trim pins follow, written for each session

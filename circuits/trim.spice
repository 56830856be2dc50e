* Offset trim array

* Unit capacitor groups
* Every bit is built from repeated 2.7 x 2.7 um units (11.4 fF), so the bits keep their
* ratio at the capacitor corners. The unit is this large because each group's node carries
* about 2.6 fF of drawn wiring whatever its size, which would dominate a small unit.
.subckt trim_units1 top bot
xc top bot cap_cmim w=2.7u l=2.7u
.ends trim_units1

.subckt trim_units2 top bot
xa top bot trim_units1
xb top bot trim_units1
.ends trim_units2

.subckt trim_units4 top bot
xa top bot trim_units2
xb top bot trim_units2
.ends trim_units4

.subckt trim_units8 top bot
xa top bot trim_units4
xb top bot trim_units4
.ends trim_units8

.subckt trim_units16 top bot
xa top bot trim_units8
xb top bot trim_units8
.ends trim_units16

* Select of one bit on one integration node
* A NAND of the magnitude bit and the side select drives the bit's PMOS switch and an
* NMOS that grounds the capacitor group while it is idle, so no plate floats.
.subckt trim_bit vdda vssa bit side gate top
xnanda gate bit stack vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnandb stack side vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnandc gate bit vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnandd gate side vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpark top gate vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends trim_bit

* Trim array
* trim5 selects the node, trim4 to trim0 the groups of 16 to 1 units. PMOS switches keep
* every terminal within the rails as the node falls. Their width doubles with the group,
* so every bit settles with the same Ron x C, a small fraction of the latch's integration.
.subckt trim vdda vssa intp intn trim5 trim4 trim3 trim2 trim1 trim0

* Side select
xsignn trim5b trim5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsignp trim5b trim5 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Bits on intp
xbitp0 vdda vssa trim0 trim5 gatep0 topp0 trim_bit
xbitp1 vdda vssa trim1 trim5 gatep1 topp1 trim_bit
xbitp2 vdda vssa trim2 trim5 gatep2 topp2 trim_bit
xbitp3 vdda vssa trim3 trim5 gatep3 topp3 trim_bit
xbitp4 vdda vssa trim4 trim5 gatep4 topp4 trim_bit
xswitchp0 intp gatep0 topp0 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswitchp1 intp gatep1 topp1 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xswitchp2 intp gatep2 topp2 vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xswitchp3 intp gatep3 topp3 vdda sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
xswitchp4 intp gatep4 topp4 vdda sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
xcp0 topp0 vssa trim_units1
xcp1 topp1 vssa trim_units2
xcp2 topp2 vssa trim_units4
xcp3 topp3 vssa trim_units8
xcp4 topp4 vssa trim_units16

* Bits on intn
xbitn0 vdda vssa trim0 trim5b gaten0 topn0 trim_bit
xbitn1 vdda vssa trim1 trim5b gaten1 topn1 trim_bit
xbitn2 vdda vssa trim2 trim5b gaten2 topn2 trim_bit
xbitn3 vdda vssa trim3 trim5b gaten3 topn3 trim_bit
xbitn4 vdda vssa trim4 trim5b gaten4 topn4 trim_bit
xswitchn0 intn gaten0 topn0 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswitchn1 intn gaten1 topn1 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xswitchn2 intn gaten2 topn2 vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xswitchn3 intn gaten3 topn3 vdda sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
xswitchn4 intn gaten4 topn4 vdda sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
xcn0 topn0 vssa trim_units1
xcn1 topn1 vssa trim_units2
xcn2 topn2 vssa trim_units4
xcn3 topn3 vssa trim_units8
xcn4 topn4 vssa trim_units16

.ends trim

* Offset trim array

.subckt trim vdda vssa intp intn trim5 trim4 trim3 trim2 trim1 trim0

* Sign
xmsignn trim5b trim5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static pin, minimum size
xmsignp trim5b trim5 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Bit 0, node intp
xmnandp0a offp0 trim0 stackp0 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static NAND, minimum size
xmnandp0b stackp0 trim5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandp0c offp0 trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandp0d offp0 trim5 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmswitchp0 intp offp0 topp0 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; Ron x C under 20 ps at every bit, even at ss, 1.08 V, -40 C
xmparkp0 topp0 offp0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; grounds an idle capacitor, so no node floats
xcp0_0 topp0 vssa cap_cmim w=1.14u l=1.14u ; smallest MIM, 2.1 fF, about 1.4 % of the node

* Bit 0, node intn
xmnandn0a offn0 trim0 stackn0 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandn0b stackn0 trim5b vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandn0c offn0 trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandn0d offn0 trim5b vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmswitchn0 intn offn0 topn0 vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmparkn0 topn0 offn0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcn0_0 topn0 vssa cap_cmim w=1.14u l=1.14u

* Bit 1, node intp
xmnandp1a offp1 trim1 stackp1 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandp1b stackp1 trim5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandp1c offp1 trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandp1d offp1 trim5 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmswitchp1 intp offp1 topp1 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; width doubles with the capacitor
xmparkp1 topp1 offp1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp1_0 topp1 vssa cap_cmim w=1.14u l=1.14u
xcp1_1 topp1 vssa cap_cmim w=1.14u l=1.14u

* Bit 1, node intn
xmnandn1a offn1 trim1 stackn1 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandn1b stackn1 trim5b vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandn1c offn1 trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandn1d offn1 trim5b vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmswitchn1 intn offn1 topn1 vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmparkn1 topn1 offn1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcn1_0 topn1 vssa cap_cmim w=1.14u l=1.14u
xcn1_1 topn1 vssa cap_cmim w=1.14u l=1.14u

* Bit 2, node intp
xmnandp2a offp2 trim2 stackp2 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandp2b stackp2 trim5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandp2c offp2 trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandp2d offp2 trim5 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmswitchp2 intp offp2 topp2 vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; width doubles with the capacitor
xmparkp2 topp2 offp2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp2_0 topp2 vssa cap_cmim w=1.14u l=1.14u
xcp2_1 topp2 vssa cap_cmim w=1.14u l=1.14u
xcp2_2 topp2 vssa cap_cmim w=1.14u l=1.14u
xcp2_3 topp2 vssa cap_cmim w=1.14u l=1.14u

* Bit 2, node intn
xmnandn2a offn2 trim2 stackn2 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandn2b stackn2 trim5b vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandn2c offn2 trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandn2d offn2 trim5b vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmswitchn2 intn offn2 topn2 vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmparkn2 topn2 offn2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcn2_0 topn2 vssa cap_cmim w=1.14u l=1.14u
xcn2_1 topn2 vssa cap_cmim w=1.14u l=1.14u
xcn2_2 topn2 vssa cap_cmim w=1.14u l=1.14u
xcn2_3 topn2 vssa cap_cmim w=1.14u l=1.14u

* Bit 3, node intp
xmnandp3a offp3 trim3 stackp3 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandp3b stackp3 trim5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandp3c offp3 trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandp3d offp3 trim5 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmswitchp3 intp offp3 topp3 vdda sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u ; width doubles with the capacitor
xmparkp3 topp3 offp3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp3_0 topp3 vssa cap_cmim w=1.14u l=1.14u
xcp3_1 topp3 vssa cap_cmim w=1.14u l=1.14u
xcp3_2 topp3 vssa cap_cmim w=1.14u l=1.14u
xcp3_3 topp3 vssa cap_cmim w=1.14u l=1.14u
xcp3_4 topp3 vssa cap_cmim w=1.14u l=1.14u
xcp3_5 topp3 vssa cap_cmim w=1.14u l=1.14u
xcp3_6 topp3 vssa cap_cmim w=1.14u l=1.14u
xcp3_7 topp3 vssa cap_cmim w=1.14u l=1.14u

* Bit 3, node intn
xmnandn3a offn3 trim3 stackn3 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandn3b stackn3 trim5b vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandn3c offn3 trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandn3d offn3 trim5b vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmswitchn3 intn offn3 topn3 vdda sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
xmparkn3 topn3 offn3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcn3_0 topn3 vssa cap_cmim w=1.14u l=1.14u
xcn3_1 topn3 vssa cap_cmim w=1.14u l=1.14u
xcn3_2 topn3 vssa cap_cmim w=1.14u l=1.14u
xcn3_3 topn3 vssa cap_cmim w=1.14u l=1.14u
xcn3_4 topn3 vssa cap_cmim w=1.14u l=1.14u
xcn3_5 topn3 vssa cap_cmim w=1.14u l=1.14u
xcn3_6 topn3 vssa cap_cmim w=1.14u l=1.14u
xcn3_7 topn3 vssa cap_cmim w=1.14u l=1.14u

* Bit 4, node intp
xmnandp4a offp4 trim4 stackp4 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandp4b stackp4 trim5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandp4c offp4 trim4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandp4d offp4 trim5 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmswitchp4 intp offp4 topp4 vdda sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u ; width doubles with the capacitor
xmparkp4 topp4 offp4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp4_0 topp4 vssa cap_cmim w=1.14u l=1.14u
xcp4_1 topp4 vssa cap_cmim w=1.14u l=1.14u
xcp4_2 topp4 vssa cap_cmim w=1.14u l=1.14u
xcp4_3 topp4 vssa cap_cmim w=1.14u l=1.14u
xcp4_4 topp4 vssa cap_cmim w=1.14u l=1.14u
xcp4_5 topp4 vssa cap_cmim w=1.14u l=1.14u
xcp4_6 topp4 vssa cap_cmim w=1.14u l=1.14u
xcp4_7 topp4 vssa cap_cmim w=1.14u l=1.14u
xcp4_8 topp4 vssa cap_cmim w=1.14u l=1.14u
xcp4_9 topp4 vssa cap_cmim w=1.14u l=1.14u
xcp4_10 topp4 vssa cap_cmim w=1.14u l=1.14u
xcp4_11 topp4 vssa cap_cmim w=1.14u l=1.14u
xcp4_12 topp4 vssa cap_cmim w=1.14u l=1.14u
xcp4_13 topp4 vssa cap_cmim w=1.14u l=1.14u
xcp4_14 topp4 vssa cap_cmim w=1.14u l=1.14u
xcp4_15 topp4 vssa cap_cmim w=1.14u l=1.14u

* Bit 4, node intn
xmnandn4a offn4 trim4 stackn4 vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandn4b stackn4 trim5b vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandn4c offn4 trim4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnandn4d offn4 trim5b vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmswitchn4 intn offn4 topn4 vdda sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
xmparkn4 topn4 offn4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcn4_0 topn4 vssa cap_cmim w=1.14u l=1.14u
xcn4_1 topn4 vssa cap_cmim w=1.14u l=1.14u
xcn4_2 topn4 vssa cap_cmim w=1.14u l=1.14u
xcn4_3 topn4 vssa cap_cmim w=1.14u l=1.14u
xcn4_4 topn4 vssa cap_cmim w=1.14u l=1.14u
xcn4_5 topn4 vssa cap_cmim w=1.14u l=1.14u
xcn4_6 topn4 vssa cap_cmim w=1.14u l=1.14u
xcn4_7 topn4 vssa cap_cmim w=1.14u l=1.14u
xcn4_8 topn4 vssa cap_cmim w=1.14u l=1.14u
xcn4_9 topn4 vssa cap_cmim w=1.14u l=1.14u
xcn4_10 topn4 vssa cap_cmim w=1.14u l=1.14u
xcn4_11 topn4 vssa cap_cmim w=1.14u l=1.14u
xcn4_12 topn4 vssa cap_cmim w=1.14u l=1.14u
xcn4_13 topn4 vssa cap_cmim w=1.14u l=1.14u
xcn4_14 topn4 vssa cap_cmim w=1.14u l=1.14u
xcn4_15 topn4 vssa cap_cmim w=1.14u l=1.14u

.ends trim

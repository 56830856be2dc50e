* Resistively loaded preamplifier

.subckt preamp vref vssa inp inn nbias outp outn

* Input pair and tail
xmina outn inp tail vssa sg13_lv_nmos w=14.4u l=0.6u ng=4 as=3.816p ad=2.736p ps=23.72u pd=15.92u ; 1.8x the bias device at its L and current density, W*L = 8.6 um2 for offset
xminb outp inn tail vssa sg13_lv_nmos w=14.4u l=0.6u ng=4 as=3.816p ad=2.736p ps=23.72u pd=15.92u ; as above
xmtail tail nbias vssa vssa sg13_lv_nmos w=28.8u l=0.6u ng=8 as=6.552p ad=5.472p ps=39.64u pd=31.84u ; 3.6x the bias reference, 37 uA at tt

* Loads on vref
* The loads return to vref rather than vdda, so the latch input common mode and with it the
* trim weight do not follow the supply.
xrla1 vref la1 vssa rppd w=1u l=7.5u ; seven units against three in the bias resistor, so gain is a resistor ratio
xrla2 la1 la2 vssa rppd w=1u l=7.5u
xrla3 la2 la3 vssa rppd w=1u l=7.5u
xrla4 la3 la4 vssa rppd w=1u l=7.5u
xrla5 la4 la5 vssa rppd w=1u l=7.5u
xrla6 la5 la6 vssa rppd w=1u l=7.5u
xrla7 la6 outn vssa rppd w=1u l=7.5u
xrlb1 vref lb1 vssa rppd w=1u l=7.5u
xrlb2 lb1 lb2 vssa rppd w=1u l=7.5u
xrlb3 lb2 lb3 vssa rppd w=1u l=7.5u
xrlb4 lb3 lb4 vssa rppd w=1u l=7.5u
xrlb5 lb4 lb5 vssa rppd w=1u l=7.5u
xrlb6 lb5 lb6 vssa rppd w=1u l=7.5u
xrlb7 lb6 outp vssa rppd w=1u l=7.5u

.ends preamp

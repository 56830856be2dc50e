* Resistively loaded preamplifier

.subckt preamp rail vssa inp inn nbias outp outn

* Input pair and tail
xmina outn inp tail vssa sg13_lv_nmos w=28.8u l=0.6u ng=8 as=6.552p ad=5.472p ps=39.64u pd=31.84u ; half the bias device's current density at its L, for gm/Id and noise, W*L = 17.3 um2
xminb outp inn tail vssa sg13_lv_nmos w=28.8u l=0.6u ng=8 as=6.552p ad=5.472p ps=39.64u pd=31.84u ; as above
xmtail tail nbias vssa vssa sg13_lv_nmos w=28.8u l=0.6u ng=8 as=6.552p ad=5.472p ps=39.64u pd=31.84u ; 7.2x the bias reference, 37 uA at tt

* Loads on the regulated rail
* The loads return to a rail held at vref rather than to vdda, so the latch overdrive and
* with it the trim weight do not follow the supply.
xrla1 rail la1 vssa rppd w=1u l=7.5u ; seven units against six in the bias resistor, so gain is a resistor ratio
xrla2 la1 la2 vssa rppd w=1u l=7.5u
xrla3 la2 la3 vssa rppd w=1u l=7.5u
xrla4 la3 la4 vssa rppd w=1u l=7.5u
xrla5 la4 la5 vssa rppd w=1u l=7.5u
xrla6 la5 la6 vssa rppd w=1u l=7.5u
xrla7 la6 outn vssa rppd w=1u l=7.5u
xrlb1 rail lb1 vssa rppd w=1u l=7.5u
xrlb2 lb1 lb2 vssa rppd w=1u l=7.5u
xrlb3 lb2 lb3 vssa rppd w=1u l=7.5u
xrlb4 lb3 lb4 vssa rppd w=1u l=7.5u
xrlb5 lb4 lb5 vssa rppd w=1u l=7.5u
xrlb6 lb5 lb6 vssa rppd w=1u l=7.5u
xrlb7 lb6 outp vssa rppd w=1u l=7.5u

* Output capacitors
* The latch's rising clock pulls its pair's sources to ground and kicks both outputs
* down. These capacitors cut that dip to keep the input pair saturated, and still leave
* the outputs above 100 MHz.
xcoutp outp vssa cap_cmim w=4.4u l=4.4u
xcoutn outn vssa cap_cmim w=4.4u l=4.4u

.ends preamp

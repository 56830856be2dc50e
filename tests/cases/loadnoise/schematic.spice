* Comparator with two three-unit load strings and a bias string, as the schematic names them
.subckt preamp rail vssa outp outn
xrla1 rail la1 vssa rppd w=1u l=7.5u
xrla2 la1 la2 vssa rppd w=1u l=7.5u
xrla3 la2 outn vssa rppd w=1u l=7.5u
xrlb1 rail lb1 vssa rppd w=1u l=7.5u
xrlb2 lb1 lb2 vssa rppd w=1u l=7.5u
xrlb3 lb2 outp vssa rppd w=1u l=7.5u
.ends preamp
.subckt bias vssa source
xrb1 source tap1 vssa rppd w=1u l=7.5u
xrb2 tap1 vssa vssa rppd w=1u l=7.5u
.ends bias
.subckt comparator vdda vssa
xpreamp rail vssa outp outn preamp
xbias vssa source bias
.ends comparator

* The same comparator flat, with the renamed devices and nets of an extraction
.subckt comparator vdda vssa
X7 net_3 outn vssa rppd l=7.5u w=1u b=0
X2 rail net_1 vssa rppd l=7.5u w=1u b=0
X9 xbias_source net_9 vssa rppd l=7.5u w=1u b=0
X4 net_4 outp vssa rppd l=7.5u w=1u b=0
X3 net_1 net_3 vssa rppd l=7.5u w=1u b=0
X5 rail net_2 vssa rppd l=7.5u w=1u b=0
X6 net_2 net_4 vssa rppd l=7.5u w=1u b=0
X8 net_9 vssa vssa rppd l=7.5u w=1u b=0
.ends comparator

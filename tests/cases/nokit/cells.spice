* Capacitor DAC half of unit capacitors alone, for the bit weight tests

.subckt units1 top bot
xc top bot unit_cap
.ends units1

.subckt units2 top bot
xa top bot units1
xb top bot units1
.ends units2

.subckt units4 top bot
xa top bot units2
xb top bot units2
.ends units4

.subckt units8 top bot
xa top bot units4
xb top bot units4
.ends units8

.subckt units16 top bot
xa top bot units8
xb top bot units8
.ends units16

.subckt units32 top bot
xa top bot units16
xb top bot units16
.ends units32

.subckt units64 top bot
xa top bot units32
xb top bot units32
.ends units64

.subckt units128 top bot
xa top bot units64
xb top bot units64
.ends units128

.subckt units256 top bot
xa top bot units128
xb top bot units128
.ends units256

.subckt units512 top bot
xa top bot units256
xb top bot units256
.ends units512

.subckt cdac vref vssa top en term b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt
xc9 top p9 units512
xc8 top p8 units256
xc7 top p7 units128
xc6 top p6 units64
xc5 top p5 units32
xc4 top p4 units16
xc3 top p3 units8
xc2 top p2 units4
xc1 top p1 units2
xc0 top p0 units1
xct top pt units1
xcatt top vssa units128
.ends cdac

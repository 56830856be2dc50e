* two-level netlist with known device nets
.subckt inner a y vdd
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a 0 0 sg13_lv_nmos w=1u l=0.13u
.ends inner
.subckt outer in out vdd
x1 in mid vdd inner
x2 mid out vdd
+ inner
.ends outer
xtop a b supply outer
vsupply supply 0 1.2

* Two equal transistors for the session checks

.param vgate=0.6

vdrain1 drain1 0 1.2
vdrain2 drain2 0 1.2
vgate gate 0 {vgate}
xm1 drain1 gate 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 drain2 gate 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.save i(vdrain1) i(vdrain2)

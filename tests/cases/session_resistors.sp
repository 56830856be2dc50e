* Two resistors for the session checks

* drain1 carries vgate / 1 kohm at 27 C, and r1 rises 0.4 % per kelvin
.param vgate=0.6

vgate gate 0 {vgate}
vdrain1 drain1 0 0
vdrain2 drain2 0 0
r1 gate drain1 1k tc1=4m
r2 gate drain2 2k

.save i(vdrain1) i(vdrain2)

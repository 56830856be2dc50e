* Capacitor sections of a made-up kit, for the bit weight tests

* Typical: exact units
.lib cap_typ
.subckt unit_cap plus minus
c1 plus minus 3.6f
.ends unit_cap
.endl cap_typ

* Typical with mismatch: 1 % sigma a unit
.lib cap_typ_mismatch
.subckt unit_cap plus minus
.param draw='agauss(1, 0.01, 1)'
c1 plus minus {3.6f*draw}
.ends unit_cap
.endl cap_typ_mismatch

* Best case, whose mismatch twin draws nothing
.lib cap_bcs
.subckt unit_cap plus minus
c1 plus minus 3.2f
.ends unit_cap
.endl cap_bcs

.lib cap_bcs_mismatch
.subckt unit_cap plus minus
c1 plus minus 3.2f
.ends unit_cap
.endl cap_bcs_mismatch

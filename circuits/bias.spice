* Constant-gm bias

.subckt bias vdda vssa nbias

* Beta multiplier
xmref nbias nbias vssa vssa sg13_lv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pair's L, twice the pair's current density, so pair gm tracks 1/R
xmwide pbias nbias source vssa sg13_lv_nmos w=16u l=0.6u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; K = 4 sets gm = 1/R in strong inversion
xmdiode pbias pbias vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long L keeps the current steady against the supply
xmmirror nbias pbias vdda vdda sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of the diode
xmdec vdda pbias vdda vdda sg13_lv_pmos w=4u l=12u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 550 fF holds vsg through a vdda step, so the trim weight stays put

* Bias resistor, same unit as the preamplifier loads
xrb1 source tap1 vssa rppd w=1u l=7.5u ; 2 kOhm unit, six in series for about 5 uA a branch
xrb2 tap1 tap2 vssa rppd w=1u l=7.5u
xrb3 tap2 tap3 vssa rppd w=1u l=7.5u
xrb4 tap3 tap4 vssa rppd w=1u l=7.5u
xrb5 tap4 tap5 vssa rppd w=1u l=7.5u
xrb6 tap5 vssa vssa rppd w=1u l=7.5u

* Start-up
xmpull sense vssa vdda vdda sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, well under 1 uA
xmsense sense nbias vssa vssa sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sinks about 2 uA once biased, so sense sits near ground
xmkick pbias sense vssa vssa sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls pbias down while the loop is off

.ends bias

* Preamplifier load regulator

.subckt regulator vdda vssa vref nbias rail sense

* Level shift
* Both inputs sit near 1.0 V, too close to a 1.08 V supply for a pair with a diode load,
* so each is moved down one VGS by an equal source follower first.
xmfref shref vref vdda vssa sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; wide, so the shift stays near one threshold
xmfsense shsense sense vdda vssa sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmsinkref shref nbias vssa vssa sg13_lv_nmos w=0.2u l=0.6u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; 1/20 of the bias reference
xmsinksense shsense nbias vssa vssa sg13_lv_nmos w=0.2u l=0.6u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* Error pair and tail
* The tail copies the preamplifier tail, so at balance each side carries the load
* current over the mirror ratio at every corner and temperature, and the rail sits near
* vref despite the low loop gain. The ratio is 21.3 rather than the drawn 24, because the
* pass device sees less drain voltage than the diode.
xmtail tail nbias vssa vssa sg13_lv_nmos w=2.7u l=0.6u as=0.918p ad=0.918p ps=6.08u pd=6.08u ; 2/21.3 of the preamplifier tail
xmref drive shref tail vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsense spare shsense tail vssa sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Mirror into the pass device
xmdiode drive drive vdda vdda sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmspare spare spare vdda vdda sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; equal drain voltage on both sides of the pair
xmpass rail drive vdda vdda sg13_lv_pmos w=72u l=0.5u ng=24 as=14.58p ad=13.68p ps=87.72u pd=81.12u ; 24 times the diode, near weak inversion so 80 mV of drop still saturates it

* Decoupling
xcrail rail vssa cap_cmim w=45u l=45u ; about 3 pF, sets the dominant pole and holds the rail through a supply step

.ends regulator

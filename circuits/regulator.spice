* Preamplifier load regulator

* The pass device leaves saturation with 80 mV across it at 1.08 V and 85 C, so the
* loop gain comes from the error amplifier: a fast pair with a cross-coupled load and
* a slow integrating pair. The 20 pF rail capacitor sets the dominant pole.

.subckt regulator vdda vssa vref nbias rail sense

* Level shift
* Both inputs sit near 1.0 V, too close to a 1.08 V supply for a pair, so each is moved
* down one VGS by an equal source follower first.
xmfref shref vref vdda vssa sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; wide, so the shift stays near one threshold
xmfsense shsense sense vdda vssa sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmsinkref shref nbias vssa vssa sg13_lv_nmos w=0.8u l=0.6u ; 1 uA at tt: at a quarter of that the follower's pole cost about 10 degrees
xmsinksense shsense nbias vssa vssa sg13_lv_nmos w=0.8u l=0.6u

* Fast path: error pair and its tail
xmtail tail nbias vssa vssa sg13_lv_nmos w=16.2u l=0.6u ng=4 ; 21 uA at tt (11 to 35 uA over the corners): the drive diode's share sets the drive node's pole, the loop's second
xmref drive shref tail vssa sg13_lv_nmos w=6u l=1u ng=2 ; wide, near weak inversion, for gm per current
xmsense spare shsense tail vssa sg13_lv_nmos w=6u l=1u ng=2

* Fast path: load
* The spare diode's current is copied 19/20 onto the drive node, so the drive diode
* carries a small share of a side's current at balance, while a change of the pair's
* current reaches it from both sides. Long loads, so the copy holds its ratio.
xmspare spare spare vdda vdda sg13_lv_pmos w=18u l=0.6u ng=20
xmcross drive spare vdda vdda sg13_lv_pmos w=17.1u l=0.6u ng=19 ; 19 of the spare's 20 fingers
xmdiode drive drive vdda vdda sg13_lv_pmos w=9u l=0.2u ng=5 ; fingers of the pass device, 1/12.8 of it
xmpass rail drive vdda vdda sg13_lv_pmos w=115.2u l=0.2u ng=64 ; wide and short: near weak inversion for gm, small gate for the drive node's pole

* Rail capacitor
* Gate oxide, about 12 fF/um2, with the channel in inversion at the rail's 1.0 V; 27 um
* by 10 um fingers keep the channel's resistance near 30 ohms (estimated).
xmcap vssa rail vssa vssa sg13_lv_nmos w=162u l=10u ng=6 ; 20 pF: the dominant pole

* Slow path
* A second pair on the shifted inputs integrates the error on a capacitor to vdda and
* feeds the spare node through a PMOS, so a supply step moves the injector's gate with
* its source. Its unity-gain frequency is far below the loop's, so it adds DC gain and
* cancels the fast path's offset without touching the phase margin.
xmstail stail nbias vssa vssa sg13_lv_nmos w=0.6u l=0.6u ; 0.2 to 1.3 uA over the corners
xmsref slow shref stail vssa sg13_lv_nmos w=4u l=2u ; long, for the output resistance
xmssense sdiode shsense stail vssa sg13_lv_nmos w=4u l=2u
xmsdiode sdiode sdiode vdda vdda sg13_lv_pmos w=1u l=2u
xmsload slow sdiode vdda vdda sg13_lv_pmos w=1u l=2u
xmcslow vdda slow vdda vdda sg13_lv_pmos w=16u l=16u ; integrating capacitor to vdda
xminject spare slow vdda vdda sg13_lv_pmos w=8u l=1u ng=2 ; wide, so slow sits high enough for the pair; 1.8 to 4.1 uA over the corners

.ends regulator

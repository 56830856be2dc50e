Latch pair out of saturation with the drawn wiring
==================================================

Once the converter benches simulated the extracted comparator core, the headroom bench at
ss_cold gave −12.7 mV for the latch input pair, against +48.6 mV on the schematic (`signoff
sim signoff/sar10.toml headroom --corner ss_cold`, extracted and with --schematic).

Cause: the drawn wiring adds about 22 fF to each of outx and outy and 26 fF to each
integration node. The cross-coupled NMOS pair (1 µm) then took longer to pull outx or outy
10 % down once intp or intn had fallen a threshold below them, and the integration node
kept falling meanwhile, until the input pair's drain sat below its saturation voltage at
the end of the integration (−43 mV at ss_cold, the corner with the highest thresholds).

Fix: the cross-coupled NMOS pair is 2 µm wide, in the schematic and in the layout script.
The headroom bench on the extracted core then gives 58.8 mV at ss_cold and at least
116 mV at the other corners (latch pair), and the trim span at ss_cold is 24.8 mV
(`signoff sim signoff/sar10.toml headroom --corner X` and `signoff sim
signoff/comparator.toml trim --corner ss_cold`, extracted, on the tree with the change).

Top-plate switch too weak after the preset
==========================================

The first tracking bench at ss_cold (ss, 1.08 V, -40 C, wcs capacitors) read a sampled
error of 4.1 LSB on every plate group, against the 0.5 LSB limit. The top-plate switches
were 6 um PMOS devices, sized for 1.5 kohm from their small-signal resistance.

Cause: when tracking starts, the bottom switches discharge the preset plates from vref to
the input within about a nanosecond. The top plate cannot follow through its switch, so it
is kicked down by the full step (to -0.22 V in that run) and must recover through the PMOS
in saturation, where the 6 um device carried only about 40 uA. It was still 8 mV short of
vcm at the sampling instant.

Fix: the top-plate switches are 24 um (four fingers), which carry about 160 uA in
saturation at ss_cold and 0.4 kohm once settled. The same bench then read 4e-6 LSB at
ss_cold. An NMOS or a transmission gate would be stronger but was not used, because its
gate held at 0 V would see the top plate's 1.2 V excursion against a 1.08 V supply.

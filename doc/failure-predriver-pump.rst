Predriver nodes pumped by the long enable devices
=================================================

The stress bench at ss_cold (`signoff sim signoff/sar10.toml stress --corner ss_cold`,
schematic) read a peak ratio of 1.76 on the N array's terminating predriver, and later
of 13.1, 9.6 and 4.2 on the predriver stack nodes, with the DAC ramp set by long enable
devices of 3 to 40 um.

Cause: a long MOS device that switches fast sends half of its channel charge into its
drain. With the NMOS enable device on pgate, the fast enable edge at the start of tracking
pushed pgate to -0.82 V, because pgate holds only the driver's gate. Moved to the rail
side, the same charge landed on the stack node between the enable and data devices, which
floats whenever the data device is open. For devices of 18 um and more, ngspice's
quasi-static charge partition then drove that node to -9 V, which no junction clamps.

Fix: each predriver turns its driver on through a 1 um enable device into a MIM capacitor
on the driver's gate, about 20 fF for every 0.15 um of NMOS enable device, so the ramp is
set by the capacitor and the channel charge is a few per cent of the node's. The enable
devices take slow copies of the enable (about 3 ns edges), and the short pull-ups and
pull-downs on the fast enable still float the plates at once. The stack nodes carry a
3.6 fF MIM capacitor each. The predrivers then left the stress ranking's top 40 at
ss_cold (stress bench, same command).

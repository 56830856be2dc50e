MSB plate floating at the first trial
=====================================

With the driver enable ramps first set by the enable devices alone, the N top plate
overshot by about 0.2 V above its settled level at the first trial of an input near full
scale, and the N MSB plate, which should hold 0 V, was lifted by more than half a volt.
This was seen in a probe simulation of the converter at tt during design, not in a
sign-off bench.

Cause: when the drivers are enabled at the first trial, every plate starts from its
sampled input. The nine N plates that go to vref were driven up before the MSB plate's
NMOS driver turned on, so that plate floated with the top plate and both were lifted.
The PMOS enable devices carry a third of the NMOS current, so equal capacitors gave the
NMOS side a three times slower ramp.

Fix: the ramp capacitor on a driver's NMOS gate is a sixth of the one on its PMOS gate,
so a plate that goes to 0 V is grabbed before the plates that rise to vref can lift it.
In the same probe simulation the top plate then settled without overshoot, and the MSB
plate moved by about 0.1 V.

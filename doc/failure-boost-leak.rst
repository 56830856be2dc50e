Leak from the boosted top-plate gate
====================================

At ff, 85 C and 1.08 V the boosted off level of the top-plate switch gate lost most of
its boost within 150 ns, through tens of nanoamperes in the pull-up and the cascoded
pull-down. This was seen in probe simulations of the converter at that crossing during
design, not in a sign-off bench. A stacked pull-up cut the first leak, but its stack node
was charged to the boosted level and then held it against the switched-on gate at 0 V,
1.21 vdda on the stack device (stress bench at ss_cold, `signoff sim signoff/sar10.toml
stress --corner ss_cold`, schematic).

Cause: the pull-up PMOS sees the boost itself, about 0.2 V, as gate-source voltage once the
gate is kicked above vdda, and the minimum-length pull-down leaks through its drain-induced
barrier lowering at ff and 85 C. A node between two stacked PMOS devices is charged to the
boosted level and has no path back to vdda.

Fix: one pull-up device with a 0.6 um channel and a pull-down of 1 um, which leak less. The gate still droops to about vdda over a conversion at ff
and 85 C, which is acceptable because the plates lie within 0.2 V of vcm after the first
trial, and the leak only matters while a plate sits above vdda at the first trial. The
conversions at ff, 85 C and 1.08 V are a row of the configuration (dc_ff_hot_low_supply,
see the README).

Control edges lost in the co-simulation
=======================================

Once the converter benches simulated the extracted comparator core, the stress bench at
tt reported a peak ratio of 1.27 and a top plate at 1.44 V. The trace showed that eval
never rose during the conversion, although the DAC lines and track moved at the same
clock edge: the latch clock stayed low and every decision was 0 (stress bench, `signoff
sim signoff/sar10.toml stress --corner tt`, 1 ns maximum step, extracted core). At a
0.5 ns step the same deck once ran clean and once left dac_p9, dac_p6, dac_p3, dac_p0,
dac_n7, dac_n4 and dac_n1 at 0 V where their reset value is 1 (two runs of the same deck,
the second through the bench), and a run through the bench lost preset and then dac_p0
at 0.25 ns. The schematic core's runs had not shown it.

Cause: the SAR control ran as its RTL in Icarus under ngspice's d_cosim code model, which
cannot abandon a time step. When ngspice rejects a step in which d_cosim posted an output
event, the event is removed with the step, but Icarus has already moved past it and never
posts it again. The event is lost without a message. A larger netlist rejects more steps,
so the extracted core made it frequent.

Fix: the converter benches run the SAR control as ngspice's own XSPICE digital models
(d_and, d_or, d_inverter, d_dff), which are backed up with the analog solution. The
netlist is synthesised from rtl/sar_ctrl.sv by Yosys (rtl/sar_ctrl_gates.ys) and written
as a socket by sar10/gates.py (`make` builds build/sar_ctrl_gates.spice). Every converter
run also checks the control: the latch clock's average over the first decision or the
conversion, and preset, track, eval and all 20 DAC lines at three moments (in preset, at
the first decision, after the conversion). A run that misses is rerun at a smaller step
like one that stopped, and the stress bench checks its trace the same way. The tests
tests/test_socket.py, tests/test_gates.py and the lost-edge cases in tests/test_trim.py
and tests/test_ripple_stress.py cover the socket and the checks.

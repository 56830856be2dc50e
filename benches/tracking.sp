sar10 tracking after a full-scale input step

.include fixture.spice

.control
* Step full scale at the start of tracking R0 = tclk and 45 ns before the sampling
* instant F1 = 2.5 tclk
* The step to -1 V is the worst early case for the P plates, which the preset leaves at
* vref. A late step leaves the top-plate switch a third of the window to recover. Steps
* to +1 V gave the same errors to 0.3 % at every corner early and late (design note
* Sampler and capacitor DAC, Measured figures), so only the step to -1 V is run.
let settle_error_lsb = 0
foreach edge 83.333n 163.333n
  foreach final -1
    let step = 2 * $final
    alterparam vdiff=$final
    alterparam vstep=$&step
    alterparam tstep=$edge
    reset

    * Operating point by a transient from zero
    * Newton and its stepping fail at ff_cold on this deck, as on the converter runs below
    * 0 C (design note Operating point of the converter testbench). The transient gives the
    * same point where Newton converges, so every corner takes it. 300 ns is as long as
    * the converter benches take (design note Simulation time).
    option noopalter
    optran 0 0 0 1n 300n 0

    * Save the inputs, top plates and plate groups
    * Every reset drops the save list, so it is given again for each case.
    save vinp_source vinn_source xsar.topp xsar.topn
    foreach group 9 8 7 6 5 4 3 2 1 0 t
      save xsar.pp$group xsar.pn$group
    end
    tran 0.1n 207.5n

    * Judge each group against the ideal sample
    * Each group is read against its own top plate 1 ns before the sampling
    * instant.
    let lsb = 2.0/1024
    let ideal = v(vinp_source) - v(vinn_source)
    let case_error = 0
    foreach group 9 8 7 6 5 4 3 2 1 0 t
      let error = abs((v(xsar.pp$group) - v(xsar.topp)) - (v(xsar.pn$group) - v(xsar.topn)) - ideal) / lsb
      meas tran settle$group find error at=207.3n
      if settle$group > case_error
        let case_error = settle$group
      end
    end
    echo step to $final V at $edge leaves $&case_error LSB
    if case_error > settle_error_lsb
      let settle_error_lsb = case_error
    end
  end
end
print settle_error_lsb
.endc

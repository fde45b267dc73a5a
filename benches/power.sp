Ourif power with the synthesised controller at transistor level
.include $ROOT/benches/fixture.spice
.include $ROOT/build/synth/ctrl_gates.spice

* STIMULUS
.param amplitude = {0.45 * vref}
VINP inp_src 0 sin({vcm} {amplitude} 1.25meg 0 0 30)
VINN inn_src 0 sin({vcm} {-amplitude} 1.25meg 0 0 30)
VTEST test 0 0

* Average over frame 1, after reset has acted.
* A 1 Tohm shunt on every node leaks under 0.001 LSB a frame. Trapezoidal
* integration at reltol = 1e-3 runs through with the controller on its own
* ammeter. Hazard: in the supply ramp the run stopped at node supply, under
* the trapezoidal rule and gear alike, unless the step is held to 100 ps.
* With the controller behind the core's 1 ohm, with or without decoupling,
* the run stopped on a time step too small at a clock edge.
.options reltol=1e-3 rshunt=1e12
.tran 2n 0.4475u 0 100p uic
.meas tran supply_current avg i(VSUPPLY) from=0.2475u to=0.4475u
.meas tran logic_current avg i(VLOGIC) from=0.2475u to=0.4475u
.meas tran reference_current avg i(VREFERENCE) from=0.2475u to=0.4475u
.meas tran power_uw param = '-1e6 * (vdd * supply_current + vref * reference_current)'
.meas tran logic_uw param = '1e6 * vdd * logic_current'
.meas tran reference_uw param = '-1e6 * vref * reference_current'
.end

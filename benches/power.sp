Ourif power with the synthesised controller at transistor level
.include $ROOT/benches/fixture.spice
.include $ROOT/build/synth/ctrl_gates.spice

* STIMULUS
.param amplitude = {0.45 * vref}
VINP inp_src 0 sin({vcm} {amplitude} 1.25meg 0 0 30)
VINN inn_src 0 sin({vcm} {-amplitude} 1.25meg 0 0 30)
VTEST test 0 0

* Average over frame 1, after reset has acted.
* A 1 Tohm shunt on every node helps the operating point converge; it leaks
* under 0.001 LSB a frame. With the gate-level controller the supply node
* stopped on a time step too small at reltol = 2e-3, and without decoupling
* also at 1e-3 with either integration method. The bench supply therefore
* has 100 pF of decoupling, as a board supply would; it does not change the
* average current over the frame.
CDECOUPLE supply 0 100p
.options reltol=1e-3 rshunt=1e12
.tran 2n 0.41u
.meas tran supply_current avg i(VSUPPLY) from=0.21u to=0.41u
.meas tran reference_current avg i(VREFERENCE) from=0.21u to=0.41u
.meas tran power_uw param = '-1e6 * (vdd * supply_current + vref * reference_current)'
.end

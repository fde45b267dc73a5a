Ourif power with the synthesised controller at transistor level
.include $ROOT/benches/fixture.spice
.include $ROOT/build/synth/ctrl_gates.spice

* STIMULUS
.param amplitude = {0.45 * vref}
VINP inp_src 0 sin({vcm} {amplitude} 1.25meg 0 0 30)
VINN inn_src 0 sin({vcm} {-amplitude} 1.25meg 0 0 30)
VTEST test 0 0

* Average over frames 1 and 2, after reset has acted.
* A 1 Tohm shunt on every node lets the operating point converge at ss_cold
* and keeps ff_hot off a time-step failure; it leaks under 0.001 LSB a frame.
.options reltol=2e-3 rshunt=1e12
.tran 2n 0.61u
.meas tran supply_current avg i(VSUPPLY) from=0.21u to=0.61u
.meas tran reference_current avg i(VREFERENCE) from=0.21u to=0.61u
.meas tran power_uw param = '-1e6 * (vdd * supply_current + vref * reference_current)'
.end

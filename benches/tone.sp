Ourif filter-mode tone at 1.25 MHz
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/rtl_controller.spice

* STIMULUS
.param amplitude = {0.45 * vref}
VINP inp_src 0 sin({vcm} {amplitude} 1.25meg 0 0 30)
VINN inn_src 0 sin({vcm} {-amplitude} 1.25meg 0 0 30)
VTEST test 0 0

* Gear integration and a 1 Tohm shunt on every node keep the run off the
* time-step failures that trapezoidal runs met at every corner; the shunt
* leaks under 0.001 LSB a frame. At reltol = 5e-3 the tone codes at tt are
* those of a 1e-4 reference run, with 28% fewer iterations than at 2e-3;
* 1e-2 stopped on a time step too small.
.options method=gear reltol=5e-3 rshunt=1e12
.tran 2n 1.40u uic
.include $ROOT/benches/record.spice

* CORE POWER
* Over frame 5, from 1.0475 to 1.2475 us, with the selects driven by the bridges,
* which draw nothing from VDD. The routed controller's power comes from the
* power sweep.
.csparam supply_volts = {vdd}
.csparam reference_volts = {vref}
.control
meas tran core_supply_current avg i(vsupply) from=1.0475u to=1.2475u
meas tran core_reference_current avg i(vreference) from=1.0475u to=1.2475u
let core_power_uw = -1e6 * (supply_volts * core_supply_current + reference_volts * core_reference_current)
echo "core_power_uw = $&core_power_uw"
.endc
.end

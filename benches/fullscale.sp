Ourif test-mode codes near full scale of both signs
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/rtl_controller.spice

* STIMULUS
* Test mode from reset: +60.5 LSB for frames 0 to 3, then -60.5 LSB for
* frames 4 to 7, so each CDAC converts each sign twice. The levels sit at bin
* centres (codes 124 and 3), so a code read one off means an error under
* 1.5 LSB and two off means at least 1.5 LSB.
.param level = {60.5 * vref / 128}
VINP inp_src 0 pwl(0 {vcm + level} 0.8575u {vcm + level} 0.8775u {vcm - level})
VINN inn_src 0 pwl(0 {vcm - level} 0.8575u {vcm - level} 0.8775u {vcm + level})
VTEST test 0 {vdd}

* Gear integration and a 1 Tohm shunt on every node keep the run off the
* time-step failures that trapezoidal runs met at every corner; the shunt
* leaks under 0.001 LSB a frame. At reltol = 5e-3 the tone codes at tt are
* those of a 1e-4 reference run, with 28% fewer iterations than at 2e-3;
* 1e-2 stopped on a time step too small.
.options method=gear reltol=5e-3 rshunt=1e12
.tran 2n 1.7975u uic
.include $ROOT/benches/record.spice
.end

Ourif filter-mode gain against test-mode gain on slow ramps
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/rtl_controller.spice

* STIMULUS
* Test mode from reset, so frames 0 to 6 give test-mode codes, then filter
* mode from frame 7. CH is at rest when frame 7 starts, so its code and every
* one after it are valid, and frames 7 to 12 give filter-mode codes. Each ramp
* spans -43.75 to +43.75 LSB in 5 frames. Its 17.5 LSB a frame puts the
* quantisation error of neighbouring codes in opposite directions, so it
* nearly cancels in the slope instead of tilting it.
.param span = {43.75 * vref / 128}
VINP inp_src 0 pwl(0 {vcm - span} 0.2425u {vcm - span} 1.2425u {vcm + span} 1.2875u {vcm + span}
+ 1.3375u {vcm - span} 1.4475u {vcm - span} 2.4475u {vcm + span} 2.7975u {vcm + span})
VINN inn_src 0 pwl(0 {vcm + span} 0.2425u {vcm + span} 1.2425u {vcm - span} 1.2875u {vcm - span}
+ 1.3375u {vcm + span} 1.4475u {vcm + span} 2.4475u {vcm - span} 2.7975u {vcm - span})
VTEST test 0 pwl(0 {vdd} 1.3375u {vdd} 1.3376u 0)

* Gear integration and a 1 Tohm shunt on every node keep the run off the
* time-step failures that trapezoidal runs met at every corner; the shunt
* leaks under 0.001 LSB a frame. At reltol = 5e-3 the tone codes at tt are
* those of a 1e-4 reference run, with 28% fewer iterations than at 2e-3;
* 1e-2 stopped on a time step too small.
* Hazard: at the default vntol this deck stopped at tt and ss_cold on a time
* step too small during a test-mode decision, with NaN node voltages at the
* last Newton iterate. The stops move with rounding-level changes to any
* tolerance; vntol = 10 uV, under reltol's 3 mV at the top plates, ran every
* corner.
.options method=gear reltol=5e-3 rshunt=1e12 vntol=1e-5
.tran 2n 2.7975u uic
.include $ROOT/benches/record.spice
.end

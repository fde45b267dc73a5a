Ourif rejection of a full-scale 5 MHz tone
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/rtl_controller.spice

* STIMULUS
* A DC level from reset, then the tone on it from the start of frame 2 at the
* given phase. CH starts at rest, so frames 0 and 1 give the reference codes
* of A and B. Frames 5 and 6 give their tone codes, three frames after the
* start, where the transient of the IIR is under 0.05 LSB at every phase.
* The DC level is half an LSB, a bin centre. At zero input the first decision
* of each reference frame started from about 30 uV, regenerated slowly, and
* ff_hot stopped there on a time step too small; a reference on a code edge
* may also read either code.
.param start = 447.5n
.param amplitude = {0.5 * vref}
.param level = {0.5 * vref / 128}
BINP inp_src 0 V = {vcm + level} + (time > {start} ? {amplitude} * sin(2 * pi * 5e6 * (time - {start}) + {phase} * pi / 180) : 0)
BINN inn_src 0 V = {vcm - level} - (time > {start} ? {amplitude} * sin(2 * pi * 5e6 * (time - {start}) + {phase} * pi / 180) : 0)
VTEST test 0 0

* Gear integration and a 1 Tohm shunt on every node keep the run off the
* time-step failures that trapezoidal runs met at every corner; the shunt
* leaks under 0.001 LSB a frame. At reltol = 5e-3 the tone codes at tt are
* those of a 1e-4 reference run, with 28% fewer iterations than at 2e-3;
* 1e-2 stopped on a time step too small.
.options method=gear reltol=5e-3 rshunt=1e12
.tran 2n 1.5975u uic
.include $ROOT/benches/record.spice
.end

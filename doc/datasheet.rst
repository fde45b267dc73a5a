Ourif datasheet
===============

Ourif is a 7-bit, 5 MS/s SAR ADC for one I or Q baseband channel of a
low-power 2.4 GHz receiver, on IHP SG13G2 with sg13_lv devices at 1.2 V. Its
capacitor DAC also filters: sixteen samples taken at 80 MHz land on the units
of one CDAC, each bank of four shares charge with a history capacitor, and
the held charge is the output of

  H(z) = (1/48) (z^-1 + ... + z^-16) / (1 - (2/3) z^-4)

with a DC gain of 1 and a zero at every multiple of 5 MHz. Two interleaved
CDACs sample and convert in turn. A test pin makes all 64 units sample at
once with no history share, so that the plain SAR can be read from a DC
staircase.

Operating conditions
--------------------

=================== ======================================================
Quantity            Value
=================== ======================================================
Supply (VDD)        1.14 V to 1.26 V, 1.2 V typical
Temperature         -40 C to 85 C
Clock (CLK)         80 MHz, 50% duty
Reference (VREF)    1.0 V from the bench
Input               2.0 Vpp differential full scale about 0.6 V, 1 LSB = 15.6 mV
Output rate         5 MS/s, DOUT[6:0] offset binary with DVALID
=================== ======================================================

Ports
-----

======== ========= ============================================================
Port     Direction Function
======== ========= ============================================================
INP, INN input     Differential input, 0.1 V to 1.1 V each about 0.6 V
VREF     input     1.0 V reference: DAC high level, top-plate reset, CH plate
CLK      input     80 MHz clock
RST_N    input     Asynchronous reset, active low
TEST     input     Test mode: all 64 units sample at once, no history share
DOUT     output    Code, 7 bits, offset binary, mid scale 64
DVALID   output    High for one clock with each new valid code
VDD, VSS supply    1.2 V (1.14 V to 1.26 V)
======== ========= ============================================================

The filter starts at rest after reset and after every change into filter
mode: the history capacitors are held at VREF until the first bank shares.
DVALID first rises in clock 10 of frame 1, with the code of frame 0, which
begins at the fourth rising CLK edge after reset. Every code from then on is
valid and follows H(z) from zero initial state, so the first codes carry the
filter's start-up (a DC input reads 0.599, 0.921, 0.984 and 0.997 of its
value in the first four codes).

Results
-------

The figures come from one clean-clone run of ``.ci/run`` with an empty HOME
(``signoff run`` on signoff/ourif.toml and signoff/cdac_array.toml) of commit
3ceddcd, which we call the CI run below, except where a row names a sweep or
another run.
Transistor figures simulate the leaf schematics with the PDK's junction
areas and estimated local wire loads, and the extracted netlist of the drawn
array. Model figures run the real-number model with the parameters of block
simulations of the same corner in the same run.

Specification rows:

======================= ====================== ============ ============ ============ =====================================
Row                     Limit                  tt           ss_cold      ff_hot       Source
======================= ====================== ============ ============ ============ =====================================
rejection_5mhz          at least 24 dB         36.1 dB      36.1 dB      30.1 dB      transistors, extracted array, worst
                                                                                      of four phases on a DC level of
                                                                                      +0.5 LSB, CI run
gain_match              within 3%              +1.62%       +1.31%       +2.15%       transistors, gain bench, CI run
function_corners        at most 5 LSB          1.29 LSB     1.07 LSB     2.07 LSB     transistors, gain bench, CI run
offset                  at most 1 LSB          0.62 LSB     0.50 LSB     0.76 LSB     transistors, offset sweep on commit
                                                            (8 samples)  (8 samples)  087e3c0, before the controller's
                                                                                      restructure; not in CI
offset_stretch          at most 0.5 LSB        0.62 LSB,    0.50 LSB     0.76 LSB,    the same sweep; printed, gates
                        (stretch)              missed       (8 samples)  missed       nothing
power                   at most 300 uW         missed:                                transistors with the routed
                                               291.9 uW                               controller on its own ammeter;
                                               without the                            power sweep on commit 96ac2d5
                                               controller's                           with the deck's 100 ps step,
                                               routed                                 outside CI; the routed wires
                                               wires, about                           are not in the deck, and their
                                               317 uW with                            25 uW is an estimate from about
                                               them (about                            2.54 pF of wire, not simulated
                                               25 uW)
function_typical        at most 3 LSB          0.77 LSB                               transistors, tone bench, CI run
attenuation_9_11mhz     at least 31 dB         34.18 dB     34.28 dB     34.09 dB     model, extracted ratios, five
                                                                                      mismatch seeds, CI run
attenuation_4_6mhz      at least 21 dB         22.63 dB     22.64 dB     22.62 dB     model, CI run
sndr_test_mode          at least 40 dB         43.73 dB     43.68 dB     43.50 dB     model, 512 coherent codes, CI run
model_agreement         at most 0.5 LSB        0.71 LSB,    0.76 LSB,    1.00 LSB,    model against transistors, agree
                                               missed       missed       missed       bench from rest, CI run
logic_bench             0 failures             0 of 140                               controller around the ideal model,
                                               checks                                 CI run
logic_reset             0 unknown outputs      0                                      Icarus, RTL and routed gates, CI run
flow_route              0 violations           0                                      stock OpenROAD flow, CI run
flow_setup_slow         at least 0 ns          +0.353 ns                              routed, slow Liberty, 5% derate
flow_hold_slow          at least 0 ns          +0.329 ns                              routed, slow Liberty, 5% derate
flow_setup_fast         at least 0 ns          +0.051 ns                              routed, fast Liberty, 5% derate
flow_hold_fast          at least 0 ns          +0.137 ns                              routed, fast Liberty, 5% derate
======================= ====================== ============ ============ ============ =====================================

The flow rows sit at the tt column because the flow times its own Liberty
corners (slow: ss, 1.08 V, 125 C; fast: ff, 1.32 V, -40 C) in one run.

Rows of the project's own, from the CI run except where named:

======================= ====================== ============ ============ ============ =====================================
Row                     Limit                  tt           ss_cold      ff_hot       Source
======================= ====================== ============ ============ ============ =====================================
history_ratio_low,      1.94 to 2.06           1.9878 to    2.0101 to    1.9729 to    transistors, extracted array in
history_ratio_high                             2.0137       2.0336       2.0008       its half, ratio bench
share_residual          at most 1e-3           7.5e-8       1.0e-4       2.6e-6       transistors, share bench
select_margin_en        at least 0.5 ns        1.32 ns      1.37 ns      1.28 ns      transistors, phase_margin bench
select_margin_hold      at least 0.5 ns        1.25 ns      1.33 ns      1.23 ns      transistors, phase_margin bench
top_before_share        at least 0.5 ns        1.40 ns      1.57 ns      1.33 ns      transistors, phase_margin bench
phase_glitch            at most 0.1 V          0.4 mV       9.4 mV       0.5 mV       transistors, phase_margin bench
neighbour_kick          at most 0.1 LSB        0.011 LSB    0.008 LSB    0.006 LSB    transistors, kick bench
comparator_decision     at most 2 ns           1.36 ns      1.75 ns      1.29 ns      transistors, comparator bench
comparator_input_kick   at most 100 mV         49 mV        56 mV        1 mV         transistors, comparator bench
frontend_offset         at most 1 LSB          0.53 LSB     0.43 LSB     0.64 LSB     transistors, front end, 20 samples,
                                                                                      \|mean\| + 3 sigma
test_offset_nominal     within 0.5 LSB         +0.30 LSB    +0.08 LSB    +0.41 LSB    transistors, gain bench, CI run
fullscale_leakage       at most 1.5 LSB                                  1.0 LSB      transistors, ff_hot at 1.14 V
ph1d_margin_slow        at least 0 ns          +0.577 ns                              routed, slow Liberty, against
                                                                                      D - 0.5 ns with the bounds' D of
                                                                                      2.62 ns (2.65 ns in the cell)
ph1d_margin_fast        at least 0 ns          +0.051 ns                              routed, fast Liberty, against
                                                                                      D - 0.5 ns with the bounds' D of
                                                                                      1.20 ns (1.22 ns in the cell)
core_power              at most 136 uW         129.2 uW                               transistors, tone bench, selects
                                                                                      from the bridges
======================= ====================== ============ ============ ============ =====================================

The drawn array's own configuration (signoff/cdac_array.toml, extracted
layout) ended SIGNOFF PASS in the CI run: DRC clean, LVS match, worst
deviation of the history ratio from 2 of 0.72%, 1.57% and 1.47% at tt,
ss_cold and ff_hot (at most 3%), 0.63% to 0.80% over 20 mismatch samples at
tt, and twin coupling of 0.107%, 0.101% and 0.115% (at most 0.3%), 54.4 aF a
unit (at most 78 aF).

The model bench also prints its block parameters, every one from the CI run:

======================================= ============ ============ ============
Parameter                               tt           ss_cold      ff_hot
======================================= ============ ============ ============
PH1D delay D                            1.78 ns      1.90 ns      1.75 ns
Extracted C_H,total / C_bank,total      2.016-2.046  2.022-2.050  2.009-2.042
Sampling-gate gain term                 +1.45%       +1.05%       +1.88%
Comparator offset, nominal              -0.06 LSB    -0.06 LSB    -0.06 LSB
Comparator noise (estimate, .noise)     139 uV       114 uV       162 uV
kT/C at the output (estimate, .noise)   22 uV        20 uV        41 uV
======================================= ============ ============ ============

Not met or not run in CI, each with its reason in signoff/pending:
model_agreement (the model misses a gain of 1.7% to 3.1% that the transistors
show), power (missed once the controller's routed wires, about 25 uW, are
added to the 291.9 uW of its sweep; core_power guards the core's part in CI),
and offset (a sweep whose last run predates the controller's restructure).

Figures
-------

.. image:: response.png

The model's magnitude response against the ideal H(z), at the worst input
phase of every frequency (a quadrature pair of tones), for both CDACs and
five mismatch seeds at each corner. The model takes the block parameters of
the clean-clone CI run of commit 3ceddcd. The response is drawn on the held differential before
quantisation. The zeros above 20 MHz fill to about -36 dB because the node
parasitics of the drawn array differ by up to 26 fF between nodes, which
makes the FIR taps unequal. The rows judge only the 4 to 6 and 9 to 11 MHz
bands.

.. image:: tone.png

The tone bench (1.25 MHz at 0.9 of full scale in filter mode) on the
transistors with the extracted array at tt, the clean-clone CI run of commit 3ceddcd: the six codes
of frames 0 to 5 from rest against the ideal H(z) from zero initial state,
applied to the input at the run's own sampling edges.

.. image:: offset.png

Test-mode offset of the whole core over fixed-seed mismatch samples (the
signed offset of the CDAC with the larger magnitude), from the offset sweep
on commit 087e3c0, before the controller was restructured for the flow: all
20 samples at tt, 8 at ss_cold and 8 at ff_hot. The lines mark the 1 LSB
limit.

.. image:: cdac_array.png

One half's cdac_array as drawn (CDAC A and B of 64 units each, CH of 32
units, the trim and a ring of dummies), 18,191 um^2 with the node buses,
made from the built GDS by scripts/layout_png.py.

The plots are drawn by scripts/datasheet_plots.py (``make datasheet-plots``)
from the run folders of the run named under each.

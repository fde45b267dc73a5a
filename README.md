# Ourif

Ourif is a 7-bit, 5 MS/s filtering SAR ADC for one I or Q baseband channel of a low-power 2.4 GHz receiver, on IHP SG13G2 with sg13_lv devices at 1.2 V. Its capacitor DAC is also a discrete-time FIR and IIR filter: sixteen samples taken at 80 MHz land on the units of one CDAC, each bank of four samples shares charge with a history capacitor CH, and the held charge is the output of

    H(z) = (1/48) (z^-1 + ... + z^-16) / (1 - (2/3) z^-4)

with a DC gain of 1 and a zero at every multiple of 5 MHz. Two interleaved CDACs sample and convert in turn. CH is held at VREF from reset until the first bank shares, and again after every test-mode frame, so the filter starts at rest and its first code is valid. A test pin makes all 64 units sample at once with no history share, so the plain SAR can be read from a DC staircase.

```
            +------------------- cdac_half P -------------------+
 INP --1k-->| 40 slot cells (sample TG, share TG, driver)       |--TA/TB--iso--+
            | cdac_array: CDAC A 64u, CDAC B 64u, CH 32u, trim  |              |
            +---------------------------------------------------+              v
            +------------------- cdac_half N -------------------+        +-----------+   +----------+
 INN --1k-->|                      (same)                       |--iso-->| strongarm |-->| sr_latch |--DEC--+
            +---------------------------------------------------+        +-----------+   +----------+       |
                  ^ sample, share, top, iso gates      ^ 96 driver lines       ^ PH2                         |
            +-----------------------------+            |                      |                             v
 CLK ------>| phase_gen: nonoverlap (PH1D,|------------+----------------------+               +--------------------+
            | PH2) and 45 phase gates     |<--- 84 EN and HOLD selects, REST ----------------| ourif_ctrl (RTL)   |--> DOUT[6:0], DVALID
            +-----------------------------+                                                  +--------------------+
```

The design is described in [doc/architecture.rst](doc/architecture.rst), its review in [doc/design_review.rst](doc/design_review.rst), and the failures met on the way in [doc/design_notes.rst](doc/design_notes.rst).

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), holds the same tables with its plots. Every figure below comes from one clean-clone run of `.ci/run` with an empty HOME (`signoff run` on `signoff/ourif.toml` and `signoff/cdac_array.toml`) of commit 3ceddcd, the CI run below, except where a row names a sweep or another run. Transistor figures simulate the leaf schematics with the PDK's junction areas and estimated local wire loads, and the extracted netlist of the drawn array. Model figures run the real-number model with the parameters of block simulations of the same corner in the same run. Everything that is not met or not run is listed, with its reason, in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| rejection_5mhz | at least 24 dB | 36.1 dB | 36.1 dB | 30.1 dB | transistors, extracted array, worst of four phases on a DC level of +0.5 LSB, CI run; 36.1 dB is no code moved, 30.1 dB one code |
| gain_match | within 3% | +1.62% | +1.31% | +2.15% | transistors, gain bench, CI run |
| function_corners | at most 5 LSB | 1.29 LSB | 1.07 LSB | 2.07 LSB | the same |
| offset | at most 1 LSB | 0.62 LSB | 0.50 LSB (8 samples) | 0.76 LSB (8 samples) | transistors, offset sweep on commit 087e3c0, before the controller's restructure, not in CI |
| offset_stretch | at most 0.5 LSB (stretch) | 0.62 LSB, missed | 0.50 LSB (8 samples) | 0.76 LSB (8 samples), missed | the same sweep |
| power | at most 300 uW | missed: 291.9 uW without the controller's routed wires, about 317 uW with them (about 25 uW) | | | transistors with the routed controller on its own ammeter: 163.6 uW controller, 110.3 uW core from VDD, 18.1 uW from VREF; power sweep on commit 96ac2d5 with the deck's 100 ps largest step, outside CI; the routed wires are not in the deck, and their 25 uW is an estimate from about 2.54 pF of wire, not simulated |
| function_typical | at most 3 LSB | 0.77 LSB | | | transistors, tone bench from rest, CI run |
| attenuation_9_11mhz | at least 31 dB | 34.18 dB | 34.28 dB | 34.09 dB | model, extracted ratios, five mismatch seeds, CI run |
| attenuation_4_6mhz | at least 21 dB | 22.63 dB | 22.64 dB | 22.62 dB | model, CI run |
| sndr_test_mode | at least 40 dB | 43.73 dB | 43.68 dB | 43.50 dB | model, 512 coherent codes, CI run |
| model_agreement | at most 0.5 LSB | 0.71 LSB, missed | 0.76 LSB, missed | 1.00 LSB, missed | model against transistors, agree bench from rest, CI run |
| logic_bench | 0 failures | 0 of 140 checks | | | controller around the ideal model, first codes from rest, CI run |
| logic_reset | 0 unknown outputs | 0 | | | Icarus, RTL and routed gates, CI run |
| flow_route | 0 violations | 0 | | | stock OpenROAD flow, CI run |
| flow_setup_slow, flow_hold_slow | at least 0 ns | +0.353 ns, +0.329 ns | | | routed, slow Liberty (ss, 1.08 V, 125 C), 5% derate |
| flow_setup_fast, flow_hold_fast | at least 0 ns | +0.051 ns, +0.137 ns | | | routed, fast Liberty (ff, 1.32 V, -40 C), 5% derate |

Rows of the project's own, from the CI run except where named:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| history_ratio_low, history_ratio_high | 1.94 to 2.06 | 1.9878 to 2.0137 | 2.0101 to 2.0336 | 1.9729 to 2.0008 | ratio |
| share_residual | at most 1e-3 | 7.5e-8 | 1.0e-4 | 2.6e-6 | share |
| select_margin_en | at least 0.5 ns | 1.32 ns | 1.37 ns | 1.28 ns | phase_margin |
| select_margin_hold | at least 0.5 ns | 1.25 ns | 1.33 ns | 1.23 ns | phase_margin |
| top_before_share | at least 0.5 ns | 1.40 ns | 1.57 ns | 1.33 ns | phase_margin |
| phase_glitch | at most 0.1 V | 0.4 mV | 9.4 mV | 0.5 mV | phase_margin |
| neighbour_kick | at most 0.1 LSB | 0.011 LSB | 0.008 LSB | 0.006 LSB | kick |
| comparator_decision | at most 2 ns | 1.36 ns | 1.75 ns | 1.29 ns | comparator |
| comparator_input_kick | at most 100 mV above VDD | 49 mV | 56 mV | 1 mV | comparator |
| frontend_offset | at most 1 LSB, \|mean\| + 3 sigma of 20 samples | 0.53 LSB | 0.43 LSB | 0.64 LSB | frontend |
| test_offset_nominal | within 0.5 LSB | +0.30 LSB | +0.08 LSB | +0.41 LSB | gain |
| fullscale_leakage | at most 1.5 LSB | | | 1.0 LSB at 1.14 V | fullscale |
| ph1d_margin_slow | at least 0 ns | +0.577 ns | | | flow, against D - 0.5 ns with the bounds' D of 2.62 ns (2.65 ns in the present cell) |
| ph1d_margin_fast | at least 0 ns | +0.051 ns | | | flow, against D - 0.5 ns with the bounds' D of 1.20 ns (1.22 ns in the present cell) |
| core_power | at most 136 uW | 129.2 uW | | | tone, selects from the bridges; guards the core's part of the power row |

The model bench also prints its block parameters (CI run): D of 1.78, 1.90 and 1.75 ns, an extracted C_H,total / C_bank,total of 2.009 to 2.050, a sampling-gate gain term of +1.45%, +1.05% and +1.88%, a nominal comparator offset of -0.06 LSB at each corner, comparator noise of 139, 114 and 162 uV and kT/C at the output of 22, 20 and 41 uV at tt, ss_cold and ff_hot. Both noise figures are estimates from .noise, because ngspice has no periodic noise analysis.

The block rows were also run once at nine crossed corners (slow and fast MOS at the other temperature and supply, skewed MOS, passives against transistors) with `make crossings`, outside CI, on commit 45ca312 (wider share gates, re-centred trim). Every row holds there; the results and the comparator change that they led to are in [doc/crossings.rst](doc/crossings.rst).

Offset samples in LSB, test mode on the whole core, each bisected to a 0.125 LSB bracket whose both codes were simulated (`signoff sim sweeps/ourif.toml offset --corner tt -j 4`, the same with `--corner ss_cold`, and `--corner ff_hot --samples 8 -j 8`, commit 087e3c0, gear at reltol = 2e-3, extracted array), are in `doc/data/offset_samples.csv`. Every run took 8.5 frames and about 27 CPU-minutes. The ss_cold sweep was stopped after its eighth sample, and ff_hot was run for 8 samples. |mean| + 3 sigma of the signed worst of A and B is -0.620 LSB at tt, -0.500 LSB over the 8 ss_cold samples and -0.757 LSB over the 8 ff_hot samples.

Planted faults, each a patch that `signoff run` applies to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| share_gate_phase | the 4-unit share gate's PMOS takes HG instead of HGB | share_residual |
| driver_width_typo | the 4-unit slot cell's pull-down driver typed 60u wide instead of 0.6u | attenuation_4_6mhz, a model row (19.0, 19.2 and 18.6 dB at tt, ss_cold and ff_hot, signoff sim on a copy) |
| share_gate_minimum | the 4-unit share gate left at the symbol's 0.15/0.13 um | missed, listed in `signoff/pending` |
| trim_tab_open | the via from the trim to the CHB spine left out (layout) | history_ratio_low |
| top_strap_cut | a TopMetal1 strap cut short (layout) | LVS of signoff/cdac_array.toml |
| test_hold_late | the test-mode HOLD select one clock late (logic) | the controller testbench |

The logic bench also catches four slips planted by the tests (a select one clock late, A and B iso switches swapped, two output bits swapped, DVALID one frame early).

## Drawn array

One half's `cdac_array` (CDAC A and B of 64 units each, CH of 32 units, the trim and a ring of dummies) is drawn by the Magic script `layout/cdac_array.tcl`, and `make` writes `build/gds/cdac_array.gds` from it. Each unit of A sits beside its twin in B, CH is spread symmetrically, and a grounded Metal5 grid shields the twins. The floorplan is described in the architecture notes. The block has a configuration of its own, `signoff/cdac_array.toml`, of kind analog: the kit's DRC deck, Magic and netgen LVS against `xschem/cdac_array.sch`, and two benches on the extracted netlist. Every whole-core and block bench of `signoff/ourif.toml` takes the extracted array.

![cdac_array layout](doc/cdac_array.png)

The image is made by `scripts/layout_png.py` from the built GDS (`make layout-png`). The area is 18,191 um^2 with the node buses.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| history_ratio (worst deviation of C_H,total / C_bank,total from 2) | at most 3% | 0.72% | 1.57% | 1.47% | extracted array in its half |
| history_ratio_mismatch (20 fixed-seed samples, every sample) | at most 3% | 0.63% to 0.80% | | | same, tt only |
| twin_coupling (to the other CDAC's nodes and top plate, over the node) | at most 0.3% | 0.107% | 0.101% | 0.115% | extracted array alone |
| twin_coupling_unit | at most 78 aF | 54.4 aF | 54.4 aF | 54.4 aF | extracted array alone |

DRC finds no error, LVS matches, and the planted layout fault (a TopMetal1 strap cut short, `tests/faults/top_strap_cut.patch`) fails LVS. A second layout fault, the via from the trim to the CHB spine left out (`tests/faults/trim_tab_open.patch`), is caught by history_ratio_low in the whole-core configuration.

The units bench prints every node's capacitance, each bank's and CH's total with every other port held, and their ratio. The model bench measures its own capacitances of the extracted array in its half with the slot cells, at each corner. At tt the extracted array alone gives (clean-clone CI run of commit 95fbc68, `signoff run signoff/cdac_array.toml`, extracted layout):

| Quantity | Figure |
|---|---|
| CH total (32 units and the trim) | 983.2 fF |
| Bank totals, A0 to A3 | 475.0, 471.6, 471.9, 477.4 fF |
| Bank totals, B0 to B3 | 475.0, 472.9, 472.0, 478.8 fF |
| Per unit, banks and CH | 29.5 to 29.9 fF, 30.7 fF |
| C_H / C_bank of the array alone | 2.053 to 2.085 |

The array alone reads above 2 because the trim also covers the share-gate junctions on CHB, which sit in the slot cells.

## Running it

Two commands, from a fresh clone:

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages, builds netlists, RTL and gates from source, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make test` | builds what the tests read (as `make all`, if not built yet) and runs the tests (measurement and model scripts with known answers, the model against the ideal H(z), the controller's self-checking and reset testbenches on RTL and routed gates, the logic bench with its planted slips) |

The project needs these tools, which come with the machine image: the PDK in `$PDK_ROOT` (ihp-sg13g2), ngspice 45 with the sources of its Verilator shim, xschem, Magic, Icarus Verilog, Verilator, Yosys, OpenROAD with the stock flow scripts in `$FLOW_HOME` (platform ihp-sg13g2) and `signoff`, and KLayout's Python module (`$PYTHON_EXE`) for the layout image. matplotlib, in `requirements.txt`, draws the datasheet's plots. `signoff` is the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

`make all` builds the leaf netlists (`build/netlist`), the array's GDS (`build/gds`), the cosimulation controller (`build/rtl`), the controller through the stock OpenROAD flow (`build/flow`, about 5 minutes on 3 cores), its routed netlist as gates (`build/synth`) and the real-number model under Verilator (`build/model`). `make datasheet-plots RUNS=... LABEL=...` draws the datasheet's plots from the run folders of a sign-off run. While designing, one bench runs at one corner with `signoff sim signoff/ourif.toml BENCH --corner tt`.

## CI time

The machine has 8 cores (`nproc` gives 8), and `signoff run` spreads the runs over them. Every whole-core run is a transient of the full core (about 900 PSP transistors, the extracted array, the controller through 193 bridges) with gear integration at reltol = 5e-3, started with uic as the supplies ramp up from zero. The filter starts at rest, so each whole-core deck is only as long as its figures need: tone 7.0 frames, gain 14.0, agree 14.9, reject5m 8.0 and fullscale 9.0 (frames of 200 ns). The table gives each run's CPU time in the clean-clone run of commit 3ceddcd, read from `ps` every 20 s while it ran, with nothing else on the machine. Every run is one ngspice thread.

| Stage or bench | Runs in CI | CPU a run |
|---|---|---|
| `make all` (netlists, layout, controller through the flow on 3 cores and as a Verilator library, model under Verilator) | 1 | about 5 min wall |
| `make test` | 174 tests | 84 s wall |
| reject5m | 12 (4 phases, 3 corners) | 10.3 to 11.3 min |
| agree | 3 | 17.8 to 19.9 min, the model's runs included |
| gain | 3 | 15.5 to 17.8 min |
| tone | 1 | 9.1 min |
| fullscale | 1 | 10.2 min |
| frontend | 60 samples (one search each) | under 0.5 min each, about 6 min in all |
| kick, model, phase_margin, ratio, share, comparator | 3 each | under 2 min each |
| flow (retiming at three Liberty corners), logic_bench, logic_reset | 1 each | a few CPU-minutes |
| faults (share bench, model bench, ratio bench with the layout rebuilt, controller testbench) | 5 | 128 s wall |
| signoff/cdac_array.toml whole (DRC, LVS, extraction, benches, fault) | 1 | about 1 min |

The run of 3ceddcd was made in a fresh folder whose name had capitals, with an empty HOME and a copy of the shared folder beside it, and with nothing else on the machine. It took 2,980 s (50 minutes) and exited 0: cdac_array SIGNOFF PASS, and ourif SIGNOFF OPEN with only the items of `signoff/pending` failing. Its ngspice runs add up to about 267 CPU-minutes, and its spec group took 2,552 s; the agree runs, which start after the reject5m and gain runs, end it.

The landing CI of the commit before was cut at two hours inside the spec group; its output does not show which run held it. The likely cause, found by hand runs, is the operating point of the powered core, which failed at ss_cold in every deck: ngspice's transient fallback then took a time that varied from run to run, and it had held four ss_cold runs to their hour in an earlier clean-clone run (design notes). The whole-core decks now start without an operating point, the 5 MHz deck's reference frames no longer start a decision from about 30 uV, and each whole-core bench's time-out is about twice its run's time under CI's load (tone, fullscale and reject5m 30 minutes, gain 45, agree 60). If every whole-core run ran to its time-out, they would take 735 run-minutes, about 92 minutes on 8 cores, which with about 7 minutes of build, tests and faults stays inside two hours. The 30-minute aim of the specification is not reachable with whole-core transients of this cost.

Two sweeps of the specification's rows and the crossed corners run outside CI:

| Sweep | Command | Runs | CPU a run | In all | Last run |
|---|---|---|---|---|---|
| offset | `make sweep-offset` | 60 (20 samples, 3 corners) | 27 min (8.5 frames of bisection) | about 27 CPU-hours | tt, all 20 samples, ss_cold and ff_hot, 8 samples each, on commit 087e3c0; samples 1 and 2 at tt on 3ceddcd (design notes) |
| power | `make sweep-power` | 1 (tt) | 26.0 min (1,561 CPU-s, frame 1) | 26 min wall beside CI | commit 96ac2d5 with the deck's 100 ps largest step: 291.9 uW, without the controller's wires |
| crossed corners | `make crossings` | 45 block runs | 2 s to 3 min | 2,492 CPU-s | commit 45ca312, every row met |

A reference run of the shortened tone deck at tt with gear and reltol = 1e-4 (ngspice by hand on the deck that signoff wrote, uic from an operating point at 2e-3, 1,700 CPU-s) gave the same six codes (96, 80, 29, 46, 98, 81) as the deck at 5e-3, so the tone codes differ by 0 LSB rms. The CPU levers tried before the start at rest (tolerances, integration methods, Verilator, bridge delays, a gain bench that starts in filter mode) are in the design notes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `layout/` | the Magic script that draws `cdac_array` |
| `spice/` | `cdac_half`, `phase_gen`, `ourif_core` |
| `rtl/` | `ourif_ctrl` with its clock gate and d_cosim wrapper, and the real-number model `ourif_model` |
| `benches/` | ngspice decks, the shared fixture, the controller include and the model's harness |
| `ourif/` | measurement scripts: code records, ideal H(z), slopes, rejection, front-end bisection, the model bench, the agreement bench, the logic bench, the model's response |
| `flow/` | the controller's settings and SDC for the stock OpenROAD flow |
| `scripts/`, `mk/` | controller port list, gate-to-SPICE writer, flow timing, layout image, datasheet plots, crossings table, make rules |
| `tests/` | pytest tests, controller testbenches, planted faults |
| `config/` | the block part and the whole-core part of the configuration, included by `signoff/ourif.toml`, the sweeps and the crossings |
| `signoff/` | configurations, locked limits, pending list |
| `sweeps/` | the long whole-core sweeps, the crossed corners and the Liberty PVT of the flow, outside CI |

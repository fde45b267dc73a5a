# Ourif

Ourif is a 7-bit, 5 MS/s filtering SAR ADC for one I or Q baseband channel of a low-power 2.4 GHz receiver, on IHP SG13G2 with sg13_lv devices at 1.2 V. Its capacitor DAC is also a discrete-time FIR and IIR filter: sixteen samples taken at 80 MHz land on the units of one CDAC, each bank of four samples shares charge with a history capacitor CH, and the held charge is the output of

    H(z) = (1/48) (z^-1 + ... + z^-16) / (1 - (2/3) z^-4)

with a DC gain of 1 and a zero at every multiple of 5 MHz. Two interleaved CDACs sample and convert in turn. A test pin makes all 64 units sample at once with no history share, so the plain SAR can be read from a DC staircase.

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
            | PH2) and 44 phase gates     |<--- 84 EN and HOLD selects ----------------------| ourif_ctrl (RTL)   |--> DOUT[6:0], DVALID
            +-----------------------------+                                                  +--------------------+
```

The design is described in [doc/architecture.rst](doc/architecture.rst), its review in [doc/design_review.rst](doc/design_review.rst), and the failures met on the way in [doc/design_notes.rst](doc/design_notes.rst).

## Results

Every figure below comes from the schematic, with estimated wire loads and the PDK's junction areas, and names the `signoff sim` run that gave it. These runs were made before the capacitor array was drawn, and the whole-core configuration does not yet use the drawn array (see [Drawn array](#drawn-array)). The model rows have no figure yet.

| Row | Limit | Figure | Corners run | Run | Source |
|---|---|---|---|---|---|
| function_typical | at most 3 LSB rms | 0.558 LSB | tt | `signoff sim signoff/ourif.toml tone --corner tt` | schematic |
| gain_match | within 3% | +0.35% (tt), +0.28% (ss_cold), +1.29% (ff_hot) | tt, ss_cold, ff_hot | `signoff sim signoff/ourif.toml gain --corner C` | schematic |
| function_corners | at most 5 LSB | 1.29 LSB (tt), 1.30 LSB (ss_cold), 1.79 LSB (ff_hot) | tt, ss_cold, ff_hot | `signoff sim signoff/ourif.toml gain --corner C` | schematic |
| power | at most 300 uW | 264 uW (259 uW from VDD, 4.9 uW from VREF) | tt | `signoff sim signoff/ourif.toml power --corner tt` | schematic, controller as kit cells |
| rejection_5mhz | at least 24 dB | 32.6 dB at 0, 45, 90 and 135 degrees | tt only | `signoff sim sweeps/ourif.toml reject5m --corner tt --at phase=P` (trapezoidal integration, before the change to gear) | schematic, not the extracted array |
| offset | at most 1 LSB (3 sigma of 20) | not measured; one run without mismatch gave +0.06 LSB (A) and -0.06 LSB (B) | tt, nominal only | `signoff sim signoff/ourif.toml offset --corner tt --samples 0`, before test mode tracked the whole frame | schematic |
| offset_stretch | at most 0.5 LSB | not measured | none | | |
| attenuation_9_11mhz, attenuation_4_6mhz, sndr_test_mode, model_agreement | | not built | none | | model |
| logic_reset | 0 unknown outputs | 0 | once | `signoff sim signoff/ourif.toml logic_reset` | RTL and gates in Icarus |
| logic_bench, flow rows | | not built | none | | |

Rows of the project's own:

| Row | Limit | Worst figure | Corners | Source |
|---|---|---|---|---|
| history_ratio_low, history_ratio_high | 1.94 to 2.06 | 1.9885 (ff_hot) to 2.0149 (ss_cold) | all three | schematic with wire-load estimates |
| share_residual | at most 1e-3 | 4.3e-6 (ff_hot) | all three | schematic |
| select_margin_en | at least 0.5 ns | 1.41 ns (ff_hot) | all three | schematic, bench selects 0.4 ns after the edge |
| select_margin_hold | at least 0.5 ns | 1.28 ns (ff_hot) | all three | schematic |
| top_before_share | at least 0.5 ns | 1.34 ns (ff_hot) | all three | schematic |
| phase_glitch | at most 0.1 V | 1.0 mV | all three | schematic |
| comparator_decision | at most 2 ns | 1.77 ns (ss_cold) | all three | schematic |
| fullscale_leakage | at most 1.5 LSB | 1.5 LSB (met at the bound: codes 125 and 2 for ideal bins 123 and 3) | ff_hot at 1.14 V | schematic |

The block rows come from `signoff sim signoff/ourif.toml BENCH --corner C` for ratio, share, phase_margin and comparator. Figures marked as not measured or not built are listed, with their reasons, in `signoff/pending`.

## Drawn array

One half's `cdac_array` (CDAC A and B, CH, trim and dummy ring) is drawn by the Magic script `layout/cdac_array.tcl`, and `make` writes `build/gds/cdac_array.gds` from it. Its floorplan is described in the architecture notes. The block has a configuration of its own, `signoff/cdac_array.toml`, of kind analog: the kit's DRC deck, Magic and netgen LVS against `xschem/cdac_array.sch`, and two benches on the extracted netlist.

![cdac_array layout](doc/cdac_array.png)

The image is made by `scripts/layout_png.py` from the built GDS (`make layout-png`).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| history_ratio (worst deviation of C_H,total / C_bank,total from 2) | at most 3% | 1.12% | 1.95% | 0.93% | extracted array in its half, slot cells and switches as schematics |
| C_H,total / C_bank,total, lowest to highest bank | | 1.9956 to 2.0223 | 2.0149 to 2.0391 | 1.9813 to 2.0103 | same |
| history_ratio_mismatch (20 fixed-seed samples) | at most 3% | 1.06% to 1.25% | | | same, tt only |
| twin_coupling (to the other CDAC's nodes and top plate, over the node) | at most 0.3% | 0.107% | 0.101% | 0.115% | extracted array alone |
| twin_coupling_unit | at most 78 aF | 54.4 aF | 54.4 aF | 54.4 aF | extracted array alone |

DRC finds no error, LVS matches, and the planted layout fault (a TopMetal1 strap cut short, `tests/faults/top_strap_cut.patch`) fails LVS. The figures come from `signoff run signoff/cdac_array.toml`, which passes. The area is 18,223 um^2 with the node buses.

Two whole-core benches were also run at tt on the extracted array, with every other block as its schematic, from a copy of the whole-core configuration that adds the layout of `cdac_array` (not committed): `signoff sim CONFIG tone --corner tt` gave 1.01 LSB rms against the 3 LSB of function_typical (0.558 LSB on the schematic with estimates), and `signoff sim CONFIG reject5m --corner tt --at phase=0` gave 32.6 dB against the 24 dB of rejection_5mhz. Each took about 50 CPU-minutes while the machine was fully loaded.

The units bench prints the table that the real-number model will take: every node's capacitance, each bank's and CH's total with every other port held, and their ratio. At tt the extracted array alone gives:

| Quantity | Figure |
|---|---|
| CH total (32 units and the trim) | 993.1 fF |
| Bank totals, A0 to A3 | 475.0, 471.6, 471.9, 477.4 fF |
| Bank totals, B0 to B3 | 475.0, 472.9, 472.0, 478.8 fF |
| Per unit, banks and CH | 29.5 to 29.9 fF, 31.0 fF |
| C_H / C_bank of the array alone | 2.074 to 2.106 |

The array alone reads above 2 because the trim also covers the share-gate junctions on CHB, which sit in the slot cells.

## Running it

Two commands, from a fresh clone:

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages, builds netlists, RTL and gates from source, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make test` | runs the tests alone (measurement scripts with known answers, the controller's self-checking and reset testbenches on RTL and gates) |

The project needs these tools, which come with the machine image: the PDK in `$PDK_ROOT` (ihp-sg13g2), ngspice 45 with its Icarus shim, xschem, Magic, Icarus Verilog, Yosys and `signoff`, and KLayout's Python module (`$PYTHON_EXE`) for the layout image. `signoff` is the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

Before the corners are closed, `make crossings` runs the block benches once at the crossed corners that the specification's ranges allow, outside CI. Its results are in [doc/crossings.rst](doc/crossings.rst).

`make all` builds the leaf netlists (`build/netlist`), the array's GDS (`build/gds`), the cosimulation controller (`build/rtl`) and the gate-level controller (`build/synth`). While designing, one bench runs at one corner with `signoff sim signoff/ourif.toml BENCH --corner tt`.

## CI time

Every whole-core run is a transient of the full core (about 890 PSP transistors, 434 capacitors, the controller through 192 bridges) and costs about 150 s of CPU a simulated frame at tt, measured with `signoff sim` on this machine (8 cores). One run of each bench at tt, in CPU time:

| Bench | Frames | CPU a run | Runs in CI |
|---|---|---|---|
| tone | 11.7 | 44 min | 1 |
| gain | 18.8 | 70 min | 3 |
| fullscale | 8.8 | 28 min (ff_hot at 1.14 V) | 1 |
| power | 2.1, controller as kit cells | 41 min | 1 |
| ratio, share, phase_margin, comparator | block benches | 4 s, 12 s, 60 s, 9 s | 3 each |
| signoff/cdac_array.toml whole | drawn array: DRC, LVS, extraction, ratio (3 corners and 20 samples) and units benches, layout fault | about 85 s | 1 |
| logic_reset | Icarus | about 10 s | 1 |
| reject5m (sweep) | 11.7 | 30 min (trapezoidal integration) | none (12 in the sweep) |
| offset (sweep) | 10.5 | 24 min (trapezoidal integration, no mismatch) | none (60 in the sweep) |

The rows of `signoff run` in CI add up to about 330 CPU-minutes, which signoff spreads over the 8 cores. The longest single run, a gain run of about 70 min, sets the wall time at an estimated 80 minutes, well above the specification's 30-minute aim. The planted circuit fault reruns only the CH ratio bench. The offset and 5 MHz rejection sweeps would add about 26 CPU-hours, so they run outside CI with `make sweep-offset` and `make sweep-reject`. These CPU times were measured while five to seven runs shared the machine. No complete clean-clone run of `.ci/run` finished in this session: the two that were started were stopped when whole-core runs failed to converge at the extreme corners (see the design notes), and the decks were changed after them, so the CI time above is an estimate, not a measurement.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `layout/` | the Magic script that draws `cdac_array` |
| `spice/` | `cdac_half`, `phase_gen`, `ourif_core`, and `cdac_array_loads` (the array with its schematic wire-load estimates) |
| `rtl/` | `ourif_ctrl` and its d_cosim wrapper |
| `benches/` | ngspice decks, the shared fixture and the controller include |
| `ourif/` | measurement scripts: code records, ideal H(z), slopes, rejection, bisection |
| `scripts/`, `flow/`, `mk/` | controller port list, synthesis, gate-to-SPICE writer, make rules |
| `tests/` | pytest tests, controller testbenches, planted faults |
| `signoff/` | configuration, locked limits, pending list |

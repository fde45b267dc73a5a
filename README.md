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

Every figure below comes from the schematic (no block is drawn yet), with estimated wire loads and the PDK's junction areas, and names the `signoff sim` run that gave it. The model rows have no figure yet.

RESULTS_TABLE

## Running it

Two commands, from a fresh clone:

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages, builds netlists, RTL and gates from source, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make test` | runs the tests alone (measurement scripts with known answers, the controller's self-checking and reset testbenches on RTL and gates) |

The project needs these tools, which come with the machine image: the PDK in `$PDK_ROOT` (ihp-sg13g2), ngspice 45 with its Icarus shim, xschem, Icarus Verilog, Yosys and `signoff`. `signoff` is the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

`make all` builds the leaf netlists (`build/netlist`), the cosimulation controller (`build/rtl`) and the gate-level controller (`build/synth`). While designing, one bench runs at one corner with `signoff sim signoff/ourif.toml BENCH --corner tt`.

## CI time

CI_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | `cdac_half`, `phase_gen`, `ourif_core` |
| `rtl/` | `ourif_ctrl` and its d_cosim wrapper |
| `benches/` | ngspice decks, the shared fixture and the controller include |
| `ourif/` | measurement scripts: code records, ideal H(z), slopes, rejection, bisection |
| `scripts/`, `flow/`, `mk/` | controller port list, synthesis, gate-to-SPICE writer, make rules |
| `tests/` | pytest tests, controller testbenches, planted faults |
| `signoff/` | configuration, locked limits, pending list |

Crossed corners
===============

The three locked corners pair slow transistors with the cold end and
worst-case passives (ss_cold) and fast transistors with the hot end and
best-case passives (ff_hot). The specification's ranges allow other
combinations: VDD from 1.14 to 1.26 V, -40 to 85 C, every MOS corner of the
PDK, and passives that do not track the transistors. Before the corners are
closed, we run the short block benches once at those crossings. The runs are
outside CI, and the locked corners and rows stay as they are.

Crossings
---------

=========== ===== ====== =========== ============= =====
Crossing    MOS   VDD    Temperature Res and cap   HBT
=========== ===== ====== =========== ============= =====
ss_hot      ss    1.14 V 85 C        wcs           wcs
ff_cold     ff    1.26 V -40 C       bcs           bcs
ff_hot_low  ff    1.14 V 85 C        bcs           bcs
sf_cold     sf    1.14 V -40 C       typical       typical
sf_hot      sf    1.14 V 85 C        typical       typical
fs_cold     fs    1.14 V -40 C       typical       typical
fs_hot      fs    1.14 V 85 C        typical       typical
ss_cold_bcs ss    1.14 V -40 C       bcs           wcs
ff_hot_wcs  ff    1.26 V 85 C        wcs           bcs
=========== ===== ====== =========== ============= =====

- The ss and ff crossings keep the passives of the locked corner with the same
  MOS corner, so only the temperature or the supply moves.
- The last two rows set the passives against the transistors. The design has
  no resistors and no HBTs, so the passive corner acts through the MIM units
  and the parasitic capacitors (area and parasitic capacitance each 10% off
  typical), and the HBT corner simply follows the MOS corner.
- VREF is 1.0 V and VCM 0.6 V throughout, as in the locked corners.

Running
-------

After ``make all``, one command runs the five block benches (ratio, share,
phase_margin, comparator and kick) at every crossing and rewrites the results
below::

    make crossings

For each bench it runs ``signoff sim sweeps/crossings.toml BENCH -j 2 --out
build/signoff-crossings/BENCH``, records the CPU time of that run, and then
writes the table. The target fails when a bench fails or a row misses, and the
table is written in either case. ``CROSSINGS_JOBS=1`` runs on one core.
The CPU times below were measured while other simulations shared the
machine, which makes each run about a quarter slower than it is alone.

The configuration includes the block part of the project's configuration
(``config/ourif.blocks.toml``: the leaf library with the drawn array, the block
benches and their rows), which ``signoff/ourif.toml`` includes as well. It
must not include the locked limits, whose corners and rows would add to
these. The file lives under ``sweeps/``, so CI's loop over ``signoff/`` never
picks it up.

Results
-------

Every figure comes from the schematic netlists of the leaf cells, with the
wire-load estimates that the benches carry, and from the extracted netlist of
the drawn array.
Each cell gives the figure and whether it passes its row's limit.

.. Results table, written by scripts/crossings_table.py from the last `make crossings`.

=========== ================= ================== ============== ================ ================== ================ ============== ============== =================== =====================
Crossing    history_ratio_low history_ratio_high share_residual select_margin_en select_margin_hold top_before_share phase_glitch   neighbour_kick comparator_decision comparator_input_kick
=========== ================= ================== ============== ================ ================== ================ ============== ============== =================== =====================
limit       >= 1.94           <= 2.06            <= 0.001       >= 0.5 ns        >= 0.5 ns          >= 0.5 ns        <= 0.1 V       <= 0.1 LSB     <= 2 ns             <= 100 mV
ss_hot      2.001 pass        2.025 pass         2.624e-07 pass 1.868 pass       1.898 pass         2.047 pass       0.002470 pass  0.03120 pass   1.899 pass          41.51 pass
ff_cold     1.969 pass        1.997 pass         1.095e-08 pass 0.8648 pass      0.7864 pass        0.8411 pass      0.0009997 pass 0.009765 pass  1.006 pass          38.50 pass
ff_hot_low  1.973 pass        2.001 pass         4.414e-06 pass 1.445 pass       1.411 pass         1.485 pass       0.0008962 pass 0.004539 pass  1.411 pass          81.95 pass
sf_cold     1.991 pass        2.017 pass         4.453e-08 pass 1.189 pass       1.194 pass         1.304 pass       0.0007336 pass 0.002377 pass  1.460 pass          68.70 pass
sf_hot      1.988 pass        2.014 pass         1.288e-06 pass 1.630 pass       1.699 pass         1.809 pass       0.0007732 pass 0.0007629 pass 1.643 pass          65.21 pass
fs_cold     1.989 pass        2.015 pass         4.736e-09 pass 1.192 pass       1.063 pass         1.166 pass       0.0006596 pass 0.009832 pass  1.337 pass          76.33 pass
fs_hot      1.987 pass        2.013 pass         2.693e-06 pass 1.654 pass       1.562 pass         1.663 pass       0.0006914 pass 0.006877 pass  1.594 pass          63.58 pass
ss_cold_bcs 1.992 pass        2.020 pass         4.595e-05 pass 1.357 pass       1.342 pass         1.472 pass       0.0006381 pass 0.003391 pass  1.747 pass          53.49 pass
ff_hot_wcs  1.989 pass        2.013 pass         2.629e-06 pass 1.250 pass       1.219 pass         1.288 pass       0.0009226 pass 0.008881 pass  1.286 pass          8.715 pass
=========== ================= ================== ============== ================ ================== ================ ============== ============== =================== =====================

============ ======================= =========== ==== ======== =========
Bench        Deck                    Last change Runs CPU time CPU a run
============ ======================= =========== ==== ======== =========
ratio        benches/ratio.sp        f7ae31a     9    20 s     2.2 s
share        benches/share.sp        6659a3f     9    174 s    19.4 s
phase_margin benches/phase_margin.sp 2752ee2     9    497 s    55.2 s
comparator   benches/comparator.sp   b152500     9    95 s     10.5 s
kick         benches/kick.sp         e675c5f     9    1706 s   189.5 s
============ ======================= =========== ==== ======== =========

Netlists simulated: schematic. Work tree at commit 45ca312. Misses: 0. CPU time of `make crossings`: 2492 s.

.. End of the written results table.

Every row holds at every crossing, after the comparator change described
below. Two crossings are worth a note:

- ff_cold gives the smallest select margins (0.79 ns for HOLD, 0.86 ns for
  EN), against 1.22 to 1.90 ns at the other crossings. PH1D is CLK delayed by
  D, and D is shortest at ff_cold (1.39 ns). The bench launches its selects a
  fixed 0.4 ns after each clock edge, so a controller whose selects come later
  than about 0.7 ns after the edge at ff_cold would miss the 0.5 ns margin.
  The output-delay bound of the controller must therefore be taken at -40 C
  and 1.26 V as well as at the flow's own fast corner.
- The history ratio stays between 1.969 and 2.025 at every crossing, inside
  its 1.94 to 2.06 window, because CH and the banks are built from the same
  MIM units and both scale with the capacitor corner.

Comparator at the hot crossings
-------------------------------

Before the change below, ``make crossings`` missed comparator_decision at
ss_hot (2.32 ns) and sf_hot (2.05 ns), and fs_hot came out at 1.995 ns. All
the other rows passed at every crossing. Ourif architecture (Budgets) set
the decision budget at ss_cold, but the decision is slowest hot. At 1.14 V the latch transistors
lose more drive to the lower mobility than they gain from the lower threshold,
so regeneration slows down. ss_cold itself gave 1.59 ns, below tt (1.63 ns).

The waveforms showed why the figure is that large. At every corner except the
two cold ss ones, both latch nodes of the StrongARM fell below VDD/2 together
before the latch resolved, so both output inverters switched and both
StrongARM outputs went low for 0.35 to 0.94 ns. The SR latch then sat in its
set-and-reset state with Q and QB both high, and the decision only arrived
when the losing side recovered. The bench's instance that starts with Q low
hid this, since its Q already showed the right answer. The instance that
starts with Q high had to wait for the recovery, and it sets the figure.

The first inverter behind each latch node now has a low threshold (NMOS 1.0 um
instead of 0.5 um, PMOS 0.5 um instead of 1.0 um, both 0.13 um long), so only
the losing node trips it. The latch, the input pair and the tail are
unchanged, and so are the loads on the two latch nodes, which stay equal. The
overlap measure below came from a scratch copy of the comparator deck with two
added measures (the time that both outputs spend below VDD/2 in the first
12 ns), and was not committed.

=========== =============== ============== ======================= ==============
Corner      Decision before Decision after Both outputs low before Kickback after
=========== =============== ============== ======================= ==============
ss_hot      2.323 ns        1.897 ns       0.91 ns                 42.4 mV
sf_hot      2.047 ns        1.586 ns       0.94 ns                 44.5 mV
fs_hot      1.995 ns        1.576 ns       0.92 ns                 48.8 mV
ff_hot_low  1.791 ns        1.374 ns       0.91 ns                 51.1 mV
ff_hot_wcs  1.507 ns        1.185 ns       0.79 ns                 52.0 mV
sf_cold     1.644 ns        1.456 ns       0.44 ns                 41.7 mV
fs_cold     1.548 ns        1.423 ns       0.35 ns                 46.1 mV
ff_cold     1.145 ns        0.957 ns       0.47 ns                 49.0 mV
ss_cold_bcs 1.588 ns        1.762 ns       none                    39.6 mV
tt          1.630 ns        1.313 ns       0.69 ns                 45.5 mV
ss_cold     1.593 ns        1.767 ns       none                    39.6 mV
ff_hot      1.505 ns        1.183 ns       0.79 ns                 52.0 mV
=========== =============== ============== ======================= ==============

After the change no corner shows both outputs low. The kickback did not move
by more than 0.1 mV anywhere. The two cold ss corners are slower by 0.17 ns,
because there the latch had resolved before its nodes reached VDD/2, and the
lower threshold only adds to the delay. The worst decision is now 1.90 ns at
ss_hot, which leaves 0.1 ns against the 2 ns row. ss_hot stays in the
crossings configuration, where comparator_decision holds this case.

The tt, ss_cold and ff_hot figures come from ``signoff sim
signoff/ourif.toml comparator --corner tt,ss_cold,ff_hot``. The input offset
is not affected in principle, because the inverters act only after the latch
has decided, but the offset sweep was not rerun.

With the changed comparator, the whole core still converts at tt.
``signoff sim signoff/ourif.toml tone --corner tt`` gave function_typical
0.558 LSB, the same as before the change, in 2606 CPU-seconds. A gain run at
ss_cold (``signoff sim signoff/ourif.toml gain --corner ss_cold``) reached its
90-minute cut after 88 CPU-minutes on a loaded machine without a figure, so
gain_match and function_corners are not yet measured with the changed
comparator.

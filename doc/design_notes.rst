Design notes
============

Each entry is a failure met while building the design, with its cause and
its fix. Figures name the run that gave them.

Sampling gates tracked for one pulse only
-----------------------------------------

The first phase gate was a NAND of the select and PH1D, so a slot tracked
only while PH1D was high, 6.25 ns instead of 1.5 clocks, and share gates got
three half-clocks. The phase gate now has a HOLD input (G = EN and (PH1D or
HOLD)), with EN lines launched on the rising edge and HOLD lines on the
falling edge. The selects were moved off the edges of PH1D at the same time:
PH1D is CLK delayed by about 1.8 ns on both edges, so every select changes
while PH1D cannot pass it.

Long subcircuit netlists lost their ports
-----------------------------------------

xschem wraps a long .subckt line and writes the continuation as a comment
(``*+``). The netlist rule uncommented only the first line, so cdac_array lost
half of its ports. The rule now uncomments continuation lines too.

Supply net read as a parameter
------------------------------

In the first whole-core run PH1D never rose above 6 mV and every code was 0.
The expanded netlist showed every device of the core on a node called
``{vdd}``: a node named vdd at the end of the 187-node call of ourif_core had
been taken for the parameter vdd. The bench supply nets are now called supply
and reference.

Comparator decisions flipped by the latch load
----------------------------------------------

With the SR latch on the StrongARM outputs directly, every 1 mV decision came
out wrong at tt, because the latch loads the two outputs unequally depending
on its state. Two inverters per side now buffer the outputs. With small latch
devices the latch also dominated the offset (about 8 mV); the latch devices
were enlarged to 6/0.6 um (NMOS) and 4/0.6 um (PMOS).

Top-switch leakage above VDD
----------------------------

With the top plate at 1.36 V and the off gate at 1.14 V (ff, 85 C), the
top switch (PMOS 1.5/0.13 um) leaks 695 nA, almost all of it channel current.
That plate sits above VDD for about one clock, until decision 1, so it loses
up to 5.4 mV, about 0.4 LSB at the top plate, for inputs near full scale only.
Longer gates do not help enough (452 nA at 0.2 um, 291 nA at 0.5 um) and cost
resistance. At ff_hot's own 1.26 V supply the leakage is 36 nA. Hand runs in
the CDAC block work.

Controller bridge delays
------------------------

d_cosim adds 1 ns to every controller output by default, which would have
put the bench's clock-to-output delay at 1.4 ns and the select margin under
0.5 ns. With delay=0 instead, the Icarus shim stopped on time reversals at
every clock edge, because ngspice rejects time steps after an event and steps
back behind the cosimulation time. The model now takes delay=0.1n and the
input bridges 0.25 ns, so the outputs still cross mid-rail 0.4 ns after the
clock edge.

Whole-core run time
-------------------

The first whole-core deck took about 140 s of CPU a frame with gear
integration and reltol = 1e-4, while a broken supply still kept the circuit
idle. Trapezoidal integration, reltol = 2e-3 and a 2 ns quiet step brought
the idle deck to about 44 s a frame, but with the core converting it takes
about 150 s a frame at tt: 2,200 time points and 11,000 Newton iterations a
frame at about 11 us for each of the 890 PSP instances. The points gather at
the PH1D edges (about 40 each a clock), where slots connect and sampling gates
open. Looser tolerances gained under 20% and a smooth clock source none, so
the long sweeps (offset and 5 MHz rejection, 72 runs) were moved out of CI.

Test-mode gain 2% low
---------------------

The first gain run at tt (signoff sim signoff/ourif.toml gain --corner tt,
schematic) read a filter-mode slope of 1.016 and a test-mode slope of 0.980,
a gain_match of 3.7% against the 3% limit, and test-mode codes that
remembered the previous conversion by about 2%. In test mode all 64 units
settle through the 1 kohm source and the 2 kohm top switch in series, about
5 ns, and the 1.5-clock window left 3.6 time constants. Test mode now tracks
for the whole sampling frame and still samples on the slot-15 edge, so the
sampling-switch charge is unchanged.

Operating point at ss_cold
--------------------------

In the first CI run the gain deck failed at two corners: at ss_cold the
operating point did not converge (gmin and source stepping both failed), and
at ff_hot the transient stopped with a time step too small at 195 ns. Both
passed with a 1 Tohm shunt from every node to ground (``rshunt``), which
leaks 1 pA a volt, under 0.001 LSB from a held node in a frame.

Time-step failures with trapezoidal integration
-----------------------------------------------

With trapezoidal integration at reltol = 2e-3 and the node shunt, the second
CI run still stopped with a time step too small: the tone deck at tt at
1.01 us and the gain deck at ff_hot at 1.42 us, at points that the first run
had passed. The gate-level power deck stopped the same way at 45 ns. Gear
integration (as the PDK's known behaviour suggests) passed those points, so
the whole-core decks now use method = gear at reltol = 2e-3, about a quarter
slower. The power deck, whose failure went away at reltol = 1e-3 with
trapezoidal integration, keeps that setting.

Planted circuit fault moved to a short bench
--------------------------------------------

The first planted circuit fault swapped the comparator inputs and was aimed
at function_typical, whose tone run takes about 44 CPU-minutes. The fault
check reruns its row after the whole specification check, which would have
put CI near its 120-minute cut. The planted circuit fault now lands the CH
trim capacitor on VSS and is caught by history_ratio_low, whose AC bench
takes seconds at each corner.

Comparator fired with floating inputs
-------------------------------------

The comparator clock PH2 ran in every clock, also in the seven clocks of a
frame when both iso switches are open. The StrongARM inputs were then driven
by kickback alone, and in the tone run at tt CMPP and CMPN swung between
0.48 and 1.43 V each clock and reached 1.78 V, 0.58 V above VDD. PH2 is now
gated in the non-overlap cell by AISO or BISO, so the StrongARM stays in reset
while both iso switches are open. The phase_margin bench checks that PH2
stays low while the iso enable is low, and every whole-core deck prints the
range of CMPP and CMPN (cmp_max_v, cmp_min_v).

Idle iso switch leakage
-----------------------

The idle CDAC's iso PMOS (1/0.13 um) leaked 475 nA from CMP at 1.36 V into
its held top plate at ff, 85 C, 1.14 V, on top of the 695 nA of the
converting top switch. The iso devices are now 1/0.5 um, which leak 206 nA
there and are at most about 20 kohm at ss, -40 C, because the short device
has the highest threshold but also 3.8 times the W/L. The top switch keeps
L = 0.13 um: for its 2 kohm a 0.5 um device would need about 3.9 um and leak
more.

Neighbour kick through floating bottom nodes
--------------------------------------------

After a conversion the drivers let go of the bottom nodes at their code
levels, so slot k+1 joined the input from a code-dependent rail half a clock
before slot k sampled. The top plate also returned to VREF with the nodes
floating, which lifted some of them to 1.39 V in the tone run at tt. The
drivers now hold the code until the top is back at VREF, park every node at
the initial state of a conversion in clocks 12 and 13, and let go a clock
before the CDAC samples. The kick bench puts one half's slot 1 onto the input
6.25 ns before slot 0's edge. At ss_cold it read 7.2 mV of kick on slot 0 at
0.6 V (signoff sim signoff/ourif.toml kick --corner ss_cold, schematic),
where the sampling gate is slowest, and -6.7 mV with the neighbour parked at
the other rail, so the old scheme carried up to 1.8 LSB of code-dependent
error at that corner. The mid-rail part is common to both halves at a
differential input of zero, so the row judges the differential error that is
left after a gain term.

Comparator bench timed a latch glitch
-------------------------------------

On a 1 mV decision both StrongARM outputs fall before one recovers, so the
NAND latch passes through DEC = DECB = 1, and the bench timed that first
rise. With the inputs swapped it still read 0.96 ns for a decision that ended
low. The bench now times the last zero crossing of DEC - DECB and gives no
figure when a decision ends in the wrong state.

Share bench missed the weakest share gate
-----------------------------------------

The shares of the share bench ended at 0.43 to 0.77 V, where the share gate
is strong. Two cases now end near 0.6 V, and the residual there at ss_cold is
4.0e-4 (signoff sim signoff/ourif.toml share --corner ss_cold, schematic),
against 4.3e-6 before.

Test mode read after the controller latched it
----------------------------------------------

The record reader took the mode of a frame from TEST 7.75 ns after the
controller latches it, which the old tests, built on the reader's own rule,
could not see. Synthetic records now take the latch point from the RTL
(the rising edge that starts clock 15), and the reader reads TEST there.

Front-end operating point at ss_cold
------------------------------------

Two of the 20 mismatch samples of the front-end offset bench failed the
operating point at ss_cold while the comparator inputs floated. A 1 Tohm
node shunt (rshunt), as in the whole-core decks, fixed it.

Comparator inputs kicked after the iso switch opened
----------------------------------------------------

With PH2 gated, a short whole-core run at tt (the tone deck cut to 0.45 us,
schematic with the extracted array) still took CMPP and CMPN to 1.71 V, and
kept them there through the idle clocks. The iso enable, an EN-type line,
opened the iso switch 0.4 ns after the rising edge of clock 11, while PH2
fell about 0.6 ns after that edge, so the StrongARM's reset kick landed on
the isolated 8 fF input instead of the top plate. The iso enables are now
HOLD-type lines: an iso switch closes at the falling edge of clock 1 and
opens at the falling edge of clock 10, half a clock after the last reset
edge, and PH2 does not fire in clock 10. The same run then held the inputs
between 0.14 and 0.76 V through the idle clocks.

Controller testbench compared a cut bus
---------------------------------------

The controller testbench packed 146 EN-type outputs into a 120-bit bus and
the expected values into a 120-bit vector, so both lost their top 26 bits
(all of A's sampling enables and ten of B's) and those outputs went
unchecked. The buses now have their true widths (144 EN-type and 44
HOLD-type bits with the iso enables), and the RTL and gate-level runs check
every bit.

Comparator offset from the latch NMOS
-------------------------------------

The front-end offset at ff_hot came out at 1.03 LSB (\|mean\| + 3 sigma of 20
samples, sigma 4.8 mV at the comparator), over the 1 LSB limit. With the
comparator's mismatch switched off, the iso and top switches, the array and
the non-overlap cell left 0.30 LSB, so the comparator carried most of it.
Gate-shift runs on the StrongARM and SR latch showed that 0.71 of a latch
NMOS threshold shift (6/0.6 um) reached the input at ff_hot, because the pair
runs in strong inversion at the 0.92 V input common mode and has a gain of
only about 1.4 ahead of the latch. The pair is now 48/0.5 um and the latch
NMOS 16/0.45 um, so about 0.4 of that shift reaches the input, and the latch
PMOS is 4/0.3 um and the tail 0.2 um long, which holds the slowest decision
at 1.76 ns (ss_cold). The front end then read 0.59 LSB at ff_hot, 0.52 LSB at
tt and 0.40 LSB at ss_cold (signoff sim signoff/ourif.toml frontend
--samples 20, schematic). The cost is a lower top-plate attenuation (0.954 to
0.912 at tt), more kickback (84 to 109 mV at ff_hot) and about 12 uW more
comparator power at tt.

Comparator reset kick above VDD
-------------------------------

With PH2 gated and the iso enables on HOLD-type lines the inputs stayed quiet
through the idle clocks, but every reset edge during a conversion still
kicked them: the same short run at tt reached 1.61 V, and the comparator
bench with the wider pair read 1.49, 1.37 and 1.58 V at tt, ss_cold and
ff_hot. The minimum reset switches pulled the pair's drains to VDD in a
fraction of a nanosecond, faster than the iso switch (about 10 kohm) could
pass the kick on to the top plate. The four reset PMOS are now 1/0.5 um: the
bench reads 1.25, 1.20 and 1.26 V, within about 50 mV of VDD, and every
internal node is back at VDD within 0.1 mV before the next evaluation at
ss_cold. A weaker 0.5/1.0 um reset kept the inputs under 1 V but left the
nodes 0.2 V short of VDD when the next evaluation starts, which would carry
the last decision into the next one.

StrongARM outputs both low before the latch resolved
----------------------------------------------------

The first run of the block benches at the crossed corners (make crossings,
schematic) missed comparator_decision at ss, 85 C (2.32 ns) and sf, 85 C
(2.05 ns). At every corner but the two cold ss ones both latch nodes of the
StrongARM fell below VDD/2 together before the latch resolved, so both output
inverters switched, the SR latch sat with Q and QB both high, and the
decision came only when the losing side recovered. The bench instance that
starts with Q low hid this. The first inverters behind the latch nodes now
have a low threshold (NMOS 1.0/0.13 um, PMOS 0.5/0.13 um), so only the losing
node trips them, and the slowest decision at any crossing is 1.90 ns. The
decision is slowest hot, not at ss_cold as the budget first assumed.

PH2 check window at the hot crossings
-------------------------------------

The phase_margin check that PH2 stays low after its enable falls started
1.45 ns after a rising edge, and at ss, sf and fs at 85 C the legitimate PH2
pulse of the clock before ends up to 1.7 ns after that edge, so phase_glitch
read a full pulse (1.18 V at ss, 85 C). The window now starts 3.45 ns after
the edge, and the row reads 2.5 mV there.

Drawing the array
-----------------

- The bottom-plate taps were first offset twice, so Via4 landed in the CH
  plate below and LVS reported CHB shorted to the A nodes. The tap now takes
  the unit centre.
- Magic loads an existing cdac_array.mag from its working folder and draws
  on top of it. The make rule runs it in an empty folder with no console
  input.
- The first placement mixed banks within each column, so long parallel
  wires coupled different banks, added about 140 fF to each bank and put
  the history ratio at 1.72 to 1.81. Each bank now keeps to its own pair of
  columns, with 1.6 um between bus groups, and the worst ratio error is
  1.95% (ss_cold).
- With every twin pair facing the same way, inner A columns had two B
  neighbours and about 50 aF a unit on TB (72 aF on a 1-unit node). Every
  other pair is now mirrored, for a worst case of 54 aF.
- The first extraction had no substrate tie. A ptap sits under the VSS
  corner.
- TopMetal1 notches and MIM spacing at the collector vias failed DRC (TM1.b,
  MIM.e, TV1.d). The straps are widened over the gaps between pads.
- Without the schematic's wire-load estimates the schematic ratio read 2.071
  at ss_cold. The whole-core configuration now simulates the extracted
  array, whose wiring is 45 to 51 fF on a 4-unit node against the 6 fF that
  was estimated.

Planted faults after the array was drawn
----------------------------------------

The circuit fault that put the CH trim on VSS patched the array's
schematic, which the whole-core benches no longer simulate. The same slip
now lives where the trim is drawn: the layout script leaves out the via from
the trim's tab to the CHB spine, and history_ratio_low reads 1.861 at tt
(signoff sim signoff/ourif.toml ratio on a patched copy). The circuit fault is
now a slot cell whose share-gate PMOS takes HG instead of HGB, and
share_residual reads 1.1 at tt on a patched copy.

Controller clock into the cosimulation
--------------------------------------

To see whether the controller's clock bridge costs time points, the tone
deck was cut to 1.25 frames and run once as it is and once with the
controller's clock taken from a digital source at the same edges instead of
the analog CLK node (hand-run ngspice, tt, schematic, rusage). The runs took
18,922 and 18,646 iterations, 3,766 and 3,758 accepted and 1,362 and 1,355
rejected time points, so the clock bridge is not where the time goes, and
the decks keep the analog clock.

Controller bridge delays and the time points
--------------------------------------------

d_cosim truncates the analog step whenever Icarus answers an input in the
past, so the split of the controller's 0.4 ns between the input bridge and
d_cosim's own delay might have set the rejected time points. The tone deck,
cut to 1.3 frames at tt on the extracted array (signoff sim, rusage), took
19,185 iterations with 3,851 accepted and 1,437 rejected points as it is
(input bridge 0.25 ns, d_cosim 0.1 ns), 19,181, 3,847 and 1,434 with 0.05 ns
and 0.3 ns, and 18,867, 3,747 and 1,379 with 1 ps and 0.1 ns. None of these
moves the cost by more than 2%, so the bridges keep their delays.

Trapezoidal integration on the whole core
-----------------------------------------

Trapezoidal integration took 30% fewer Newton iterations than gear on the
1.3-frame tone deck (13,669 against 19,185), so the tone deck was run whole
with method=trap and reltol = 2e-3 at the three corners (signoff sim on a
copy of the deck, commit 45ca312, extracted array). At ff_hot it stopped with
a time step too small at 1.719 us, in frame 9. At tt it finished in 130,570
iterations (no whole gear run was counted), and its six codes (90, 35, 37, 92, 90, 35)
are those of the reference run and of gear in CI. The reference is the same
deck with gear and reltol = 1e-4, run by hand with ngspice from the deck that
signoff wrote: its operating point failed at 1e-4, so the run starts with
uic from the node voltages of an operating point at 2e-3; it took 6,160
CPU-seconds and 468,968 iterations.

With xmu = 0.4, which damps the trapezoidal rule, the tone deck ran through
at all three corners (138,098, 132,771 and 140,111 iterations at tt, ss_cold
and ff_hot), and its tt codes are again those of the reference. On the same
commit, pure trapezoidal gain runs gave +1.83% and +0.30 LSB at tt, as gear
in CI, and +1.75% and +0.08 LSB at ss_cold, where gear gave +1.61%; the
fullscale deck with xmu = 0.4 at ff_hot and 1.14 V read 1.0 LSB, as gear.
The gain deck with xmu = 0.4 gave +1.83% and +0.30 LSB at tt and +1.61% and
+0.08 LSB at ss_cold, as gear, but stopped at ff_hot with a time step too
small at 1.432 us, just after the switch into filter mode at 1.41 us. The
decks keep gear.

Shorter gain bench tried
------------------------

The gain bench waits six frames for valid filter-mode codes after its switch
from test mode. A version that started in filter mode from reset, took the
filter ramp in frames 5 to 9 and the test ramp in frames 10 to 15, ran 3.36
us instead of 3.76 us (signoff sim on a copy of the deck, every corner,
extracted array). It stopped at ss_cold with a time step too small at 3.04
us, in the test ramp, and at ff_hot its test-mode line crossed at +0.514 LSB
against +0.41 LSB in the committed bench (CI of commit 4264d9e), over the 0.5 LSB of
test_offset_nominal; tt gave +0.74% gain error and +0.357 LSB. The committed
bench stays as it is.

Share residual on the drawn array
---------------------------------

The first clean-clone CI run on the extracted array read share_residual at
ss_cold as 1.30e-3, over the 1e-3 of the row (4.0e-4 on the schematic with
estimates). The drawn CHB bus carries 125 fF and every 4-unit bottom node 45
to 51 fF of wiring, where 24 fF and 6 fF were estimated, so the share near
0.6 V, where the share gate is weakest, no longer settled in 2.5 clocks. The
share gates are now 1.5 times wider (0.9/0.2 um in the 4-unit cell, scaled in
the others), which gives 1.0e-4 there (signoff sim signoff/ourif.toml share
--corner ss_cold) and moves history_ratio_high at ss_cold from 2.039 to
2.051, inside its 2.06.

Power deck stopped on the supply node again
-------------------------------------------

In both clean-clone CI runs of this version the power deck, which had kept
trapezoidal integration at reltol = 1e-3, stopped with a time step too small
on the supply node, at 119 ns with the share gates at 0.6 um and at 398 ns
with them at 0.9 um. The gate-level controller switches many cells at each
edge behind the 1 ohm supply resistor, and gear integration stopped too
(135 ns). With 100 pF of bench decoupling on the supply node the deck ran
through with trapezoidal integration at 1e-3 and read 268.7 uW at tt
(ngspice on the deck that signoff wrote, schematic leaves and extracted
array), so the deck keeps that decoupling.


Trim re-centred for the wider share gates
-----------------------------------------

The wider share gates add junction capacitance to the bank nodes and to CHB
alike, but the IIR ratio moved up at every corner: 2.005 to 2.031 at tt,
1.989 to 2.017 at ff_hot and 2.027 to 2.051 at ss_cold (signoff sim
signoff/ourif.toml ratio, extracted array), 0.009 below the 2.06 limit. The
trim capacitor is now 6.15 um square instead of 6.65 um, about 10 fF less on
CH, and the same run reads 1.971 to 2.031 over the three corners, with 0.03
of margin on both sides. The array alone (units bench) holds 983.2 fF on CH
at tt.

Offset search from the first code
---------------------------------

The offset bench bisected five steps from +/-2 LSB, 10.5 frames a run. The
code at zero input already names the 1 LSB bin that holds the step from 63
to 64, so the search now starts there and halves three times to 0.125 LSB;
an end of the bracket that no code has confirmed is simulated before the
search ends, and the bracket moves outward when that code disagrees. On tt
samples 1 and 2 (signoff sim on a copy of the configuration, gear at
reltol = 2e-3, extracted array) it gave A +0.3125 and +0.0625 LSB and B
+0.3125 and -0.1875 LSB, the figures of the five-step search, in 8.5 frames
instead of 10.5.

Looser tolerances on the whole core
-----------------------------------

The tone deck cut to 1.3 frames at tt (signoff sim, extracted array, rusage)
took 19,185 Newton iterations with gear at reltol = 2e-3, 13,791 at 5e-3
and 11,022 at 1e-2, and 14,394 and 10,643 with trapezoidal integration
damped by xmu = 0.3 at 2e-3 and 5e-3. At 1e-2 the whole tone deck stopped
at tt with a time step too small at 0.882 us, and the power deck at 47.6 ns
on the supply node, so 1e-2 is not usable. The offset bench at 1e-2 read
sample 1's A at +0.1875 LSB against +0.3125 LSB at 2e-3, one bracket away,
so the offset bench keeps 2e-3.

At 5e-3 the whole decks ran through wherever they were tried (signoff sim on
copies of the decks, commit 554627b, extracted array): the tone deck at tt
and ff_hot gave the six codes of the reference run (90, 35, 37, 92, 90, 35),
the 5 MHz deck at ff_hot and phase 0 the codes of the 2e-3 sweep (30.1 dB),
the fullscale deck at ff_hot and 1.14 V 1.0 LSB, and the gain deck at ff_hot
+1.961%, 2.079 LSB and +0.404 LSB, against +1.96%, 2.08 LSB and +0.41 LSB at
2e-3. At tt the gain deck read +1.826%, 1.605 LSB and +0.302 LSB (+1.83%,
1.60 LSB and +0.30 LSB at 2e-3), and at ss_cold +1.749%, 1.604 LSB and
+0.078 LSB (+1.61%, 1.60 LSB and +0.08 LSB at 2e-3; trapezoidal integration
had read +1.75% there). The tone, gain, fullscale and 5 MHz decks now use 5e-3.

Verilator in place of Icarus
----------------------------

The controller was built for d_cosim with Verilator (ngspice's vlnggen
script on the same RTL and wrapper) and the 1.3-frame cut run again: 19,185
iterations, 3,851 accepted and 1,437 rejected time points, the same counts
as with Icarus. The cost of the cosimulation does not lie in the Verilog
simulator, and the decks keep Icarus.

Offset sweep above the budget at tt
-----------------------------------

The tt corner of the offset sweep (20 samples, commit 087e3c0) reads
\|mean\| + 3 sigma = -0.620 LSB: the 1 LSB row is met, the 0.5 LSB stretch is
missed, and the figure is 0.06 LSB above the plan's budget of 0.56 LSB. A
and B alone give 0.47 and 0.55 LSB; the row takes the signed worst of the
two in every sample, which widens the spread. The eight ss_cold samples give
-0.500 LSB, and eight ff_hot samples -0.757 LSB. The front-end bench, over its
own 20 samples, reads 0.53 LSB at tt, close to the whole core's figure.

Bank totals with the own-bank coupling
--------------------------------------

The first model bench read each node's parasitic with every other node held
at AC ground, and its bank totals gave C_H,total / C_bank,total of about 1.57
instead of 2. A bank's buses are drawn side by side on purpose, so much of a
node's parasitic is coupling to the nodes of its own bank, and that coupling
carries no charge while the bank's nodes are joined to CH. The bench now
subtracts each node's coupling to its own bank, and the ratio reads 2.01 to
2.05 at tt, close to the ratio bench (signoff sim, model bench, tt).

Front-end operating point without mismatch
------------------------------------------

The model bench bisects the front end without mismatch. At ss_cold the
operating point failed with a time step too small, because the SR latch sat
exactly balanced. The deck that the model bench composes now gives the latch
a starting state with a nodeset (DEC low, DECB at VDD), as the comparator
bench does with its initial conditions.

Model drivers kept their old level
----------------------------------

In the first model a driven node kept its old level when its driver changed
direction, so every code came out as 0 or 127. The known-answer test of the
model against the ideal H(z) caught it, and the driver level is now taken at
every switch event.

Model against transistors on the staircase
------------------------------------------

The first agreement runs missed the specification's 0.5 LSB rms at every
corner: 1.29 LSB at tt (signoff sim, agree bench), and 1.26 and 1.78 LSB at
ss_cold and ff_hot in hand runs of the same deck and model. The differences
grew with the level and always put the transistor codes further from mid
scale, by 2 codes at +/-50 LSB (3 at ff_hot). A line through the codes
against the ideal H(z) gave a gain of 1.032 to 1.046 for the transistors and
0.994 for the model. The model had left out the channel charge of the
sampling gate, whose share on the node grows with the input (+1.3% of the
input at tt, read from a 4-unit node at three levels with the joining
neighbour's kick), and the part of the share-gate charge that follows the
share level. Both now come from block simulations of the corner.

Share-gate charge read after the bank tracked again
---------------------------------------------------

When the share deck got a second share, the bank's sampling gate turned on
again at 62 ns while the charge left by the first share was still read at
63 ns, so the model took 0.38 V of input as share-gate charge and the
agreement rms rose to 55 LSB. Both shares are now read 3 ns after their gates
open, before anything else moves.

Fast-corner derate in the flow
------------------------------

With both Liberty corners in one OpenROAD session, OpenSTA takes an
instance's derate from its own (slow) Liberty cell, so a derate on the fast
library's cells did nothing. The flow holds the outputs to 2.3 times the fast
bounds, and the flow bench times each corner alone, with its own derate.

Delay buffers in the clock tree
-------------------------------

Clock-tree synthesis put two delay buffers ahead of the free-running
registers to balance them against the gated trees, which cost 0.27 ns at the
slow corner. The tree is now built with no insertion delay and no delay-buffer
derate.

Clock gates stopped the tree builder
------------------------------------

A dont_touch on the integrated clock gates stopped clock-tree synthesis with
ODB-0370. The mark is lifted for the clock-tree step and set again after it.

Controller reset under Verilator
--------------------------------

The model's harness started RST_N low. Verilator has no X, so the
asynchronous reset saw no edge and never acted, and a one-hot counter that
reset to 0001 never started. Every controller register now resets to zero,
and the harness starts RST_N high and pulls it low at 1 ps, so the reset acts
in every simulator.

Routed select delays move between runs
--------------------------------------

The fast-corner select margin of unchanged logic moved by about 0.015 ns from
one flow run to the next, and a comment-only RTL edit took it from +0.008 to
-0.007 ns. The margin at the fast corner is therefore small against the
spread of the flow itself.

Share-gate charge created by the model
--------------------------------------

The model added the charge that a share gate hands back to CH and to its node
as it opens, but never took that charge from the shared net while the gate
was on. Each share therefore created charge in proportion to its level,
about 10 fC/V a bank at tt, which acted as positive feedback on the history.
The share deck's levels sit -0.90 and +0.10 fC off a pure capacitive share at
0.60 and 0.77 V, close to the -1.20 and +0.46 fC handed back. The model now
takes that line from the net before the gates open, and its gain against the
ideal H(z) on the agreement staircase fell from 1.026 to 1.015 at tt.

Ideal gate edges in the sampling-gate deck
------------------------------------------

With simultaneous 0.1 ns edges on both devices, the PMOS and NMOS charges of
the sampling gate partly cancelled. The real phase gate raises GB 35 ps
before G falls, so the NMOS opens last and the gain term reads 0.1 to 0.17%
higher (1.42, 1.00 and 1.86% at tt, ss_cold and ff_hot). The deck now drives
slot 0 from a phase gate on the non-overlap cell's PH1D.

A comment read as a Verilator directive
---------------------------------------

A comment in the model's harness that began with the word Verilator was read
as a directive (BADVLTPRAGMA) and stopped the model's build. The comment was
reworded.

Agreement still missed
----------------------

With the sampling-gate charge, the share-gate charge at two levels and the
charge that the share gates hold, the model still misses the 0.5 LSB rms of
the agreement row: 0.65, 1.00 and 1.12 LSB at tt, ss_cold and ff_hot (the
agree bench's model side rerun on the stored transistor codes of each
corner). A line through the 12 codes against the ideal H(z) gives a gain of
1.032, 1.033 and 1.046 for the transistors and 1.015, 1.004 and 1.015 for the
model, so the transistor codes sit 1 to 1.5 codes further out at +/-50 LSB.
These terms were measured and found too small or of the wrong sign: top-plate
leakage at ff_hot (2.6 mV in 100 ns at 1.36 V, toward mid scale), floating
bottom-node leakage at ff_hot (0.3 to 1.5 mV in 200 ns, toward mid scale),
coupling of each bottom node to CHB (0.12 to 0.36 fF) and of the A nodes to
the B top plate (1.7 fF in all). The block decks rerun at the whole-core
tolerance (reltol = 5e-3) moved by 13 uV, so the tolerance does not explain
it either. As a diagnosis only, a CH 3% smaller in the model gave 0.29 LSB
at tt: new samples count for more in the transistors than the charge
equations give, and the cause is not yet found. Comparator kickback and the
top switch's charge were not simulated.

Mode registers timed against the wrong edge
-------------------------------------------

Once the HOLD decode read the mode registers directly, the flow timed their
paths to the HOLD ports against the falling edge half a clock earlier, at
-6.4 ns. Repair spent its effort there and the EN paths lost 0.1 ns. A mode
register moves only where every HOLD line that it selects is low in both
modes, so the path cannot move a HOLD line, and a false path with that reason
now covers it.

Clock trees behind the gates too deep
-------------------------------------

The tree builder put a root and two leaf buffers behind each clock gate, even
one that clocks two flip-flops, and a root buffer on CLK. That cost about
0.19 ns at the fast corner, so gated select registers missed their bound by
0.26 ns. The flow now removes those buffers after the tree is built and
estimates the parasitics again before timing repair (without that step repair
stopped with EST-0104). The fast margin went from -0.009 to +0.072 ns, and the
controller's power by the OpenSTA estimate fell by about 30 uW.

Controller power with a real clock tree
---------------------------------------

The power row was 268.6 uW with the Yosys netlist, whose clock pins were
driven by the bench's clock source (outside the row) and whose select lines
missed their PH1D bound. With the flow's netlist the clock tree, the repair
buffers and the registers that keep the selects within D - 0.5 ns at the fast
corner are on VDD. OpenSTA (typical Liberty, activity of a four-frame gate
simulation, no wire parasitics) put the controller at 145 uW for the old
netlist, 282.5 uW for the first routed one, and 229.2 uW after four attempts
at gating: mode, first and drive registers gated (258.5 uW, bounds missed),
with a false path from the mode registers to the HOLD ports and fewer gate
buffers (263.7 uW), without the CLK root buffer and the SAR gate's buffers
(234.2 uW), and with the SAR gate split into three (229.2 uW, every bound
met). The free-running counter, its falling-edge copy and the select decode
with its buffering take about 150 uW of that. A cheaper controller needs
more room between the selects and PH1D, that is a longer D, which changes
the non-overlap cell and goes through a review of the architecture first.

Routed select delays in the bridges
-----------------------------------

The cosimulated controller moves its outputs about 0.4 ns after each edge,
while the routed driver lines take up to 1.65 ns at the slow Liberty corner.
The gain bench was run once at ss_cold with the d_cosim delay raised from
0.1 ns to 1.35 ns, so that every output crosses mid-rail about 1.65 ns after
its edge (signoff sim on a copy of commit 7a4a3ba, 40.5 CPU-minutes). It read
gain_match +1.748%, function_corners 1.604 LSB and test_offset_nominal
+0.078 LSB, the figures of the deck with 0.4 ns bridges (+1.75%, 1.60 LSB,
+0.08 LSB), so the SAR steps settle with the routed controller's slowest
delays too. The decks keep 0.4 ns.

Power deck with the routed controller
-------------------------------------

With the flow's netlist (about 4,200 transistors against 3,172 before) the
power deck stopped again with a time step too small at the supply node:
at 310 ns of 410 with the first routed netlist (trapezoidal, 100 pF, 62
CPU-minutes), at 297.5 ns with the present one in the clean-clone CI run of
4d71343, and at 32 ns with gear integration. Its run also became the longest
of CI, so the deck is now the sweep make sweep-power and the row stays open.
With 1 nF of bench decoupling instead of 100 pF the present netlist stopped
at 385 ns (signoff sim on a copy of 4d71343, trapezoidal at 1e-3), so more
decoupling alone does not mend it.

Unsized share gate no longer caught by the model
------------------------------------------------

The fault share_gate_minimum (the 4-unit share gate left at 0.15/0.13 um)
took the model's 4 to 6 MHz attenuation at ss_cold to 19.80 dB while the
model had only the residual of the share (signoff sim on a copy of 7a4a3ba).
After the model took the share-gate charge at two levels and the charge that
the gates hold, the clean-clone CI run of 4d71343 read 23.46 dB with the
same fault, a rise, and the fault was not caught. Those charges come from
the share deck, whose share does not settle with this gate, so the model's
treatment of an unsettled share is now in question. The fault stays in as a
listed miss, and a slip that moves the model's capacitances (the pull-down
driver typed 60u wide, 19.0 to 19.2 dB at the three corners) was added
beside it.

Power deck with the controller on its own ammeter
-------------------------------------------------

The stops of the power deck all fell at or just after a CLK edge, and the
node named moved between trials: with VDD tied straight to the source for
both the core and the controller the run stopped at 385.0 ns on the
reference node (reltol = 1e-3) and at 385.9 ns on CLK (5e-3), and a deck
that ran the routed controller beside the core, driving fixed loads while
the bridges drove the core, stopped at 135 ns on CLK (gear at 5e-3). With the
controller fed from the source through its own 0 V ammeter and the core
behind its 1 ohm without decoupling, the deck ran through at reltol = 1e-3
with trapezoidal integration in 4,479 CPU-seconds (signoff sim
sweeps/ourif.toml power on a copy of 73576a3). The fixture now feeds the
controller that way in every bench; the bridged controller draws nothing
from it.

Power over the limit from the PH1D net
--------------------------------------

That run measured the whole circuit at 340.2 uW at tt against at most 300:
158.3 uW in the routed controller, 165.8 uW for the core from VDD and 16.2 uW
from VREF. PH1D charges the PH inputs of all 40 sampling and share phase
gates every clock, a 3 um NMOS and an 8 um PMOS each, with its bus and its
24/48 um buffer, about 0.9 pF or 100 uW. The sampling edge does not need
that drive, so MNP is now 1.5 um and MPP 3 um, and the buffer 16/32 um with a
3/6 um driver. The core with the bridged controller then fell from 176.9 to
127.7 uW (the power deck with the RTL controller, gear at 5e-3). GB rises in
218 ps instead of 138 ps at the sampling edge at tt. A step further, MNP at
1 um, left G0 0.19 V below VDD at ss_cold when the phase_margin bench reads
it and missed phase_glitch, so it was not taken. The lighter net made PH1D
up to 0.04 ns faster, below the D behind the controller's output bounds, so
the two long delay stages went from 1.3 to 1.34 um. D is now 2.65 / 2.83 ns
at the slow Liberty corner and 1.22 / 1.16 ns at the fast one, 0.003 to 0.035
ns above the bounds' D (signoff sim sweeps/liberty.toml phase_margin).
At the nine crossed corners the phase_margin rows still hold (signoff sim
sweeps/crossings.toml phase_margin), phase_glitch at most 29.5 mV, at ss_hot.

Gain deck stopped after the phase-gate resize
---------------------------------------------

In the clean-clone CI run of 95fbc68 the gain deck (gear, reltol = 5e-3)
stopped on a time step too small at tt (244.6 ns) and ss_cold (532.4 ns),
both during a test-mode comparator decision, about 1 ns after PH2 rose.
With the earlier phase gates the same deck at tt ran past that point, and
with the new ones at reltol = 4e-3 it ran past both (first 0.6 us of the
CI run's decks, ngspice), but the ss_cold part alone took 47 CPU-minutes.
Whole runs at 4e-3 and at 3e-3 gave gain_match +1.83%, function_corners
1.60 LSB and test_offset_nominal +0.30 LSB at tt, and +1.96%, 2.08 LSB and
+0.41 LSB at ff_hot, the figures from before the resize, in about 50
CPU-minutes a run (signoff sim on copies of 95fbc68). At ss_cold neither had
ended after 70 CPU-minutes, so the deck stays at 5e-3 rather than risk CI's
time, and the three gain rows stay open with their ff_hot figures and the
earlier ones.

The stop was then traced in the CI run's tt deck, which stops at the same
point when run alone (183 CPU-s). itl4 = 40 stopped at the same time point.
All three stops fell 3.2 to 3.6 ns after CLK fell, about 1 ns into a
comparator decision whose differential input was about 0.1 mV, and each
ended with a time step of 2.5e-21 s, a step of delmin divided by 8, so
Newton failed at every step size from the last accepted point. After the
stop every node voltage was NaN, and with ngdebug set ngspice also reported
NaN nodes in the first operating-point iterations, which gmin stepping
recovered. Any rounding-level change moves the stop: at tt, abstol =
1e-11, vntol = 1e-5, chgtol = 1e-16 or a 1 ns maximum step each ran past
it, and stopping the run at 244.2 ns and resuming did too, so the failing
evaluation could not be isolated; the PSP instances, which ngspice loads
through OSDI, are not listed by its show command. The comparator alone,
with 101 decisions from 0 to +/-1 mV, ran through. Whole gain runs
(signoff sim of all three corners on copies of 19666db, about 44
CPU-minutes a run with 8 runs on 8 cores): abstol = 1e-11 and vntol = 1e-5
each ran every corner with the same codes, +1.83%, +1.61% and +1.96%,
1.60, 1.60 and 2.08 LSB, +0.30, +0.08 and +0.41 LSB at tt, ss_cold and
ff_hot; abstol = 1e-11 with vntol = 5e-5 stopped at tt at 1.045 us, again
3.6 ns after CLK fell. The gain deck now runs at vntol = 1e-5, 10 uV
against reltol's 3 mV on the top plates. The cause, a NaN in a device
evaluation near a slow decision, stays a hazard of every whole-core deck.

Cosimulation hung in the Icarus shim
------------------------------------

In the clean-clone CI run of 8438b48, made in a temporary folder whose name
had capitals, the agree runs at ss_cold and ff_hot stopped after 63 and 4
CPU-seconds and were still waiting 20 minutes later, each with both of its
threads asleep on a futex, and the run at tt failed after 22 minutes. All
three logs begin with the Icarus shim's "Unable to open input file" for the
.vvp path in lower case: the agree bench writes its own deck, ngspice
lowercases the path in d_cosim's sim_args, and the shim, which runs vvp in
a second thread and hands control over with condition variables, then
either ran on without a controller (tt) or left both threads waiting. The
decks that signoff writes were not hit, because signoff links the .vvp into
each run folder under a lowercase name. The controller is now built as a
Verilator library (the steps of ngspice's vlnggen script, in mk/ctrl.mk),
whose path in d_cosim's simulation parameter keeps its case (the tone deck
in a folder with capitals loaded it and its outputs switched) and whose
shim runs in ngspice's own thread. The gain deck at tt with the library gave
the same time points and codes as with Icarus, up to its stop at 244.6 ns
with the old tolerances (ngspice on the CI run's deck). The two hung runs
were stopped by hand so that the CI run could end.

Non-zero reset values in the cosimulated controller
---------------------------------------------------

The controller that starts the filter at rest resets to clock 13 of an odd
frame, with B in test mode, A parked and REST high. The first tone run at tt
with it (signoff sim of the shortened tone deck) gave its first valid code
37.5 ns early: the bench held RST_N low from time zero, the cosimulated
registers saw no falling edge, and they started from Verilator's zeros,
which had matched every reset value of the old controller. The fixture now
starts RST_N high and pulls it low at 1 ns, as the model's harness already
did, so the reset acts in every simulator whatever its values.

Whole-core decks from rest
--------------------------

With CH at rest from reset, every filter-mode code from frame 0 on is valid,
so the decks were cut to what their figures need (frames of 200 ns, counted
from the first clock edge at 10 ns):

========= ====== ===== ===========================================================
Deck      Before After Change
========= ====== ===== ===========================================================
tone      11.8   7.0   six codes of frames 0 to 5 against H(z) from rest
gain      18.8   14.0  filter-mode ramp from frame 7, valid from its first code
agree     17.7   14.9  staircase 48 clocks earlier, codes of frames 2 to 13
reject5m  11.8   8.0   reference codes of frames 0 and 1, tone from frame 2
fullscale 8.8    9.0   timing moved with frame 0, which now starts at 47.5 ns
========= ====== ===== ===========================================================

The agree staircase was not moved to frame 0 with its clocks unchanged,
because its twelve codes from frame 0 then reach only codes 27 to 98 and
repeat one code, which would narrow the comparison. Moved 48 clocks earlier,
it gives twelve codes within 0.6 LSB of the old ones, from 13 to 118. The
5 MHz tone leaves at most 1.24, 0.24 and 0.05 LSB of its start in the ideal
code one, two and three frames after it (worst of the four phases), so the
tone codes are taken three frames after the start.

Single runs at tt on the working tree that became 29032e2 (signoff sim, one
bench at a time, with at most one other simulation beside it): tone 0.775 LSB
rms (538 CPU-s), reject5m 30.1 dB at every phase (about 532 CPU-s a run),
gain +1.62%, 1.29 LSB and +0.30 LSB (984 CPU-s), agree 0.707 LSB (1,130
CPU-s, the model included).

A reference run of the shortened tone deck at tt with gear and reltol = 1e-4
was run by hand with ngspice on the deck that signoff wrote, starting with uic
from the node voltages of an operating point at 2e-3 (1,700 CPU-s, 280,322
iterations). Its six codes (96, 80, 29, 46, 98, 81) are those of the deck at
5e-3, so the codes differ by 0 LSB rms.

5 MHz deck stopped at ff_hot
----------------------------

In the first clean-clone CI run with the rejection bench inside (commit
d6093d8, stopped by hand once the failure was seen), all four ff_hot runs
stopped with a time step too small at 82.0 ns, 3.3 ns after CLK fell in clock
2 of frame 0, before the tone had started. That is the gain deck's old hazard
(a stop about 3.5 ns after a falling edge, inside a slow comparator
decision). At vntol = 10 uV, the gain deck's cure, all four ff_hot runs went
through (signoff sim on a52c263, 2,359 CPU-s for the four): 36.1 dB at phase
0 and 30.1 dB at 45, 90 and 135 degrees. In the clean-clone CI run of a52c263
that tolerance failed the ss_cold operating point, which fell back to a
transient one, and the four ss_cold runs passed the bench's 60 minutes (59
CPU-minutes each when stopped, against 8.9 to 9.2 at the default). The deck
therefore keeps the default tolerance, and the ff_hot item stays in
signoff/pending with the figures above. The tt and ss_cold runs at the
default read 30.1 dB at every phase (CI runs of d6093d8 and a52c263).

Ratio bench without the rest switch
-----------------------------------

The first clean-clone CI run with the rest switch (commit 29032e2) failed
signoff/cdac_array.toml: its ratio bench includes the leaf netlists by hand
and had no rest_switch, so ngspice stopped on an unknown subcircuit. The deck
now includes it, and the block's configuration passed again (signoff run on
d6093d8 and in its CI run).

Landing CI past its two hours
-----------------------------

The landing CI of 00a92aa was cut at 7,200 s while `signoff run` on
signoff/ourif.toml was still in its spec group; what it printed ends at the
lock check, so the run that held it is not known. Two hazards of that commit
can each hold a run for the bench's whole time-out, and the time-outs then
added up past CI's two hours (tone 60, gain 115, agree 110, reject5m 60
minutes a run, twelve reject5m runs):

- The operating point of the powered core failed at ss_cold in every deck
  (gmin and source stepping both failed, hand runs of the reject5m deck at
  default and 10 uV vntol), because CH, the top plates, the comparator tail
  and the inner nodes of the gate stacks float until reset and sampling define
  them. ngspice then fell back to a transient operating point, which took
  about 40 CPU-s in one run, failed on a time step in another with a changed
  source-stepping count, and ran past the hour at 10 uV in the CI run of
  a52c263.
- With zero input the first decision of each reference frame of the 5 MHz
  deck starts from a few uV (30 uV between CMPP and CMPN at ff_hot), and the
  slow regeneration stopped on a time step too small at 82.0 ns. Of nine runs
  of the first 100 ns whose reltol differed by up to 4%, only the one at
  5e-3 stopped, so such a stop moves with rounding and cannot be ruled out on
  another machine.

Fixes: the supplies and RST_N ramp up from zero in 2 ns and every
whole-core deck starts with uic, as the chip powers up, so there is no
operating point to fail (reset now falls at 3 ns; PH1D rises and falls once in
the ramp, and the code readers ignore edges before the first clock at 10 ns).
The 5 MHz deck holds its input half an LSB off zero, a bin centre, so that no
reference decision starts near zero, and the tone rides on that level. The
whole-core time-outs are about twice a run's time under CI's load (tone,
fullscale and reject5m 30 minutes, gain 45, agree 60), so that a run that
crawls fails inside CI.

Checks: the tone deck at tt started with uic gave the codes of the start
from an operating point (96, 80, 29, 46, 98, 81; 0.775 LSB rms). The first
100 ns of the 5 MHz deck with uic ran through at tt, ss_cold and ff_hot.

Clean-clone CI of 3ceddcd: 2,980 s, exit 0, nothing else on the machine.
reject5m read 36.1 dB at every phase at tt and ss_cold and 36.1/30.1 dB at
ff_hot (30.1 dB at phases 0 and 135, where one code moved), all twelve runs
through, 10.3 to 11.3 CPU-minutes each. The agree ss_cold run took 17.8
CPU-minutes, against 32.5 and 38.6 in the CI runs of a52c263 and d6093d8,
which had started from the transient fallback. Tone, gain, model and block
figures equal those of the CI run of a52c263; agree read 0.707, 0.764 and
1.00 LSB.

Power deck in the supply ramp
-----------------------------

The power deck, with the routed controller at transistor level, stopped on a
time step too small at node supply 0.84 ns into the 2 ns ramp under
trapezoidal integration, with uic (signoff sim sweeps/ourif.toml power on
3ceddcd) and from the operating point at zero supply (0.77 ns, by hand).
Gear at the same reltol = 1e-3 ran the first 30 ns through by hand, but the
whole deck stopped at 1.02 ns under signoff sim, and a 40 ns cut at 1.16 ns.
With the largest step held to 100 ps the 40 ns cut ran through under both
methods (150 CPU-s trapezoidal, 198 CPU-s gear, beside a CI run). The deck
keeps the trapezoidal rule with a 100 ps largest step, so the shared fixture
keeps its 2 ns ramp.

Offset bench from the supply ramp
---------------------------------

The offset bench writes its deck with uic and ignores BISO edges before the
first clock. Samples 1 and 2 at tt ran through (signoff sim sweeps/ourif.toml
offset --corner tt --samples 2 on 3ceddcd, 8.5 frames each): A -0.0625 and
-0.1875 LSB, B -0.0625 and +0.0625 LSB. The sweep of 087e3c0 read +0.3125 and
+0.0625 LSB for A and +0.3125 and -0.1875 LSB for B on the same seeds, before
the controller's restructure and the start at rest, so the two are not the
same circuit; the whole sweep was not rerun.

Tests on a fresh clone
----------------------

On a fresh clone, ``make test`` alone failed 4 of 174 tests (test_agree and
test_model need the model harness, which only ``make all`` built; checked on
a clone of 3ceddcd). ``test`` now depends on ``all``, and the same fresh
clone passed all 174 with ``make test`` alone.

The whole power deck with the 100 ps step ran through (signoff sim
sweeps/ourif.toml power --corner tt on 96ac2d5 with this deck, 1,561 CPU-s,
beside a CI run): 291.9 uW at tt, of which 163.6 uW in the routed controller,
110.3 uW for the core from VDD and 18.1 uW from VREF. It is the first run
with the rest switch and the REST register. The controller's routed wires
are not in the deck, so the row is still listed. core_power, the CI guard of
the core's part, is now at most 136 uW (300 uW less the 163.6 uW of this
run), against 129.2 uW on the tone bench.

A second clean-clone CI, of 96ac2d5 (make test building what it reads, the
power deck on gear, which is no CI bench; the power sweep ran beside it for
26 of its minutes): 2,823 s, exit 0, every figure as in the run of
3ceddcd.

Power row with the routed wires
-------------------------------

The README, the datasheet and the pending list showed the power row as
291.9 uW against at most 300 uW, read as met, with a remark that the
controller's routed wires were not in the deck. The power deck runs the
routed gates without the flow's wire capacitance, and the estimate of those
wires (about 2.54 pF on 594 nets, about 25 uW at 80 MHz) had never been added
to the row. With it the row reads about 317 uW, missed by about 17 uW. The
documents and the pending row now say missed and give both figures; the row
stays pending. No simulation was run for this change, and the design is not
changed yet.

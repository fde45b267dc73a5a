Ourif architecture
==================

Ourif is one channel of a 7-bit, 5 MS/s SAR ADC on IHP SG13G2 whose capacitor
DAC is also a discrete-time filter. Sixteen input samples taken at 80 MHz land
on the units of one CDAC, each bank of four samples shares charge with a
history capacitor CH, and the held charge is then the output of

  H(z) = (1/48) (z^-1 + ... + z^-16) / (1 - (2/3) z^-4)

with z one period of the 80 MHz clock. This is the filter of Eq. (8) of Lin et
al., "A Flexible 500 MHz to 3.6 GHz Wireless Receiver with Configurable DT FIR
and IIR Filter Embedded in a 7b 21 MS/s SAR ADC" (Section III-I). Its FIR zeros
fall on every multiple of 5 MHz, and its DC gain is exactly 1. Two interleaved
CDACs let one sample while the other converts.

Signal path
-----------

- The input is sampled on the bottom plates through CMOS transmission gates
  while the top plate of the sampling CDAC is held at VREF. Four units that
  sample together form a slot with one bottom node.
- A bank is four slots (16 units). After its last slot has sampled, its bottom
  nodes are joined to the CH bus for 2.5 clocks through one small share gate
  per node. CH (32 units) keeps its second plate at VREF. One CH in each half
  serves both CDACs.
- CH starts at rest. A PMOS in each half (rest_switch) holds the CH bus at
  VREF from reset until the first bank shares, and again whenever CH holds no
  history that a code still needs, so the first codes are the response of
  H(z) from zero initial state.
- The top plate of a CDAC opens after its last bank has shared. Its charge is
  then the sum over all 64 units, so the banks are joined by the conversion
  itself (Lin et al., Section III-K, footnote 7).
- For conversion every bottom node is driven to VREF or VSS. The top plate
  reads VREF + a (VDAC - VF), with VF the filtered input and a the top-plate
  attenuation, and the StrongARM resolves the sign of the difference between
  the halves.
- In test mode (TEST high) all 20 bottom nodes of the sampling CDAC track the
  input together and open on the edge that closes slot 15 in filter mode. No
  bank shares. The top plates open on the same clock as in filter mode, so
  both modes carry the same sampling-switch charge.

Blocks
------

Leaf blocks are xschem schematics, one block a file. SPICE subcircuits above
them build one half and the core. The controller is SystemVerilog.

============== ========= ==========================================================
Block          Kind      Contents
============== ========= ==========================================================
cdac_array     leaf      One half: CDAC A and B (64 units each), CH (32 units),
                         trim capacitor on the CH bus, dummy ring. Unit cap_cmim
                         of about 25 fF. MIM top plate on the comparator side.
slot_cell_4u   leaf      Per bottom node: sampling TG, share TG, split driver
slot_cell_2u             (PMOS to VREF and NMOS to VSS, each with its own gate).
slot_cell_1u             The 2u and 1u cells are the 4u cell scaled with their
                         capacitance.
top_switch     leaf      PMOS from a CDAC top plate to VREF.
rest_switch    leaf      PMOS from a CH bus to VREF, closed while REST is high.
iso_switch     leaf      TG from a CDAC top plate to the comparator input.
strongarm      leaf      NMOS-input StrongARM latch, evaluating while PH2 is high.
sr_latch       leaf      NAND SR latch that holds the decision.
nonoverlap     leaf      PH1D (CLK delayed on both edges) and PH2 (CLK low,
                         PH1D low and AISO or BISO high).
phase_gate     leaf      G = EN and (PH or HOLD), with its complement. The top,
                         iso and rest gates have PH and HOLD tied to VDD, so G = EN.
cdac_half      SPICE     cdac_array, 40 slot cells, two top and two iso switches,
                         one rest switch.
phase_gen      SPICE     nonoverlap and 45 phase gates (32 sample, 8 share, 2 top,
                         2 iso, 1 rest).
ourif_core     SPICE     Two cdac_half, phase_gen, strongarm, sr_latch.
ourif_ctrl     RTL       Frame counter, selects, SAR register, output, test mode.
============== ========= ==========================================================

Each half-CDAC has 16 slots. The SAR splits each half into sides H and L of
groups {16, 8, 4, 2, 1, 1} units. Groups 16, 8 and 4 are whole slots, and the
last slot of each side is split into nodes of 2, 1 and 1 units, so each CDAC
has 20 bottom nodes. Each group takes its slots from different banks:

===== ============================= ===== =============================
Group H side (slots)                Group L side (slots)
===== ============================= ===== =============================
H0    0, 4, 8, 12                   L0    2, 6, 10, 14
H1    1, 5                          L1    3, 7
H2    9                             L2    11
H3-5  13 split into 2, 1, 1 units   L3-5  15 split into 2, 1, 1 units
===== ============================= ===== =============================

Array layout
------------

We draw cdac_array with one Magic script (layout/cdac_array.tcl), from which
make writes the GDS. Every unit is the kit's cap_cmim, painted as its Metal5
bottom plate, MIM, TopVia1 field and TopMetal1 top plate, on a 7 um pitch in
18 columns and 12 rows.

- The outer ring holds the 56 dummies. Their bottom plates are tied to the
  VSS grid and their top plates are joined in a TopMetal1 ring that drops to
  VSS at one corner, beside the substrate tie.
- Rows 1 and 10 hold CH, 16 units each, symmetric about the centre. Their
  top plates are strapped on TopMetal1 and leave on TopMetal2 to the VREF
  rail at the right. Their bottom plates go on Metal4 straps to the CHB spine,
  which also takes the trim capacitor outside the ring.
- Rows 2 to 9 hold the twins. Each unit of A sits beside its twin in B, and
  every other pair of columns is mirrored (A B, B A, A B, ...), so a column
  of A borders only its twin column of B.
- A 4-unit slot takes the four mirror images of one site about the array
  centre, so every slot shares the centroid of CH. Split slots 13 and 15 give
  their 2-unit node one diagonal pair and their 1-unit nodes the other two
  images. Bank b keeps to the two A columns (and two B columns) b pairs in
  from the edges, so the wires beside a node all belong to its own bank.
- A Metal5 grid on VSS runs between every pair of plates, with a Metal3 wall
  under each vertical strip. It is the grounded shield between twins.
- Each bottom plate is tapped in its lower margin, outside the MIM, down to
  one Metal3 wire for each node in its column. Wires of A run down to Metal4
  buses below the ring and wires of B run up to buses above it, a group for
  each bank with 1.6 um between groups. Top plates are strapped a column at a
  time on TopMetal1 and collected on TopMetal2, TA between rows 4 and 5 and
  TB between rows 6 and 7.

Every port is labelled in the top cell: TA, TB and VREF on TopMetal2, CHB and
the 40 node buses on Metal4 (nodes at the left end of each bus), VSS on the
Metal5 grid.

The schematic (xschem/cdac_array.sch) holds the devices alone, so LVS compares
real devices, and every bench takes the extracted cdac_array. The wiring that
extraction finds is far above the old estimates: 45 to 51 fF on a 4-unit
node against 6 fF, 125 fF on CHB against 24 fF, and 84 to 88 fF on a top
plate against 20 fF.

Ports
-----

======== ========= ============================================================
Port     Direction Function
======== ========= ============================================================
INP, INN input     Differential input, 0.1 V to 1.1 V each about VCM = 0.6 V.
                   Full scale 2.0 Vpp differential, 1 LSB = 15.6 mV.
VREF     input     1.0 V reference: DAC high level, top-plate reset, CH plate.
CLK      input     80 MHz clock, 50% duty.
RST_N    input     Asynchronous reset, active low.
TEST     input     Test mode: all 64 units sample at once, no history share.
DOUT     output    Code, 7 bits, offset binary, mid scale 64.
DVALID   output    High for one clock with each new valid code.
VDD, VSS supply    1.2 V (1.14 V to 1.26 V).
======== ========= ============================================================

Inside the core the controller drives 32 sample EN and 32 sample HOLD lines,
8 share EN and 8 share HOLD lines, 2 top and 2 iso enables, the REST line and
96 driver gate lines, and reads the SR latch.

Clock phases and select timing
------------------------------

Every sampling edge is the falling edge of one delayed clock, PH1D, which is
CLK delayed by D on both edges (about 1.7 ns at tt). Every sampling and share
gate is driven by a phase gate

  G = EN and (PH1D or HOLD)

where EN lines change just after the rising edge of CLK and HOLD lines just
after the falling edge. An EN line therefore changes while PH1D is low and a
HOLD line while PH1D is high, so G never glitches. G turns on at the PH1D rise
of the clock in which EN rose, HOLD bridges the following low phase of PH1D,
and G turns off exactly at the PH1D fall of the clock in which HOLD fell. A
slot thus tracks for 1.5 clocks and a share lasts 2.5 clocks without a break.

The margin of each select against PH1D is D minus the delay TQ from the CLK
port to the select, the controller's own clock tree included. It must be at
least 0.5 ns at every corner. The transistor benches run the RTL through
bridges whose outputs cross mid-rail TQ = 0.4 ns after the clock edge (a
0.35 ns delay and a 0.1 ns edge). The routed controller is held to D - 0.5 ns
at each Liberty corner of the flow, with D from the phase_margin bench at that
corner's supply and temperature. EN lines and driver lines count from the
rising edge of CLK against the PH1D rise, and HOLD lines (sample and share
HOLD, top and iso) from the falling edge against the PH1D fall. No minimum
delay is needed, because half a clock plus TQ always exceeds D.

======= ================== ============== ==================
Corner  Process and PVT    D rise / fall  Bound EN / HOLD
======= ================== ============== ==================
slow    ss, 1.08 V, 125 C  2.65 / 2.83 ns 2.12 / 2.32 ns
typical tt, 1.20 V, 27 C   1.72 / 1.71 ns 1.20 / 1.20 ns
fast    ff, 1.32 V, -40 C  1.22 / 1.16 ns 0.70 / 0.65 ns
======= ================== ============== ==================

The bounds come from the D of the earlier non-overlap cell (2.62 / 2.82 ns
slow, 1.20 / 1.15 ns fast). The present cell, with smaller PH inputs on the
phase gates and longer delay stages, is 0.003 to 0.035 ns slower at both
Liberty corners (signoff sim sweeps/liberty.toml phase_margin), so the
bounds hold with that much more margin.

The fast corner binds. Every register that moves in only some clocks runs
behind one of seven clock gates: the mode registers and the DVALID mask, the
slot-0 EN registers, the drive and REST registers, three pairs of SAR decisions and
the output register. Only the counter and its falling-edge copy stay on the
free clock. Each gate is the kit's integrated clock gate (sg13g2_lgcp_1),
whose latch is open while CLK is low, so a gated clock cannot glitch. The RTL
simulates it as a latch and an AND gate, and the flow keeps the cell although
its platform leaves it out of mapping. After the tree is built, the flow
removes the root buffer and the buffers behind each gate, so a gated register
is about 0.1 ns later than a free one at the fast corner. The SAR decisions
are held as a raise and a lower register for each group, which clear at the
rising edge of clock 12, so each driver line is one gate from a register. A
mode register moves only at the rising edge that starts clock 15, where every
HOLD line that it selects is low in both modes, so the HOLD decode reads it
directly and the flow carries a false path, with that reason, from the mode
registers to the HOLD ports.

The top and iso enables are HOLD-type lines (they change after the falling
edge). The HOLD-type lines are decoded from a copy of the counter retimed on
the falling edge, so a reset released near either edge cannot shift them
against the EN lines. The copy keeps the clock as two one-hot quarters, so
each HOLD line decodes its slot in one gate.

PH2, the comparator clock, is high only while CLK is low, PH1D is low and
one iso switch is closed (AISO or BISO), and its rising edge is slowed by
about 0.45 ns. The comparator therefore fires after the sampling and share
gates have opened, never across their edge, and only in clocks 1 to 9 of a
frame. In the other seven clocks both iso switches are open and the
StrongARM stays in reset, so its floating inputs are not pumped by kickback.
An iso enable changes TQ after the falling edge, D - TQ ahead of the PH1D
fall that could start a PH2 pulse, so the gating cannot cut a pulse short.
The iso switch opens half a clock after the StrongARM's last reset edge (the
rising edge of clock 10), so that reset kick still lands on the top plate and
not on the isolated comparator input.

Frame timing
------------

A frame is 16 clocks (200 ns). In even frames CDAC A samples and B converts,
in odd frames the reverse. Clock c of the frame, for the sampling CDAC X and
the converting CDAC Y:

====== ======================= ========================================== ==============
Clock  Sampling CDAC X         Converting CDAC Y                          CH shares with
====== ======================= ========================================== ==============
0, 1   slots 0, 1 sample       bank 3 shares                              Y bank 3
2      slot 2                  top opens on the falling edge (iso closed  Y bank 3
                               since the falling edge of clock 1), share
                               gates at the PH1D fall
3      slot 3                  drivers to the initial state, compare 1
4 to 6 slots 4 to 6            compares 2 to 4                            X bank 0
7      slot 7                  compare 5
8, 9   slots 8, 9              compares 6, 7                              X bank 1
10     slot 10                 decision 7 registered, code out, DVALID;   X bank 1
                               iso opens on the falling edge
11     slot 11                 code still driven; top closes on the
                               falling edge
12, 13 slots 12, 13            drivers to the initial state (parked),     X bank 2
                               top held at VREF
14     slot 14                 drivers off, bottom nodes float parked     X bank 2
15     slot 15                 idle, slot 0 of Y starts tracking
====== ======================= ========================================== ==============

- Slot k tracks from the PH1D rise in clock k-1 and samples at the PH1D fall
  in clock k, so the samples are exactly one clock apart.
- Bank b of X shares from the PH1D rise in clock 4b+4 to the PH1D fall in
  clock 4b+6 (bank 3 in clocks 0 to 2 of the next frame).
- A bottom node is never connected to two of input, CH bus and driver at once,
  and each hand-over leaves about half a clock (5.1 ns from the bank 3 share
  to the drivers at tt).
- The code stays on Y's drivers until the top has returned to VREF at the
  falling edge of clock 11, so no floating bottom node is kicked above VDD,
  and the iso switch has opened a clock and a half before any bottom node
  moves.
  In clocks 12 and 13 the drivers go to the initial state of a conversion (H
  groups at VREF, L groups at VSS) with the top held, and all drivers are
  released at the rising edge of clock 14, one clock and D before slot 0 of Y
  starts tracking. Every bottom node therefore waits for its slot at a level
  fixed by its group, whatever the last code was, so the charge that a
  joining slot kicks into its neighbour is a gain term plus a term common to
  both halves. The same level keeps the top plate in range when all nodes
  join at once in test mode. In a linear RC model of one half at ss, -40 C
  and a 1.1 V input, parking every node at VSS pushes the held top to about
  1.58 V, while the initial state gives about 1.31 V, the compare-1 range.
- Y's iso switch closes while Y's top is still held, so the comparator input
  starts every conversion from VREF. The top opens TQ after the falling edge in
  clock 2, before the share gates open at the PH1D fall D after that edge.
- In test mode the 20 nodes of X track from the PH1D rise in clock 0 and
  sample at the PH1D fall in clock 15, the edge of slot 15. All 64 units then
  settle through the source and the top switch in series (about 5 ns), so
  they get the whole frame. The other CDAC is converting or idle meanwhile.
- TEST is latched for each CDAC at the rising edge that starts clock 15 of the
  frame before its sampling frame, which is where its slot 0 starts tracking.
  Each CDAC has its own mode register, and at each latching edge only the
  register of the CDAC that samples next takes TEST. The latched mode governs
  that CDAC until its code is out.

Start at rest
-------------

The filter starts from zero initial state after reset and after every change
into filter mode, so its first codes are valid.

- CH is the only state of the filter that outlives a frame. REST closes a
  1.5/0.13 um PMOS from each CH bus to VREF, so both buses sit at VREF with no
  charge on CH and no differential. Its gate comes from a phase gate with PH
  and HOLD tied high, like the top switches.
- REST is a register, set by reset and cleared at the rising edge that starts
  clock 3. At the rising edge that starts clock 14 it is set again when the
  CDAC sampling in that frame is in test mode, so it holds CH in clocks 14 and
  15 and in clocks 0 to 2 of the next frame. Then neither CDAC shares (a
  test-mode CDAC shares nothing, and the next sampler's bank 0 shares from
  clock 4), and the next filter-mode bank finds CH at rest.
- Reset puts the controller in clock 13 of an odd frame, with B in test mode
  and A parked at the initial state. The count holds until the first rising
  edge after reset has set the run register, so a reset released near that
  edge moves one register only, and the second edge repeats every load of the
  first. The first edge releases A's drivers and starts B tracking in test
  mode, the third latches A's mode and starts slot 0 tracking (clock 15), and
  the fourth starts clock 0 of frame 0. Frame 0 is therefore an ordinary
  sampling frame for A, whose nodes wait parked as after clock 13, and B,
  which tracked the input for three clocks, converts a code that is not
  used.
- DVALID rises with A's code of frame 0, in clock 10 of frame 1, and with
  every code after it. After a change into filter mode the converting CDAC
  is in test mode and shares nothing, so CH is at rest before the new
  filter-mode CDAC's bank 0 shares, and its code is valid. A change into test
  mode needs nothing, because test-mode codes do not use CH.
- The ideal response that every bench compares with starts from zero at slot 0
  of frame 0 and of every filter-mode frame that follows a test-mode frame.
  The valid codes therefore carry the filter's start-up transient: for a DC
  input x the first five codes fall short of x by 0.401, 0.079, 0.016, 0.003
  and 0.0006 of x.
- CH at VREF is 0.4 V above the input's common mode. The differential start is
  exact, and the common mode settles with the same pole: the first code's VF
  sits about 0.16 V above VCM (0.401 of 0.4 V), which lowers the comparator
  common mode of that code to about 0.76 V and moves its top plates away from
  VDD. The second code sits 0.03 V high. The comparator bench at 0.75 V instead
  of 0.9 V decides on 1 mV in 2.05 ns at ss_cold (1.44 ns at tt, 1.32 ns at
  ff_hot), against 1.75 ns at 0.9 V, so the first code after rest converts with
  less than the 2 ns design margin but inside the clock.
- The PMOS settles CH, its bus and the slot cells on it (about 1.2 pF) in tau
  of about 2.5 ns at ss_cold, so the six clocks between the first edge and
  the release leave far under 1e-5 of any start. Off, its gate is at VDD and VREF is its source
  while CH is below VREF, 0.14 V or more past off; above VREF (a CH bus up to
  1.1 V at 1.14 V supply) its gate sits 0.04 V past off and it leaks about
  1 nA at ff, 85 C, 0.2 mV a frame on 1 pF, under 0.02 LSB at the output.
  Its channel charge at release (about 1 fC) lands on both CH buses alike.

Conversion
----------

The halves start each conversion with H at VREF and L at VSS, so the DAC
differential is zero and its common mode is VREF/2. Compare k happens in PH2 of
clock k+2 and is registered at the rising edge that starts clock k+3. After
decision k (k = 1 to 5) group k-1 moves on each half in opposite directions (a
one moves the P half's L group up and the N half's H group down), so the
differential moves by 32, 16, 8, 4 or 2 LSB and the common mode stays put.
Decision 6 moves the last 1-unit group of one half's L side up (P for a one, N
for a zero), 1 LSB. Seven compares give seven bits.

- The comparator takes the N half on its positive input, because a larger
  input pulls the P top plate down.
- The comparator common mode is VREF + VREF/2 - VCM = 0.9 V.
- At compare 1 with a full-scale input a top plate reaches about 1.36 V, above
  an off PMOS gate at VDD = 1.14 V. The top switch (1.5/0.13 um PMOS) keeps the
  shortest length, which gives the least leakage for its 2 kohm: at
  L = 0.5 um it would need about 3.9 um and leak about 0.8 uA. The iso switch
  (1/0.5 um, both devices) is not resistance-critical, and at that length its
  PMOS leaks 206 nA instead of 475 nA at 0.13 um.

Budgets
-------

================== ============================================= ==============================================
Quantity           Budget                                        Basis
================== ============================================= ==============================================
Power at tt        300 uW from VDD and VREF: controller 120,     A sg13g2_dfrbp_1 takes about 32 fJ per idle
                   phases and clock 60, comparator and latch 31, clock, 2.6 uW each at 80 MHz, so few flip-flops
                   drivers and switch gates 40, margin 49        run on the free clock. The comparator fires
                                                                 in 9 of 16 clocks.
Untrimmed offset   comparator sigma 2.5 mV, injection mismatch   3 sigma = 0.56 LSB against 1 LSB; the front
                   sigma 1.5 mV, mean 0.2 LSB                    end measured 0.40 to 0.59 LSB
Sampling           0.1 LSB within the 1.5-clock window at        about 8 tau in 18 ns
                   ss_cold, 0.1 V to 1.1 V, source 1 kohm
Share              0.1% within 2.5 clocks at ss_cold             pole stays at 2/3
Top-plate hold     about 2 kohm for the top switch at ss_cold    a joining slot's push on the top is about
                                                                 6% left at the previous slot's edge, a
                                                                 gain term of 0.1% to 0.5%
IIR ratio          C_H,total / C_bank,total = 2.00 +/- 3%        22.3 dB at 4 MHz at 2/3, 21.5 dB at 0.64
Filter vs test     under 1.5% at every corner, plus up to 0.5%   share charge on CH is tripled at DC; the
                   from the neighbour kick                       kick of a joining slot is a gain term
Comparator         decision under 2 ns for 1 mV at every corner  SNDR of 40 dB leaves 4.9 mV rms; the slowest
                   and crossing; noise 1 mV rms (estimate from   decision is hot at the slow corner
                   .noise); inputs within 0.1 V of VDD
Select margin      D - TQ of at least 0.5 ns at every corner     glitch-free phase gates
Top-plate leakage  top switch 695 nA and idle iso PMOS 206 nA    about 0.5 LSB near full scale against the
                   at ff, 85 C, 1.14 V with the top at 1.36 V    1.5 LSB of fullscale_leakage
CH rest switch     off: under 1 nA at ff, 85 C, 1.14 V with CH   0.12 mV a frame on CH, a steady IIR shift of
                   at 1.1 V (0.14 nA at 0.1 V); release charge   0.004 LSB; the release charge lands alike on
                   about 1 fC on each CH bus                     both buses (common mode about 1 mV)
================== ============================================= ==============================================

Benches and rows
----------------

Every whole-core bench is a plain deck over the core with the extracted
array, with the RTL controller run by d_cosim (a Verilator library) through bridges with
0.35 ns delays and
0.1 ns edges, except the power bench, which runs the routed controller as
kit standard cells at transistor level. The block benches run one block or
the front end with bench selects. Inputs come through 1 kohm per side,
CLK through 50 ohm with 100 ps edges, VREF through 10 ohm and VDD through
1 ohm. The supplies ramp up from zero in 2 ns and the whole-core decks start
with uic, without an operating point; RST_N falls at 3 ns and the first CLK
edge comes at 10 ns.

=============================== ============ ========================================================
Row                             Bench        Stimulus
=============================== ============ ========================================================
rejection_5mhz                  reject5m     +0.5 LSB, a bin centre, from reset (reference codes
                                             of frames 0 and 1, from rest), then a full-scale 5 MHz
                                             tone on it from frame 2 at phase 0, 45, 90 or 135 degrees
                                             (codes of frames 5 and 6, where the tone's start moves
                                             no ideal code by more than 0.05 LSB); 8 frames
gain_match, function_corners    gain         test mode from reset, then filter mode from frame 7,
                                             valid from its first code, each a ramp from -43.75 to
                                             +43.75 LSB at 17.5 LSB a frame (a half-integer step,
                                             so quantisation errors alternate); 14 frames
offset, offset_stretch          offset       test mode, a tester sets A's level in even frames and
                                             B's in odd frames; the code at zero input names the
                                             1 LSB bin of the step, three halvings reach 0.125 LSB,
                                             and an end of the bracket no code has confirmed is
                                             simulated; long sweep
function_typical                tone         1.25 MHz at 0.9 of full scale in filter mode, the six
                                             codes of frames 0 to 5 from rest; prints the range of
                                             CMPP and CMPN; 7 frames
power                           power        the same tone, the routed controller as kit cells on its
                                             own ammeter, averaged over frame 1; long sweep
core_power                      tone         VDD and VREF power of the core over frame 5 at tt,
                                             with the selects from the bridges
fullscale_leakage               fullscale    test mode at +60.5 and -60.5 LSB, ff_hot at 1.14 V
neighbour_kick                  kick         one half, slot 1 joining 6.25 ns before slot 0's edge
history_ratio_low, _high        ratio        AC capacitance of the CH bus and of each bank
share_residual                  share        one bank into CH at five CH levels, two of them ending
                                             near 0.6 V
select_margin_en, _hold,        phase_margin phase_gen with bench selects TQ after each edge
top_before_share, phase_glitch
comparator_decision             comparator   +1 and -1 mV on the top plates at 0.9 V common mode,
                                             through the iso switches with the idle CDAC's open one
                                             beside them, PH2 from the non-overlap cell
frontend_offset                 frontend     the same front end in a conversion, bisected to a
                                             0.125 LSB bracket, 20 mismatch samples
logic_reset                     logic_reset  the controller's reset test in Icarus, RTL and gates
attenuation_9_11mhz,            model        block simulations of the corner, then the model: a
attenuation_4_6mhz,                          quadrature pair of 0.9 V tones at 0.1 MHz steps through
sndr_test_mode                               each band, five mismatch seeds; 512 test-mode codes of
                                             a 0.95 V tone, 53 cycles in the record
model_agreement                 agree        filter mode from reset, eight DC levels (-36.5, -8.5,
                                             +8.5, +44.5, -20.5, +30.5, -52.5, +56.5 LSB) changed
                                             1.5 ns after the CLK rise of clocks 27, 50, 74, 95,
                                             118, 132 and 177, counted from frame 0; codes of frames
                                             2 to 13 against the model's on the same input, with
                                             the corner's block parameters and no noise or
                                             mismatch; 14.9 frames
logic_bench                     logic_bench  the controller around the model with ideal parameters,
                                             inputs stepped every third clock, codes against the
                                             ideal H(z) and DVALID against the documented frame
flow_route, flow_setup_*,       flow         the routed controller retimed alone at the slow, fast
flow_hold_*, ph1d_margin_*                   and typical Liberty corners with a 5% derate
=============================== ============ ========================================================

The long sweeps are configured in sweeps/ourif.toml and run with make
sweep-offset and make sweep-power, because their 61 whole-core runs need far
more CPU than CI has, and the power deck, with the
routed controller at transistor level, runs longer than CI's other runs
together on its own core. The codes are compared with the ideal H(z) applied to the input at the actual
sampling edges (the falling edges of PH1D in the same run), so every
whole-core figure is independent of the bench's frame alignment.

Real-number model
-----------------

The model (rtl/ourif_model.sv) follows the charge of both halves through
every switch event, driven by the controller RTL with the bench timing of the
decks. In each half the unknowns are the two top plates and CH, together with
whatever bank nodes are joined to it. A bottom node is linked to the input, to
CH, to a driver or to nothing, as G = EN and (PH1D or HOLD) and the driver
lines say, with PH1D taken as CLK delayed by D. At every event the openings
are applied first and the closings second, and the charge equations are
solved again, so each sample is the input at the opening of its gate and each
share conserves charge over the bank's nodes, their parasitics and CH.

- A sampling gate leaves its channel charge on the node. The held level is
  the input plus a gain term and an offset, both read from a 4-unit node
  that samples three levels while its neighbour joins, as in the frame.
- A share leaves the measured residual of its bank-to-CH difference on the
  nodes, and the share-gate charge on CH and on the nodes, read at two share
  levels so that the part which follows the level is kept.
- A released top plate keeps its charge, so the banks are joined by the
  conversion, and the drivers then move it through the unit capacitances
  against the top-plate and comparator capacitances.
- The comparator decides as PH2 rises, on the N half minus the P half, less
  its offset, plus a Gaussian noise draw, and DEC holds until the next
  decision.
- Every unit gets its own Gaussian draw of the kit's cap_cmim mismatch (1%
  divided by the square root of the unit area in um^2, 0.25% for the drawn
  unit), from a fixed seed, and each CDAC keeps its own draw.
- kT/C noise is added at every sampling and share edge.

The model bench (``model``) takes the parameters from block simulations at
the same corner: every bottom-node, CH, top-plate and comparator capacitance
by AC analysis of one half with the extracted array and its slot cells, the
share residual and share-gate charge from one bank sharing into CH twice, the
sampling gate's charge from one slot, D from the
non-overlap cell, the nominal comparator offset from the front-end bisection,
and three noise figures from .noise. ngspice has no periodic noise analysis,
so the noise figures are estimates. The comparator's is the input pair and
tail at the evaluation bias, weighted by the integration window. The kT/C
figures are the sampling and share networks as they stand just before their
switches open, integrated to 1e13 Hz.

The attenuation rows are judged on the held differential at compare 1,
before quantisation, because a 7-bit code cannot resolve 33 dB. For each
frequency a pair of runs in quadrature gives the largest output that any
input phase gives, over every settled frame of both CDACs, at 0.1 MHz steps
through each band and five mismatch seeds. The SNDR row takes 512 test-mode
codes of a 0.95 V tone with 53 cycles in the record (coherent, no window),
with mismatch and noise on.

The model leaves out the input RC, the top switch's charge, the coupling
between twin units, the top-plate leakage and the comparator's decision
time.

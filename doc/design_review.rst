Design review
=============

The plan was reviewed before design work by readers who had no part in it and
who had only the specification and the plan. Each finding below came with a
worked failing case. A second reading of the plan added findings 10 to 13, and
the select timing that fixes findings 10 and 13 was reviewed again as a change
of architecture (findings 14 to 25). A reading of the first whole-core
netlists, benches and scripts, with benches rerun, gave findings 26 to 35.
The bottom-node parking and the gated comparator clock that fix two of them
were reviewed as a change of architecture by a reader who had only the
specification and the changed plan (findings 36 to 40). A reading of the
controller's RTL and testbenches, with the synthesised netlist timed in
OpenSTA (ideal clocks, 10 fF loads, 5% derate), gave findings 41 to 45. The
start of the filter at rest (finding 47) was reviewed as a change of
architecture by a reader who had only the specification and the changed plan
(findings 48 to 53). No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, 1.14 V, -40 C a minimum-length TG is near or below threshold at
       mid-rail. A 0.15/0.13 um share gate is then 15 to 150 kohm, a share is
       left up to 37% short, and the pole moves from 2/3 to 0.79 (17.8 dB at
       4 MHz). Neither the 5 MHz notch nor the DC gain shows it.
     - blocker
     - Switch lengths of 0.2 to 0.3 um, slots tracking for 1.5 clocks, shares
       of 2.5 unbroken clocks, so share gates stay small.
     - share_residual at every corner; later model_agreement, whose staircase
       shows the pole
   * - 2
     - In filter mode a slot's channel charge stays on the slot while the top
       is held, but test mode opened its top first and dropped it. With 2 fF
       gates on 50 fF units filter gain came out 4% above test gain.
     - major
     - Test mode opens its sampling gates on the filter-mode edge and its tops
       on the filter-mode clock. Unit raised to about 25 fF. Share charge on
       CH, tripled at DC, budgeted under 1.5%.
     - gain_match at every corner
   * - 3
     - The pole is C_H,total / (C_H,total + C_bank,total), and the CH bus
       parasitic is unrelated to the bank's. At 30% on bank nodes and 5% on
       the bus the pole is 0.618 and 4 to 6 MHz reaches only 20.9 dB.
     - major
     - The ratio C_H,total / C_bank,total = 2.00 +/- 3% is budgeted, with a
       trim capacitor on the CH bus.
     - history_ratio_low and history_ratio_high at every corner
   * - 4
     - Selects that change after the rising edge race a PH1D that rises a few
       gate delays after it. Bank 3's share gates stayed on for 0.1 ns while
       its nodes were driven, pulling CH by 7.6% a frame.
     - major
     - Selects change only where PH1D cannot see them (finding 14), with
       0.5 ns of margin at both extreme corners.
     - select_margin_en, select_margin_hold, phase_glitch at every corner;
       gain_match and rejection_5mhz at ss_cold and ff_hot
   * - 5
     - Two DC levels per mode give one code each, so a true 0.03% gain
       mismatch read 2.0% and a true 4.9% could read 2.9%.
     - major
     - Slopes by least squares over ramps (finding 11).
     - gain_match; the slope fit has known-answer tests
   * - 6
     - Five bisection steps on both CDACs need 11 frames, not 6, and the
       gate-level power run was not counted. The CI run came to 91 to 114
       minutes against a 120-minute cut.
     - blocker
     - One transient per offset sample, with the tester setting A's level in
       even frames and B's in odd frames. Power run limited to four frames.
       CPU time of every bench measured and recorded.
     - the CI time table in the README
   * - 7
     - Keeping the larger offset of two as a magnitude folds the
       distribution, so 3 sigma reads low. Starting the bisection at +/-2 LSB
       clips a larger sample.
     - major
     - The bench prints the signed offset of the CDAC with the larger
       magnitude. The search starts from the 1 LSB bin that the code at zero
       input names, and moves outward by 1 LSB when a simulated end of the
       bracket disagrees, so no offset is clipped.
     - offset; the bisection has known-answer tests, at 2.7 and -5.3 LSB and
       past bins 1.5 LSB wide
   * - 8
     - A TEST change at a frame boundary shares a test-mode CDAC's bank 3 with
       a frozen CH, putting the next code 10.7 LSB off while DVALID is high.
     - minor
     - TEST is latched for each CDAC where its sampling starts, and DVALID
       stays low for four frames after reset and after a mode change.
     - the controller's self-checking testbench, with TEST toggled mid-frame
   * - 9
     - A share time constant under 0.2 ns needs under 7 kohm, which a
       minimum share gate cannot give.
     - minor
     - The share budget is 0.1% within the share window at ss_cold at every
       CH level.
     - share_residual
   * - 10
     - Selects change on the falling edge, but PH1D falls a loop delay after
       it, so at ff a select can move while PH1D is still high and a share
       gate pulses while a slot is leaving the input. The bridges of the
       transistor benches set that edge, and nothing measured the margin.
     - major
     - PH1D is CLK delayed on both edges, EN selects move on the rising edge
       and HOLD selects on the falling edge (finding 14), and the margins are
       rows at every corner. The synthesised controller's output delay must
       be bounded against PH1D in the flow.
     - select_margin_en, select_margin_hold, top_before_share at every
       corner; the flow's bound on output delay is pending with the flow
   * - 11
     - The gain ramp of 0.5 LSB a frame spans only a few codes, so 6% less
       gain gives the same nine codes and function_corners passes a stuck
       code.
     - major
     - Each mode ramps from -52.4 to +52.4 LSB at 13.1 LSB a frame after the
       filter has settled, and the codes are compared with the ideal response
       of the same run.
     - gain_match, function_corners; a known-answer test reads a 5% gain error
   * - 12
     - With one input at 0.1 V the top plate reaches about 1.36 V at
       compare 1, above an off PMOS gate at 1.14 V, and a long-channel PMOS
       near threshold can leak microamps from 1.6 pF.
     - major
     - Top and iso PMOS use the shortest length, which has the highest
       threshold in this PDK. The top switch still leaks 695 nA from 1.36 V
       at ff, 85 C, 1.14 V, about 0.4 LSB for inputs near full scale. Longer
       gates leak 291 to 452 nA and cost resistance.
     - fullscale_leakage (test-mode codes at +/-60 LSB, ff_hot at 1.14 V)
   * - 13
     - A gate that is on only while select and PH1D are both high tracks for
       one 6.25 ns pulse, 2.7 tau at the budget's 2.3 ns, leaving 7% of the
       node's old DAC state. Share gates likewise got three half-clocks.
     - major
     - The phase gate has a HOLD input that keeps the gate on through the low
       phase of PH1D, so slots track for 1.5 clocks and shares last 2.5
       clocks without a break.
     - function_typical, share_residual; the sampling settling at ss_cold in
       the design notes
   * - 14
     - Test mode was said to latch where slot 0 starts tracking. If all 64
       units of one CDAC joined the input then, they would share charge with
       the other CDAC half a clock before its test-mode edge, 0.071 of the
       difference between the two levels, up to 0.57 LSB in the offset
       bisection.
     - major
     - Test-mode tracking runs from clock 0 to the slot-15 edge of the
       sampling frame, after the other CDAC's last edge. The plan now says
       so.
     - offset; the controller testbench checks the test-mode windows
   * - 15
     - Slot k+1 joins the input half a clock before slot k samples, with its
       node at a code-dependent rail. With a 2.3 ns switch time constant the
       kick leaves 0.54 LSB on slot k.
     - major
     - The sampling gate was sized for 11.8 kohm worst case (1.4 ns with the
       source). Every bottom node is now parked at its group's level of the
       initial state in clocks 12 and 13 and released a clock before its
       CDAC samples, so the kick no longer depends on the code (finding 31).
     - neighbour_kick at every corner; function_typical, gain
   * - 16
     - A ramp of 13.1 LSB a frame moves the quantisation error by 0.1 LSB a
       code, so the slope fit has a trend of up to 1.27% a mode.
     - major
     - Half-integer steps (17.5 LSB a frame), so neighbouring errors
       alternate.
     - gain_match; the slope test reads a known 5% error
   * - 17
     - The plan had no CPU budget, and the offset row is three quarters of
       the run.
     - major
     - Measured per bench and recorded in the README. Test-mode codes are
       valid from the first conversion, which shortens the offset run.
     - the CI time table in the README
   * - 18
     - One flip-flop for each of 180 lines would cost 461 uW.
     - major
     - Selects and drivers are decoded from a 4-bit counter and its
       falling-edge copy (12 flip-flops on the free clock), and the SAR and
       output registers are clock-gated.
     - power; the gate-level controller alone drew 84.9 uW at tt
   * - 19
     - Floating bank nodes of one CDAC couple to the moving twin bottom
       plates of the other. Within 0.1 LSB needs under 0.3% (78 aF).
     - major
     - A grounded Metal5 grid with a Metal3 wall between twins, and pairs
       mirrored so a column of A borders only its twin column of B.
     - twin_coupling and twin_coupling_unit on the extracted array at every
       corner
   * - 20
     - A bank joining CH while a slot starts tracking kicks the held top
       plate by up to 0.57 of the bank-to-CH difference, and a full-scale
       step drives floating bottom nodes below VSS.
     - minor
     - Measured by the whole-core rows. The 5 MHz row sees the largest
       bank-to-CH differences.
     - rejection_5mhz, function_typical
   * - 21
     - With a = 0.9, 3 sigma from 20 runs can reach 1.04 LSB while the design
       meets its budget.
     - minor
     - Comparator input-pair sigma measured at 2.3 mV (60 draws at tt);
       aiming lower is open.
     - offset
   * - 22
     - Four frames of DVALID suppression leave 0.40 LSB of a stale CH.
     - minor
     - Five filter-mode codes are suppressed after reset and after a change
       into filter mode.
     - the controller testbench
   * - 23
     - PH2 rose on the PH1D edge that opens every sampling gate, so the
       comparator fired across the sampling edge.
     - minor
     - PH2 rises 0.40 to 0.53 ns after PH1D falls.
     - phase_margin (ph2_gap_ns) at every corner
   * - 24
     - The top and iso gates had no HOLD line, so with HOLD low a sampling
       CDAC's top would open at every PH1D fall.
     - minor
     - Their HOLD and PH inputs are tied to VDD (G = EN); the top enables
       are HOLD-type lines.
     - top_before_share at every corner
   * - 25
     - A reset released near a falling edge could shift the HOLD lines a
       clock against the EN lines.
     - minor
     - HOLD lines are decoded from a falling-edge copy of the rising-edge
       counter.
     - the controller testbench (reset mid-frame)
   * - 26
     - The rejection figure averaged CDAC A and B, so opposite shifts
       cancelled: a tone code 4 LSB off on each CDAC, one up and one down,
       read 36.1 dB where it is 22.1 dB.
     - major
     - Every tone code is compared with its own CDAC's reference and the
       worst is reported.
     - tests of the rejection script, that case in both orders
   * - 27
     - The comparator bench timed a glitch. On a 1 mV decision the NAND
       latch passes through DEC = DECB = 1, and with the inputs swapped the
       bench still read 0.96 ns for a decision that ended low.
     - major
     - The bench checks the final state of every decision, times the last
       zero crossing of DEC - DECB, and drives the StrongARM from the top
       plates through the real iso switch, with the idle CDAC's open iso
       switch beside it and PH2 from the real non-overlap cell.
     - comparator_decision at every corner; a copy with swapped inputs
       gave four wrong decisions and no figure
   * - 28
     - fullscale_leakage applied exactly +/-60 LSB, a code edge, so true
       errors from 1.0 to 1.99 LSB all read 1.5 LSB and met the limit.
     - major
     - The bench applies bin centres (+/-60.5 LSB) and the script refuses
       other levels.
     - fullscale_leakage
   * - 29
     - The measurement tests missed five mutations: the abs in the largest
       error, swapped modes in the gain script, no settling frames in the
       rejection script, the two signs split at 0 in the full-scale script
       and the current frame's TEST level in the record reader.
     - major
     - Each script's main runs on synthetic codes with hand-worked answers,
       unequal errors of both signs in both orders, and TEST timed from the
       controller's latch point. This found that the record reader read
       TEST 7.75 ns after the controller latches it, which is fixed.
     - the script tests; each of the five mutations, applied by hand to a
       copy, fails at least two of them
   * - 30
     - The idle CDAC's iso PMOS (1/0.13 um) leaked 475 nA from CMP at 1.36 V
       at ff, 85 C, 1.14 V, on top of the top switch's 695 nA, about 0.6 LSB
       where the plan budgeted 0.4, and fullscale_leakage sat on its limit.
     - major
     - Iso devices 1/0.5 um (206 nA there, at most about 20 kohm at ss,
       -40 C). Both paths are budgeted in the plan.
     - fullscale_leakage at bin centres (finding 28)
   * - 31
     - Slot 1, parked at VSS by the last code, joins 6.25 ns before slot 0's
       edge and leaves a code-dependent kick on slot 0. Half of it comes
       through the droop of IN behind the 1 kohm source. Floating bottom
       nodes were also kicked to 1.39 V when the top returned to VREF.
     - major
     - The drivers keep the code until the top is back at VREF, park every
       node at the initial state in clocks 12 and 13 and let go at clock
       14. The kick bench measured 1.8 LSB of code dependence at ss_cold
       for the old scheme at mid-rail.
     - neighbour_kick at every corner
   * - 32
     - The share bench never reached the worst CH level. Its shares ended
       at 0.43 to 0.77 V, where the share gate is 6 to 15 kohm, while near
       0.6 V it is 44 kohm at ss_cold.
     - major
     - Two cases end near 0.6 V, and the worst case sets the figure
       (4.0e-4 at ss_cold).
     - share_residual at every corner
   * - 33
     - The README and the pending list had wrong numbers and commands: the
       offset command named a bench that only the sweep configuration has,
       and the CPU sums disagreed with the table beside them.
     - minor
     - Both are rewritten from the runs of this version, and every figure
       names its run.
     - the README's CPU table, from a clean-clone run of the CI script
   * - 34
     - The comparator fired on every PH2 pulse, also in the clocks when both
       iso switches are open, and kickback alone drove its floating inputs
       to 1.78 V.
     - major
     - PH2 is gated by AISO or BISO in the non-overlap cell, and the iso
       enables are HOLD-type lines, so the StrongARM stays in reset outside
       clocks 1 to 9 and its last reset kick lands on the top plate before
       the iso switch opens.
     - phase_glitch (PH2 held low while the iso enable is low); cmp_max_v
       and cmp_min_v of every whole-core deck
   * - 35
     - xschem/cdac_array.sch was 2,058 lines of one instance per unit, with
       no generator committed.
     - minor
     - Redrawn with xschem instance arrays in about 400 lines. Its netlist
       has the same 217 cap_cmim with the same count on every pair of nets,
       and the estimates of wiring moved to a wrapper that the drawn array
       replaces.
     - LVS of the drawn array against the schematic
   * - 36
     - Change review. With every node parked at VSS, all 20 nodes of a
       test-mode CDAC leave VSS together and push the held top to about
       1.58 V at a 1.1 V input at ss, -40 C (linear RC model).
     - minor
     - Park at the initial state (H groups at VREF, L at VSS) instead,
       about 1.31 V in the same model, the compare-1 range.
     - neighbour_kick; fullscale_leakage
   * - 37
     - Change review. A joining slot now starts from a fixed level, so at DC
       its push on the top no longer cancels against the signal and leaves a
       gain term of 0.14% to 0.47% in filter mode only (linear RC model),
       which the filter-against-test budget did not hold.
     - minor
     - Budgeted at up to 0.5% in the plan. The kick bench prints it
       (kick_gain_pct).
     - gain_match at every corner
   * - 38
     - Change review. The plan still said that the top and iso switches use
       the shortest PMOS, so the iso would be drawn at 0.13 um and the
       leakage budget would be 1.16 uA instead of 0.90 uA.
     - minor
     - Sizes and reasons of both switches written into the plan.
     - fullscale_leakage
   * - 39
     - Change review. With parking from clock 11 the iso opening and the
       drivers moving raced on one edge, and the comparator inputs could be
       left up to 0.9 V apart.
     - minor
     - The code stays driven in clock 11, so the iso opens a clock and a
       half before any bottom node moves.
     - the controller testbench (driver levels of every clock)
   * - 40
     - Change review. At a change from test to filter mode, slot 0 of the
       other CDAC joins half a clock before the last test-mode sampling edge
       and moves that code by about -0.41 LSB at +60 LSB.
     - minor
     - No change. It is one code a mode change, under 1 LSB, and the old
       scheme did the same.
     - gain (its ramps cross a change into filter mode)
   * - 41
     - In the synthesised controller the worst EN line moved 2.63 ns after the
       rising edge at the slow corner, against a PH1D rise about 1.9 ns after
       it, so a falling EN reopened a slot that had just sampled. At typical
       the margin was 0.16 ns against 0.5 ns, and that netlist fed the power
       bench. The frame flip-flop drove 55 loads with no delay target.
     - major
     - Every select and driver output is held to D - 0.5 ns from the CLK
       port at both Liberty corners of the flow, with D from the phase_margin
       bench at the same supply and temperature. The select registers stay on
       the free clock, decisions are kept as raise and lower registers, and
       the drive and slot-0 enables are registered. The flow's netlist feeds
       the power bench and the gate-level testbenches.
     - flow bench: flow_setup_slow, flow_setup_fast, ph1d_margin_slow and
       ph1d_margin_fast; power
   * - 42
     - The cosimulated controller moves its outputs 0.42 ns after each edge,
       while the routed driver lines take about 1.0 ns at typical and 1.6 ns
       at the slow corner, so every whole-core bench gives each SAR step more
       settling than the real controller.
     - minor
     - The flow bench prints the routed select delays at each corner, and one
       whole-core run took them into its bridges (design notes).
     - gain at ss_cold with the slow delays in the bridges
   * - 43
     - TEST was sampled by five flip-flops at once. At the slow corner a TEST
       edge inside a 0.3 ns window latched filter mode without reloading the
       settle count, so five stale filter codes carried DVALID.
     - major
     - At each latching edge one register takes TEST, the mode register of
       the CDAC that samples next, and the settle count takes the change from
       the mode registers.
     - the controller testbench, with TEST edges 0.1 ns from the latching
       edge on RTL and gates; a test that TEST reaches the mode registers
       alone in the gate netlist
   * - 44
     - The clock gates were latches that Yosys inferred, glitch-free by only
       0.15 ns of hold at the fast corner before any clock tree, and the flow
       mapped them to another latch cell than the benches used.
     - minor
     - The kit's integrated clock gate (sg13g2_lgcp_1) in ourif_clock_gate,
       a latch and an AND gate in simulation, kept through the flow although
       the platform leaves it out of mapping.
     - gate-level controller testbench on the routed netlist; the flow's
       gating checks
   * - 45
     - The architecture notes said that both mode latches follow TEST during
       reset, while the RTL cleared both, and justified five suppressed codes
       with an argument that needs four.
     - minor
     - The notes now describe the RTL. Five codes stay suppressed, the fifth
       as margin.
     - the controller testbench and logic_bench, whose expectations follow
       the notes
   * - 46
     - With the routed controller the whole circuit drew 340.2 uW at tt
       against at most 300. PH1D charged the PH inputs of 40 phase gates and
       a 24/48 um buffer every clock, about 0.9 pF or 100 uW.
     - major
     - Smaller PH inputs on the phase gates (1.5 um NMOS, 3 um PMOS) and a
       16/32 um PH1D buffer, with the delay stages lengthened so that D stays
       above the controller's bounds.
     - power sweep; core_power on the tone bench at tt; phase_margin at every
       corner and at the Liberty PVT
   * - 47
     - CH held whatever the supply ramp or the last filter-mode frame left,
       so DVALID stayed low for five codes after reset and after a change
       into filter mode. Each 5 MHz rejection run spent 6.6 of its 11.8
       frames waiting, and the row could not fit in CI.
     - major
     - A PMOS from each CH bus to VREF (rest_switch) holds CH at rest from
       reset and from clock 14 of every test-mode frame to the edge that
       starts clock 3. Reset stands in clock 13 of a test-mode frame of B,
       so frame 0 is an ordinary sampling frame for A, and DVALID rises
       with A's frame-0 code.
     - the controller testbench and logic_bench (first code against H(z)
       from rest, REST windows, a change into filter mode); tone, gain,
       reject5m and agree, each compared with H(z) from rest
   * - 48
     - The first code after rest converts with VF about 0.16 V above VCM,
       so the comparator common mode is about 0.76 V instead of 0.9 V, and
       no bench decided at that level.
     - major
     - Measured: the comparator bench at 0.75 V decides on 1 mV in 2.05 ns
       at ss_cold, 1.44 ns at tt and 1.32 ns at ff_hot, every decision
       right (signoff sim on a copy of the deck). That is over the 2 ns
       design margin at ss_cold for this one code but inside the clock, so
       DVALID still marks it. The comparator's range at compare 1 is
       reworked with the comparator itself.
     - the whole-core benches at ss_cold (gain, reject5m, agree), which
       convert and judge the first codes after rest
   * - 49
     - The plan did not say from which state the ideal H(z) starts. A
       reference that keeps the input's history expects the first
       filter-mode code of the gain bench about 16 LSB away from the
       converter's code from rest.
     - major
     - The ideal response starts from zero at slot 0 of frame 0 and of every
       filter-mode frame after a test-mode frame, as REST leaves CH, and
       the notes give the start-up transient of the valid codes.
     - known-answer tests of the ideal response (a DC step from rest, CH at
       rest again after a test-mode frame); gain_match and
       function_corners
   * - 50
     - The model had no path from CH to VREF, so after a change into filter
       mode it kept the old history while the circuit started from rest.
     - minor
     - The model holds both CH buses at VREF while REST is high.
     - the model's test against the ideal codes; logic_bench with a change
       from test into filter mode
   * - 51
     - The counter went from 13 to 14 on the first edge after reset, two
       bits at once, so a reset released inside that edge's recovery window
       could start at clock 15 with A's mode and slot 0 never loaded.
     - minor
     - The count holds until the first edge has set the run register, and
       the second edge repeats every load of the first, so such a release
       moves one register only and costs one clock.
     - the controller testbench
   * - 52
     - TEST was said to reach both the mode register and the slot-0 EN
       register at the clock-15 edge, which could disagree.
     - none
     - No change. The slot-0 EN register does not read TEST; only the mode
       register samples it, and the EN decode takes both registers.
     - the controller testbench, TEST edges 0.1 ns from the latching edge
   * - 53
     - The plan's block and line tables had no REST switch or line, and the
       ratio bench would see the switch's 2 kohm to VREF if REST were left
       floating.
     - minor
     - Tables updated. The ratio, share and kick benches hold REST off, so
       they include the switch's junction on CHB and nothing more.
     - history_ratio_low, history_ratio_high, share_residual
   * - 54
     - Power read 291.9 uW against at most 300 uW without the controller's
       routed wires, about 317 uW with them.
     - major
     - Shown missed with both figures; still pending.
     - none yet: the power sweep holds no routed wires; the row is pending

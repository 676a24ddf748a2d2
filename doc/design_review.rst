Design review
=============

The plan was reviewed before any circuit was drawn, and again later by reading the plan
against the specification. Each finding below came with a failing case that could be shown.
The table gives the case, its severity, the fix that went into the plan or the design, and the
test or run that covers it now. Nothing in the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first stage's output level moves with the input common mode (30 to 70 uA into
       the loads) and with rsil, so at ff_cold near vdda it falls below the second stage's
       floor and at ss_hot near 0.1 V it rises above the cascode ceiling.
     - serious
     - Current switches in pre1 hand each pair's tail back to its fold nodes when the pair
       turns off, and one leg of each switch sets a boost on the other pair's tail. Extra
       sinks and fold sources driven from the same leg take the boost back, so each load
       carries 50 uA at every common mode and x1 a fixed 100 uA (design note "Gain of pre1
       across the input range").
     - function and decide_cm_low/high rows at every corner, and the margins_crossing row of
       the crossings configuration (least V_DS - V_DSAT of every source, sink, cascode and tail
       at input common modes of 0 V and vdda, at least 100 mV), recorded device by device
       under runs/crossings.
   * - R2
     - With 30 uA sinks under a 40 uA PMOS tail, pre1 clips at 0.1 V common mode below the
       swing that releases code 11, so code 11 sticks.
     - serious
     - Sinks 30 uA over the PMOS half tail at every common mode (now 46 uA sinks and
       92 uA sources), with the extra sinks growing with the boost near 0 V.
     - hys_rise at every corner (hyst_codes bench, code 11 at 0.1 V included), and the
       hys_rise_crossing row at the four analog crossings, recorded under runs/crossings.
   * - R3
     - After a command, an idle sdi held low frames 00 every 160 ns and clears swap in the
       middle of a ramp, and held high frames FF and leaves test mode.
     - serious
     - A frame is a command only when bits [6:3] are 0101.
     - logic_bench (sdi held low, then high, for 10 us after a command) and the testmode row.
   * - R4
     - With a base ratio of 0.5 in pre2, the 50 mV pre-state of the delay test turns the weak
       side off, and its recovery takes over 4 ns.
     - serious
     - Base ratio 0.15, gain moved to pre3, delay budget taken from the full 60 mV step.
     - delay row at every corner (schematic until pre12 is drawn).
   * - R5
     - An output stage with only cross-coupled PMOS loads flips at full steering, about 5.7 mV
       at the comparator input, which fails hys00.
     - serious
     - Diode loads with cross-coupled unit fingers beside them at a ratio of 1.2.
     - hys00 at every corner, and the outstage_loop row of the project configuration at
       every corner (the model bench sweeps the output stage alone up and down and holds its
       own loop under 100 mV at its input).
   * - R6
     - Breaking pre3's common-mode loop at the load gates removes their capacitance and reads
       about 66 degrees where the loop has about 35.
     - serious
     - Two-injection probe on the wire from the resistor midpoint to the gates, and a
       transient common-mode step.
     - cm_loop row (cmloop bench, which also prints the step's overshoot).
   * - R7
     - With vdda up and vddl still at 0, each level shifter latch settles by mismatch, so a
       part can start swapped or at code 11.
     - serious
     - Each latch is skewed to wake at 0, and a small NMOS holds x low while xb is high.
     - startup bench (shifters_high and out_wrong_early while vddl is held at 0 for 20 us),
       and the lshift_crossing row of the crossings configuration at sf, -40 C, 3.6 V,
       vddl 1.08 V, recorded under runs/crossings.
   * - R8
     - The planted fault with half-width diode loads gives M = 1 at code 00, which makes no
       hysteresis, so hys00 would not catch it.
     - serious
     - Plant the switch of cross pair x1 driven by c0 instead of c0b (M = 1.3 at code 00).
     - The pre2_x1_switch_on_c0 fault on spec:hys00. Its patch changes pre2's schematic and
       the layout script together, and its build redraws pre12, so LVS stays clean and only
       the row can catch it.
   * - R9
     - At the ff corners hv devices see more than 3.3 V, the supply that the kit gives for the
       thick oxide (see R16 for what that rests on).
     - moderate
     - L of at least 0.6 um (NMOS) and 0.5 um (PMOS) on every device that sees the full
       supply, and the largest V_GS and V_DS printed at the ff corners.
     - stress_past_rail and stress_over_supply rows of the project configuration at ff_cold
       and ff_hot (no node more than 0.1 V past a rail, no hv device more than 0.1 V over
       vdda), and make stress, which records every device over 3.3 V under runs/stress. The
       datasheet lists them.
   * - R10
     - The model is refitted from a faulted circuit, so model_delay cannot show the rsil fault.
     - moderate
     - The fault is named on hys11_tt, and a row holds the model's own code-11 hysteresis.
     - The model_hys11_tt row of the project configuration (the fitted model's own code-11
       hysteresis at typical, 40 to 80 mV), and the pre1_rsil_half_length fault, named twice,
       on hys11_tt and on model_hys11_tt.
   * - R11
     - The noise budget left out the swap gates and folding sources.
     - moderate
     - Budget restated, about 116 uV at typical.
     - noise and noise_stretch rows at every corner (.noise estimate, source resistors made
       quiet, rsil checked to make thermal noise).
   * - R12
     - Code-11 hysteresis is held at vdda/2 only. A1 halves where one input pair is off, so
       code 11 read 62.8 mV at vdda/2 but 145 mV at 0.1 V and 109 mV at vdda - 0.1 V at tt,
       and the offset near the rails had never been simulated.
     - serious
     - One leg of the current switch of the pair that turns off boosts the tail of the pair
       that stays on (32 uA near 0 V, 24 uA near vdda), so A1 holds across the input range.
     - hys_spread row of the project configuration (code-11 hysteresis at the worst of 0.1 V,
       vdda/2 and vdda - 0.1 V over the least, at most 1.5, hyst_codes bench, every corner),
       and the offset_low and offset_high rows (abs(mean) + 3 sigma at most 15 mV at 0.1 V
       and vdda - 0.1 V, tt and ss_cold, 30 samples, from the same offset deck as the
       offset row). The pre1_handover_open fault fails hys_spread_tt, the same figure at
       typical.
   * - R13
     - The comparator has no enable. Taking ibias away is the only way to stop it, and then
       the translator node nq is set by leakage: 11.9 nA and out at vdda at tt, but 282 uA
       and out at 0 at ff_cold, where pbias and pcas float together 0.45 V below vdda.
     - serious
     - en from the controller (low after reset, forced high in test mode) through a fourth
       level shifter as e. With e low every line from the bias block to the stages is pulled
       to its rail, the pmos side of the bias stops, and out is held low (datasheet section
       "Enable", design note "Nodes kicked past a rail by the enable").
     - standby row (at most 1 uA from vdda and vddl, en low, bias source off, every corner),
       standby_bias_on (at most the source's 10 uA plus 1 uA, tt), out_low (no sample of out
       high while en is low, or after en falls in the middle of a decision, every corner),
       logic_bench and logic_reset (en after reset, enable, disable, test-mode entry while
       disabled, exit), and the enable_leaves_sources_on fault on standby_tt.
   * - R16
     - The datasheet rated hv MOS at 3.3 V without naming a source, 134 of 319 devices see
       the full 3.6 V at ff_cold, and the kit's model cards carry safe-operating-area limits
       of 3.0 V that no run read.
     - moderate
     - The datasheet's stress section names what was read and what was not, and says that
       no rating for 3.6 V was found. The supply range is the specification's.
     - make stress reruns the stress deck at ff_cold and ff_hot with the cards' own check on
       (SWSOA=1) and records its warnings device by device under runs/stress.
   * - R17
     - pre2's diode loads and cross pairs were drawn A then B, and pre1's folding sources and
       sinks alternated ABAB, so a gradient across the row shifts the code-11 loop and the
       offset.
     - moderate
     - All four groups drawn common-centroid (ABBA) when pre12 was redrawn for the
       hand-over.
     - The rows of layout/pre12.py, read from the script and the layout plot. A gradient is
       not simulated, so no row measures this.
   * - R18
     - The pairs sit in moderate inversion, so a 1:1 hand-over restores only about 1.55
       times the g_m of the pair that stays on, which leaves a spread near 1.5 at tt before
       any corner, and taking back half the current at the fold nodes leaves the sinks under
       the larger tail.
     - serious
     - Short, wide pairs on small tails, and boosts from a g_m(I) sweep of each pair at the
       rail where it works alone: 32 uA on the PMOS tail of 32 uA near 0 V and 24 uA on the
       NMOS tail of 24 uA near vdda. The sinks keep 30 uA over the PMOS half tail there.
     - hys_spread at every corner. make input-sweep records the sweep (handover_low and
       handover_high rows of the input sweep configuration, at most 1.5, every corner) in
       runs/input-sweep, and the margins_crossing row of make crossings holds every new
       source and sink 0.1 V over saturation at the end where it conducts.
   * - R19
     - A hold of out gated by e alone cannot see a missing bias. With e high and no bias
       (vddl before vdda with the controller out of reset, test mode entered first, the
       bias source off or 50 us late) every tail is off and nq floats.
     - serious
     - out is held low while not (e and ready). ready comes from a copy of a cascoded sink
       on nbias and ncas through a Schmitt inverter, so it needs the whole bias, and costs
       about 1 uA running and nothing in standby.
     - out_low row, whose third window ramps vddl then vdda from 0 V with en high and the
       bias source 50 us late, every corner.
   * - R20
     - Pulling every bias line to a rail empties seven 0.4 pF decoupling gates and about
       1.3 pF of stage gates, which 10 uA refills in series in 0.6 to 0.7 us, with no margin
       to 1 us at ss.
     - serious
     - The nmos reference keeps the bench's current while disabled, behind switches to the
       stage lines, so its decoupling stays charged. Only its pmos unit and the replica stop,
       because they draw 20 uA from vdda that standby_bias_on does not allow.
     - wakeup row (en rising to the first right decision of a 10 mV, 10 MHz square wave
       within 12 ns, at most 1 us, every corner).
   * - R22
     - Offset at two more common modes, one more fault and the KLayout LVS would take CI past
       30 minutes on 8 cores.
     - serious
     - One offset deck a sample covers the three common modes, each with one coarse loop and
       one fine pass, and the KLayout LVS runs in about 10 s.
     - The wall time of .ci/run, given in the README results.
   * - R23
     - pre12 had never been through the kit's KLayout LVS, which the specification names.
       signoff's lvs is Magic and Netgen, and the kit's run_lvs.py read no schematic circuit
       from the project's netlists and extracts ptap1, ntap1 and the substrate as devices and
       a net of their own.
     - serious
     - make lvs-klayout writes the schematic in the form the kit's deck reads (layout/cdl.py),
       with the taps and substrate that the deck extracts, and runs the kit's run_lvs.py.
     - make lvs-klayout, run by make test before the signoff runs; it fails unless the kit's
       LVS reports a match. signoff's own gap stays open as the tool row pre12_klayout_lvs in
       signoff/pending.
   * - R24
     - The sign-off took 192 CPU-minutes on this machine (c085684), so a machine half as fast
       with two cores would need over three hours against CI's limit of 120 minutes, before
       the enable and the whole macro add theirs. Every whole-circuit bench simulated pre12
       finger by finger (296 MOS where the schematic has 51 lines), the controller's clock cut
       the time step every 10 ns for the whole of each transient, and the decks stepped by at
       most 1 to 5 ns.
     - serious
     - The whole-circuit benches simulate pre12's extraction with the fingers of each device
       merged into one multi-finger device that keeps every capacitor and draws its mismatch
       once (make merged). The function and testmode decks run the clock at 50 MHz only
       while a frame is shifted or the comparator decides, and with ngspice's trtol of 7. The
       decks take the longest steps that read the same figures (10 ns for delay, decide and
       function, 3 ns for the hysteresis and model decks), hyst_mid ramps at the pace of
       hyst_codes, and the x1 fault is judged by hys00_tt. Each lever was kept where no figure
       moved by more than a tenth of its margin, except iq and the noise on the merged netlist
       (design note "What the sign-off costs, and the levers that cut it"). ngspice's default
       tolerances were tried and dropped (design note "Bench supply at power-on").
     - make ci-cost reads each bench's CPU time from a finished run. runs/ci-cost holds the
       .ci/run of c085684 (192.3 CPU-minutes) and of 924bc69 and 5932e46 (45.4 and 52.0,
       ratios of 0.24 and 0.27) on one machine, with every row's figure side by side. .ci/run prints its own wall time, CPU
       time and cores.
   * - R25
     - Near 0 V the hand-over drew 657 uA at tt, unseen by an iq bench at vdda/2.
     - serious
     - Switches return tails to the fold nodes, one leg boosting the other pair.
     - iq row, worst of six states.
   * - S1
     - In test mode the exit frame 8'hA9 followed by idle-high sdi leaves 10100111 in the
       shift register two clocks later, which is the key, so the controller re-enters test
       mode and forces code 00 until reset.
     - serious
     - The key shift register is cleared when test mode is left, so a new key needs eight
       new bits.
     - logic_bench (exit 8'hA9 followed by 48 clocks of idle-high sdi).
   * - S2
     - The highest hysteresis sits at ss, 105 C, 3.0 V with low rsil, a crossing that no
       signoff corner reaches (ss_hot uses high rsil). Hysteresis goes as 1/R_L, so a part
       can pass hys11 at ss_hot and still miss 130 mV there.
     - serious
     - make crossings runs hyst_mid at ss, 105 C, 3.0 V, low rsil and at ff, -40 C, 3.6 V,
       high rsil, each held to 25 to 130 mV (code 11) and 3 mV (code 00).
     - hys11_crossing and hys00_crossing rows of the crossings configuration, recorded under
       runs/crossings.

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project. The table gives the slip
it plants and the check that must fail on it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Slip
     - Caught by
   * - pre2_x1_switch_on_c0
     - The switches of pre2's cross pair x1 are driven by c0 instead of c0b, in the schematic
       and the drawing, which gives M = 1.3 at code 00.
     - hys00_tt, code 00 at typical (project configuration, whole circuit on the extracted
       pre12)
   * - no_substrate_ties
     - The layout script draws pre12 without its substrate ties.
     - drc (pre12 configuration). The script's own LU.b figure refuses the same drawing
       (no_substrate_ties_measured).
   * - pre1_rsil_half_length
     - The shared length of pre1's two rsil loads is halved, in the schematic and the
       drawing, which halves A1 and about doubles the hysteresis of every code.
     - hys11_tt (whole circuit on the extracted pre12) and model_hys11_tt (the model fitted
       to that circuit), both in the project configuration
   * - pre1_handover_open
     - The boost that hands the NMOS pair's tail to the PMOS pair near 0 V is left open, in
       the schematic and the drawing, so the PMOS pair runs on its own 32 uA there.
     - hys_spread_tt, the spread at typical (whole circuit on the extracted pre12)
   * - ctrl_key_lsb
     - The key compare ignores the lowest bit, so 8'hA6 opens test mode as well as 8'hA7.
     - logic_bench (its near-miss case sends 8'hA6)
   * - enable_leaves_sources_on
     - The pull-off of pbias, the line to pre1's tail and folding sources, is drawn as an
       NMOS to vssa like the nmos lines' pull-downs, so with e low pre1's sources are pulled
       on and the bias string carries tens of microamps.
     - standby_tt, the standby row at typical (project configuration; 15 to 52 uA at tt,
       ss_cold and ff_hot against 1 uA)

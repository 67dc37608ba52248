Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and got only the requirements and the plan. They worked concrete cases by hand and ran no circuit simulation. A second reading of the plan added the cases S1 and S2. R9 to R16 come from the review of the plan's Revision 1, after the first circuit was measured. C1 to C7 come from one reviewer who had no part in the second comparator core and read only the specification, the plan and the note on that core before it was built. B1 to B5 come in the same way from another reviewer of the bootstrapped sampling switch. Both reviewers ran operating-point and DC runs on single kit devices, and the rest of their numbers are hand estimates. R17 to R24 come from a reading of the landed project with the drawn core and the bootstrapped sampler, and from measurements on it (a clean-clone CI run and the core's own extraction), and led to Revision 2 of the plan. R25 comes from a whole-converter run at the ends of the full scale. A1 to A3 come from one reviewer who had no part in the array's tracking plates and read only the specification, the plan and the note on the array (Array, Revision 2) before they were built, by hand estimates. Each row below gives the failing case, its severity, the fix, and the test or run that covers it now. "Not yet" names the bench or run that will.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - V2T current set by about 0.1 V across the degeneration resistor spreads 2.2 to 3.8 times over corners, so a discharge time sized for ss_cold leaves too little time gain at ff_hot, and the reverse misses 12 ns.
     - High
     - Discharge time budgeted at ss_cold (9 ns) and time gain at ff_hot (15 ps/mV), with their spread at most 3. Delayed PFD reset removes the dead zone.
     - comparator_decision at every corner (prints t_d_ns and k_t_ps_per_mv), comparator_offset at ff_hot.
   * - R2
     - The residual offset left by refinement eats most of a 1.2 mV decision, and latch skew that the loop cannot see adds to it.
     - High
     - The decision is the PFD flip-flop that set first, so the loop nulls the threshold that the decision uses. Residual floor budgeted at 0.5 mV.
     - comparator_decision after refinement at every corner, residual_mv of comparator_offset.
   * - R3
     - A PFD flip-flop left set by an edge that never comes (one input device off near full scale) spoils the next decision and runs the pump for a whole cycle.
     - High
     - Both flip-flops held in reset while clk_cmp is low, the decision latched through precharge, and the pump gated by refine and clk_cmp.
     - dc8 and dc4 (inputs near full scale), comparator_decision (a full-scale decision first).
   * - R4
     - A plain transmission gate has a dead band near 0.85 V at ss_cold and 1.62 V, where body effect lifts both thresholds.
     - High
     - Switched bodies (PMOS n-well and NMOS p-well in deep n-well tied to the input while tracking), half-size dummies, and a budget of 600 Ohm peak and 300 Ohm spread.
     - sampler_switch at every corner. Not yet: the enob row at ss_cold and the transistor sine at ss_cold.
   * - R5
     - A model that takes only the gate resistance misses the sampling pedestal and the top-plate gain, so it cannot agree with the transistors within 1 LSB.
     - High
     - The model takes its front-end transfer from a transient of sampler, both arrays and the comparator input load.
     - Not yet: the model_agreement row (model_dc).
   * - R6
     - Gate, comparator pair, reset switches and wiring give 9 to 16 % top-plate parasitic, so the input range falls below a -1 dBFS sine.
     - Medium
     - Budget of 7 % with the switched-body gate, and a model that carries the measured gain and clips. In the first circuit the comparator input pair alone loads each top plate with about 70 fF, so the unit capacitor was raised to 40 fF and the parasitic is still about 11 % (an input range of 1.08 V at tt, from the fitted gain of dc8).
     - dc8 and dc4 (fitted gain, printed as gain_codes_per_lsb). Not yet: model_sine and the transistor sine at ss_cold.
   * - R7
     - The bridge node has no DC path, and 0.5 Cu of parasitic on it overruns the DAC error budget.
     - Medium
     - At most 0.2 Cu on the bridge node, and a minimum switch to Vcom on a purge control that closes in cycle 0 and in reset only.
     - cdac_steps (bridge parasitic 0.06 to 0.08 Cu over the three corners with 40 fF units), the operating point of dc8 and dc4.
   * - R8
     - Planted faults aimed at the whole converter would rerun the longest benches and push CI past 30 minutes.
     - Medium
     - model_sine leaves out the static comparator offset, and each fault is aimed at one short row.
     - Not yet: the CI time with the four planted faults.
   * - S1
     - Nothing holds the common mode of the two hold capacitors. With source and sink pump currents 5 % apart, each refinement moves both hold voltages about 1.2 mV the same way, so continuous conversion walks them out of range and the raw offset returns.
     - High
     - A switched-capacitor common-mode correction in the charge pump, clocked in refinement only, moves both hold voltages toward Vcom by the same step and leaves their difference untouched.
     - comparator_hold_cm at every corner (both hold capacitors started 150 mV high and 150 mV low), with its residual held to the 2 mV limit of the residual-offset row. The hold mean settles at one level from both starts, 9 mV below Vcom at ff_hot and 101 mV below at ss_cold, inside the 150 mV range.
   * - S2
     - Each refinement also integrates that evaluation's comparator noise onto the hold capacitors, so the offset varies from conversion to conversion with a variance of G/(2-G) times the comparator noise variance. A model with a static offset reports 9.08 bit where the converter reaches 8.96 bit.
     - High
     - The model updates the comparator offset by three noisy refinement steps per conversion, with G and the comparator noise of the same corner, and includes kT/C noise.
     - Not yet: model_sine (the model is not built).
   * - R9
     - The proportional offset loop settles where the up and down pump charges balance, 12 to 68 ps away from the decision threshold, which leaves 3.8 to 6.5 mV of residual offset (tt sample 8, ff_hot samples 1 and 3).
     - High
     - A decision-driven loop. Each refinement steps the hold difference by a fixed charge whose sign is that evaluation's decision.
     - offset_residual (comparator_offset, ten samples at every corner).
   * - R10
     - The first pump's turn-on packets (about 30 fC, up to 1.5 fC of up/down imbalance) exceed a fine step of 0.4 to 1 fC, so up and down steps would differ by a factor of four or more.
     - High
     - Step charge at least five times the imbalance of its own switches, up and down steps within a factor 1.5, and a fine step through a second compensation pair stepped by the same charge.
     - The step rows of comparator_offset at every corner and sample.
   * - R11
     - With the step in the precharge half cycle, the cycle-13 step acts on the signal's last decision and the cycle-15 decision is lost, so a DC input drives the null off with a sign that follows the code.
     - Medium
     - The step uses the decision of the same evaluation and completes inside it.
     - comparator_history (residual after bursts preceded by signal decisions of either sign).
   * - R12
     - The ENOB budget took the front-end bow as cubic and left out the gate resistance that varies with the input; with every other item at its budget the worst corner reaches only 9.0 to 9.1 bit.
     - High
     - A front_end bench with a static transfer (0.5 LSB from a line) and the sampled values of a 0.95 MHz sine (at least 63 dB) at every corner, feeding the model.
     - front_end at every corner. Not yet: model_sine.
   * - R13
     - A tail under the low-threshold V2T pair has no headroom at ss_cold, where the common source sits about 0.04 V above ground.
     - Medium
     - A native input pair with a shared tail (Comparator core, Revision 2).
     - comparator_decision prints the tail headroom at every corner.
   * - R14
     - The plan's bench table sums to about 140 CPU minutes, and dc8 took 19 minutes against 6, so CI would pass its time cap with the model, the layout and the faults.
     - High
     - The model-agreement row reads dc4, dc8 under 10 minutes of one core, faults aimed at short benches, CI capped at 45 minutes on 8 cores and 240 CPU minutes.
     - The README's table of CPU time per bench and the CI log.
   * - R15
     - The fitted gain of dc4 (1.157 codes per LSB at ff_hot) means an input range of 1.04 V, so a -1 dBFS sine clips at ff_hot.
     - High
     - Top-plate parasitics at most 9 % of the array at every corner, for an input range of at least 1.10 V.
     - front_end (input range and parasitic rows) and the gain printed by dc4 at every corner. Not yet: model_sine.
   * - R16
     - The DC decks crossed each evaluation in 100 ps steps while the V2T gave 3.2 ps/mV at ff_hot, so dc4 read 4.92 LSB from wrong decisions at residues of a few mV.
     - High
     - Every deck in which the comparator decides limits its time step through each evaluation, and a half-step run per corner shows the codes unmoved. The time-gain budget at ff_hot rises to 10 ps/mV.
     - dc8 and dc4 with a step window keyed to the core's own nets (Time step of the DC decks) and their decision-step rows. Half-step runs on the extracted core at every corner: no code moves in dc4 at ss_cold and ff_hot, and one code moves by one in dc8 and in dc4 at tt (a refinement tie in dc4, a held value of the sampler in dc8).
   * - C1
     - The threshold-referenced V2T bias with two standard-threshold drops and a saturation voltage needs 1.63 to 1.76 V at ss_cold against 1.62 V, so the bias current falls and t_d passes 9 ns.
     - High
     - A pfet_01v8_lvt follower and an nfet_01v8_lvt mirror diode (1.45 to 1.52 V), the reference PMOS at L = 0.15 um for tracking, and a start-up bench that holds the settled current to a window at every corner.
     - v2t_bias_startup at every corner.
   * - C2
     - A coarse-to-fine ratio set by plain widths falls below the native model's 0.42 um minimum, moves with narrow-width effects (7.9 at ss_cold, 6.6 at ff_hot for 2 against 0.42 um), and with mult alone the coarse pair draws a seventh of its current. With the holds 55 mV off Vcom at a 30 mV raw offset the ratio reaches about 11.4.
     - Medium
     - Input, coarse and fine devices built from one unit with m = 28, 6 and 1 and mult equal to m, and the ratio budgeted at the hold extremes.
     - The step rows of comparator_offset at every corner and sample.
   * - C3
     - The coarse holds are never refreshed after power-up, so junction leakage at ff_hot uses up the fine range after about 0.3 s of continuous conversion with plain NMOS switches.
     - Medium
     - Transmission-gate switches on every hold, the common-mode correction on all four holds, and a reset at least every 100 ms (once per frame) that runs the power-up refinement again.
     - comparator_leakage at ff_hot with ten mismatch samples (coarse_hold_leakage row, at least 10 ms; 572 ms at worst in `bash .ci/run`). The reset interval is a condition of use in the README.
   * - C4
     - A step window opened by refine, clk_cmp and a latched decision starts for a few gate delays on the previous decision, which is a signal decision in cycle 13.
     - Medium
     - Window and sign from the arbiter outputs, which are cleared while clk_cmp is low.
     - comparator_history (hold movement in the first 1 ns of an evaluation).
   * - C5
     - coarse falls at the clock edge that ends the last coarse step, inside the step's closing sequence, so a driver steered by it directly can undo part of the step.
     - Low
     - coarse registered in the core at the rising clk_cmp.
     - comparator_offset (coarse and fine steps).
   * - C6
     - The up and down steps scale as 0.6 V less and plus the hold's distance from Vcom, so over the full 0.15 V hold range their ratio is 1.67, not under 1.3.
     - Low
     - The ratio stated over the hold range in use, 1.21 at 55 mV.
     - The up and down step rows of comparator_offset.
   * - C7
     - A tail switched by its gate recharges about 170 fF from the bias in every evaluation, about 3 ns of the 9 ns budget.
     - Low
     - The tail gate stays static and a switch in series with its drain is closed by clk_cmp.
     - comparator_decision (t_d at ss_cold).
   * - B1
     - A boost circuit of five switches overstresses its gate pull-down at ff_hot (about 3.0 V drain to source and drain to gate with the gate boosted above a 1.2 V input), and an NMOS charging switch charges the boost capacitor only to about 1 V at ss_cold.
     - High
     - A cascode NMOS with its gate at VDDA in the gate pull-down, a PMOS charging switch gated by the boosted gate with its n-well on the capacitor top, and the top PMOS driven to VDDA in hold and to the bottom plate in tracking.
     - The largest terminal voltage row of sampler_switch at ff_hot.
   * - B2
     - A boost capacitor of ten times the gate capacitance (28 fF) shares its charge with about 15 fF more on the boosted node, so at ss_cold the gate drive falls from 1.28 to 1.00 V as the input rises and the on-resistance reaches 625 Ohm against 600.
     - Medium
     - The boost capacitor sized at ten times the whole boosted-node capacitance, about 150 fF.
     - sampler_switch at ss_cold (peak and variation rows).
   * - B3
     - The NMOS devices gated by the boosted gate have about 3.0 V from gate to p-substrate at ff_hot, so the terminal-voltage row would fail.
     - Medium
     - Those devices placed in the sampling device's own p-well, at the input while tracking, and the row read from a transient at the start of tracking.
     - The largest terminal voltage row of sampler_switch at ff_hot.
   * - B4
     - With the bottom-plate and body ground switches driven straight from samp, both can close while the boosted gate still conducts, tying the input to ground (about 5.5 mV lost at 1.2 V for a 30 ps overlap at ss_cold), and a body switch that closes before the channel forms forward-biases the p-well by about 0.6 V.
     - Medium
     - The body-to-input switch gated by the boosted gate, and the ground switches driven from the gate once it is below threshold.
     - front_end at ss_cold and ff_hot (static and sine rows).
   * - B5
     - The plan of the switch overstated the error sum with the transmission gate (1.8 mV rms, 8.5 bit); the sum is 1.63 mV rms, 8.6 bit.
     - Low
     - Figure corrected; the conclusion stands.
     - None needed.
   * - R17
     - The specification's extracted rows (residual offset, decision, both DC rows) were judged on the schematic, because the models configuration had no layout for the core, so a layout change that spoiled the extracted offset would have passed CI.
     - High
     - The models configuration carries the core's layout, so every bench that holds the core (the comparator benches, front_end, dc4 and dc8) simulates its extraction.
     - Every row of `signoff run signoff/baudlinesar.toml` in CI, on the extracted core.
   * - R18
     - The residual offset was read as the zero of the detector skew, which on the extracted core lies 0.7 to 0.8 mV from the input where the decision changes sign (tt, nominal), and the refined 1.2 mV decisions were read at 15 ns.
     - High
     - comparator_offset reads the raw and residual offsets by a bisection on the decisions, read 12 ns after the clock with the loop at rest, and prints the skew zero beside the residual. The refined 1.2 mV decisions are read at 12 ns and their times are printed in every sample, and comparator_decision reads its decisions at 12 ns as well.
     - offset_residual and offset_refined_decisions (comparator_offset, ten samples a corner), decision_errors (comparator_decision).
   * - R19
     - The DC decks held their fine step in a window fixed by time and supply, which the extracted core's edges leave unnoticed, and the comparator decks limited no step and used device bypass, so a step row could be decided by integration error.
     - High
     - Every deck that decides holds its step in a window keyed to the core's own nets (timing nodes against the detector reference, phase-detector edges, done), with bypass off, and prints the largest step across a close decision, which a row holds.
     - The decision-step rows of the decks, and the half-step records in Time step of the DC decks and in Time step of the comparator decks.
   * - R20
     - A clean-clone CI took 247.7 CPU minutes, which a 2-core machine cannot finish within the 120 minutes that CI gets.
     - High
     - Fine steps only around decisions, fewer saved vectors and no cycle that no figure reads, with a CI budget of 150 CPU minutes.
     - The CPU time of `bash .ci/run` and of each bench in the README: 220 CPU minutes with every comparator bench on the extracted core, still above the budget and open in signoff/pending (ci_cpu_time).
   * - R21
     - The drawn core is mostly wiring (devices cover 9.4 % of 76,182 um2), and the wiring of the nets that toggle in every evaluation doubles the core current and moves the ss_cold decision from 8.85 to 11.41 ns.
     - High
     - A compact, symmetric floorplan from one short script, at most 20,000 um2.
     - Not yet: the redrawn core (listed in signoff/pending).
   * - R22
     - The input and a control line couple into one hold of each pair (3.0 fF against 0.2 fF, 3.97 fF against 0.41 fF), and the inputs carry unequal wiring.
     - Medium
     - Each hold within 0.5 fF of any switching or input net and within 0.2 fF of its pair, inputs equal within 1 fF, one guard ring with live-bordering dummies.
     - Not yet: the redrawn core (listed in signoff/pending).
   * - R23
     - The bootstrapped sampler puts 2.18 V across a device at ff_hot, and the specification's transmission gate is no longer in the project.
     - High
     - The bootstrapped switch held within 1.98 V, and the gate kept as a second mode with the same ports.
     - sampler_terminal_voltage (sampler_switch, pending with its figure). Not yet: the second mode.
   * - R24
     - comparator_hold_cm and comparator_history act on the offset only through mismatch but run without it, cdac_steps and controller_smoke are read by no row, dc4's four-point fit hides an end-code error, and the V2T bias loop has no stability figure.
     - Medium
     - Those rows with mismatch samples, rows for cdac_steps and controller_smoke, a goal that ties dc4's fitted gain to front_end's, and a stability row for the bias loop.
     - Not yet (listed in signoff/pending).
   * - R25
     - Inputs beyond about 1.13 V read 0 or 1023 at every corner, because top-plate parasitics sample charge that no bottom plate returns.
     - High
     - The 2 Cu and 1 Cu bottom plates track the input while sampling.
     - front_end_full_range, and dc8 and dc4 at -1.183 and +1.180 V.
   * - A1
     - The input gate of a tracking plate charges about 130 fF when tracking starts, not 15 fF, and on a 0.95 MHz, -1 dBFS sine a 1.1 MOhm gate lags the top plate by about 5 mV at the input.
     - Medium
     - The gate held within 20 kOhm over 0 to 1.2 V at every corner, and the bottom-plate error counted on both sides.
     - track_gate_resistance (cdac_track_gate) at every corner, front_end_sndr.
   * - A2
     - The top plate carries 0.912 of the input at ff_hot, so every error that arises at the top plate grows by 1.096 at the input, and the error table counted only quantisation and kT/C (9.10 bit, not 9.19).
     - Medium
     - The error table scaled in the note on the array. The model adds comparator noise and offset dither at the top plate, after the front-end gain.
     - comparator_noise (0.26 mV at worst against 0.45 mV). Not yet: the model's enob row (model_offset_noise in signoff/pending).
   * - A3
     - The input now runs inside the arrays, and 1 fF from a side's input to its own top plate moves the plate by 0.58 LSB differential during the bit cycles of a -1 dBFS sine.
     - Low
     - The input routed outside the top-plate wiring with a shield, at most 0.4 fF a side, which adc.spice and front_end carry as a wire estimate.
     - front_end_sndr with the coupling estimate. The arrays are not drawn, so no extraction checks the coupling.

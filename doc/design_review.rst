Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and got only the requirements and the plan. They worked concrete cases by hand and ran no circuit simulation. A second reading of the plan added the cases S1 and S2. Each row below gives the failing case, its severity, the fix, and the test or run that covers it now. "Not yet" names the bench or run that will.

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

Comparator core
===============

The comparator core is one layout cell (comparator_core) whose schematic is split over four files: the V2T and its bias (v2t.spice), the phase detector with the decision latch and the logic cells (pfd.spice), the switched-capacitor offset loop (charge_pump.spice) and the top level with the four hold capacitors (comparator_core.spice). This note describes Revision 2, which follows the plan in "Comparator core, Revision 2" with the findings C1 to C7 of the design review.

V2T
---

Each side discharges a 250 fF MIM timing capacitor (11 x 11 um) from VDDA through a native input device (sky130_fd_pr__nfet_03v3_nvt, L = 0.5 um). Input, coarse and fine compensation devices are built from one 0.84 x 0.5 um unit with m = 28, 6 and 1 (mult equal to m), and share drain and source on their side. Each source reaches a common tail node through 2.2 kOhm of res_high_po. The tail is 29 units of a 0.42 x 0.5 um nfet_01v8 with a static gate. Two switches sit in series with its drain: one closed by clk_cmp and one opened once both detectors have fired, so the side that fires first keeps discharging and the skew is not halved.

Each timing node drives a pfet_01v8 common-source detector (1 x 0.15 um) whose output is reset while clk_cmp is low, followed by two inverters to tp and tn.

The tail current is referenced to the threshold of the detector device. A pfet_01v8 of the detector's size sets its source-gate voltage across 450 um of res_high_po (about 1.5 uA), a wide pfet_01v8_lvt follower in its own well carries that current into an nfet_01v8_lvt diode, and long mirrors copy it, doubled, into a one-unit tail diode. The discharge time is then C times the detector swing over a current that follows the same swing, so only the MIM and the resistor spread over corners. A weak pull-up (two 0.42 x 15 um devices) and a start-up device pull the reference drain low until the mirror diode conducts.

We found that the tail drain falls to ground in every precharge and that its channel charge lifts the tail gate by 20 to 35 mV when the drain returns to saturation. With 35 large tail units that doubled the evaluation current at every corner and decoupled it from the bias. The tail is therefore built from small units (about 6 um2 of gate in all) and its gate carries an 830 fF MIM, which keeps the lift near 4 mV.

Offset loop
-----------

The loop is decision-driven. Each refinement evaluation steps the hold difference by a fixed charge whose sign is the decision of that same evaluation.

- Step capacitors: two groups of one up and one down capacitor (1.4 x 1.4 um MIM, about 4 fF each). An up capacitor rests with its bottom plate at ground and a down capacitor with its bottom plate at Vcom, both top plates at Vcom. Group a follows a 0 decision (holdp up, holdn down), group b a 1.
- Sequence: the top plates leave Vcom, join the selected holds one slow inverter pair later, and the bottom plates then swing by Vcom (0.6 V). At the end of the window the top plates leave the holds before the bottom plates return, and only then rejoin Vcom.
- Window: the PFD sets a flag (done) from its lock pulse, so both edges have arrived and the decision latch is closed. The flag is cleared while clk_cmp is low. The window is done and refine, and its sign is taken from dec only after done has risen, never from the previous decision.
- Selection: coarse is taken by a six-gate D flip-flop at the rising clk_cmp and steers both groups to the coarse or the fine holds.
- Holds: four 1 pF MIMs (22 x 22 um). The coarse pair drives the 6-unit pair (A_c = 6/28), the fine pair the 1-unit pair (A_c = 1/28). Both pairs are stepped by the same charge, so the step ratio is the device ratio of 6. Every switch on a hold is a minimum transmission gate, and hold_rst presets all four holds to Vcom.
- Common mode: the switched-capacitor correction of the first circuit acts on both pairs in refinement. On the coarse pair it is clocked only while the coarse register is set, because each switched plate dumps its parasitic charge toward Vcom. With the coarse holds 66 mV from Vcom (a raw offset near 30 mV) that shrank the coarse difference by about 0.25 % a cycle, so every later fine step up was smaller than every step down.

The input-referred step is A_c times twice the hold step, because both holds of a pair move. The charge shared between a step capacitor at Vcom and a hold at distance d from Vcom makes the up and down steps scale with 0.6 V less and plus d.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - Top plates of the arrays
   * - vcom
     - in
     - Rest level of the step capacitors and hold preset
   * - clk_cmp
     - in
     - High to evaluate, low to precharge
   * - refine
     - in
     - Refinement cycle, enables the step of this evaluation
   * - coarse
     - in
     - Coarse step, taken at the rising clk_cmp
   * - hold_rst
     - in
     - Presets all four holds to Vcom
   * - dec
     - out
     - Decision, 1 when inp is above inn
   * - vdda, vssa
     - supply
     - Analog supply and ground

Benches
-------

Every figure below comes from the schematic with estimated wire loads, from `signoff sim signoff/baudlinesar.toml BENCH --corner CORNER` (`--samples 0` for the nominal offset run, `--samples 10` for the mismatch runs).

- comparator_decision: two full-scale decisions, 48 refinements with coarse high in the first 32, a full-scale decision and then plus and minus 1.2 mV. It also prints t_d, k_t, the mean current of one conversion and the tail headroom (tail drain 1 ns into the evaluation, less the overdrive read from a bench copy of the tail at 10 nA a unit, less 0.1 V).
- comparator_offset: raw offset by a staircase of plus and minus 40 mV in 10 mV, 48 refinements (32 coarse), the residual by a staircase of plus and minus 10 mV in 2.5 mV, and four decisions of plus and minus 1.2 mV. A step is the skew change from one refinement to the next divided by the time gain at the residual, averaged separately for up and down, coarse and fine, over the steps within 8 mV of the null. The imbalance figure is the mean fine step over the difference of the fine up and down steps, taken on the fine pair because it sits near Vcom.
- comparator_history: 8 coarse and 16 fine refinements, then six bursts of a +20 mV decision and three refinements, six bursts with -20 mV, and the time gain from plus and minus 2 mV. The residual of each sign is the mean offset over the refinements of its last five bursts.
- v2t_bias_startup: VDDA ramps from 0 in 10 us with the comparator in precharge, and the supply current at 15 us is the settled bias.
- comparator_noise: an estimate from .noise of the difference of the two timing nodes, weighted by the discharge window. The tail noise is common to both sides and drops out.

The transient benches run with reltol 2e-4, trtol 1 and KLU. Against reltol 1e-5 this moves the time gain by 1 %.

Results
-------

Nominal figures, one run per corner.

.. list-table:: Nominal figures on the schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - comparator_decision decision_ns
     - 6.32
     - 8.98
     - 4.14
     - at most 10.2 at ss_cold
   * - comparator_decision t_d_ns
     - 5.83
     - 8.22
     - 3.77
     - at most 9 at ss_cold, ratio ss_cold over ff_hot at most 3 (2.18)
   * - comparator_decision k_t_ps_per_mv
     - 18.5
     - 24.4
     - 12.8
     - at least 10 at ff_hot
   * - comparator_decision wrong_decisions
     - 0
     - 0
     - 0
     - 0
   * - comparator_decision tail_headroom_mv
     - 173
     - 72
     - 306
     - above 0
   * - comparator_decision core_current_ua
     - 32.7
     - 37.1
     - 31.0
     -
   * - comparator_noise noise_mv (estimate from .noise)
     - 0.210
     - 0.163
     - 0.290
     - at most 0.45
   * - v2t_bias_startup bias_current_ua
     - 7.59
     - 7.87
     - 8.07
     - 4 to 12
   * - comparator_history history_difference_mv
     - 0.013
     - 0.106
     - 0.009
     - at most 0.1
   * - comparator_history early_hold_movement_mv (hold pair difference)
     - 0.024
     - 0.027
     - 0.017
     -
   * - comparator_hold_cm residual_high_mv, residual_low_mv
     - 0.206, 0.123
     - not run
     - not run
     - row 2.0

The nominal comparator_offset run at ss_cold (`--samples 0`) gives a raw offset of 0.06 mV, a residual of 0.17 mV, 25.1 ps/mV, coarse steps of 1.40 and 1.39 mV, fine steps of 0.253 and 0.245 mV (ratio 5.6), an up-to-down ratio of 1.03, a step over imbalance of 34 and no wrong decision. The fine step up is already above 0.25 mV there.

In comparator_hold_cm the coarse pair keeps its 150 mV common mode, because its correction runs only while coarse is set and the bench never sets it. The fine pair returns to within 5 mV of Vcom.

.. list-table:: Mismatch runs of comparator_offset, ten samples, worst value (range where both ends matter)
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot
     - Budget
   * - raw_mv
     - 30.5
     - 31.5 (sample 3 about 33)
     - covered up to 30
   * - residual_mv
     - 0.340
     - 0.508
     - 0.5, row 2.0
   * - k_t_ps_per_mv (at the residual)
     - 8.9 to 32.8
     - 6.4 to 20.3
     - at least 10 at ff_hot
   * - fine_up_mv, fine_down_mv
     - 0.122 to 0.303
     - 0.102 to 0.311
     - 0.1 to 0.25
   * - coarse_up_mv, coarse_down_mv
     - 1.04 to 1.90
     - 0.98 to 1.74
     - 1 to 2.5
   * - coarse_fine_ratio
     - 4.02 to 9.64
     - 3.93 to 10.3
     - 4 to 10
   * - up_down_ratio
     - 1.64
     - 1.73
     - at most 1.5
   * - step_over_imbalance
     - 4.56
     - 4.17
     - at least 5
   * - wrong_decisions
     - 0
     - 0
     - 0

Sample 3 at ff_hot ran before the bench fell back to all steps of a kind that never reached the null, so it printed no figures. Its log shows a raw offset near 33 mV that the 32 coarse steps of 0.95 mV did not cover, a residual of about 0.27 mV after the fine steps and no wrong decision.

Open issues
-----------

- **Raw offset and time gain spread with mismatch.** The nominal core meets its time budgets, but the ten-sample runs give raw offsets up to 33 mV and time gains from 6.4 to 20.3 ps/mV at ff_hot. The decisions of plus and minus 1.2 mV after refinement were right in every sample. The likely source is the 1 x 0.15 um detector and its matching bias reference. A detector offset of dV moves the input threshold by V_eff dV / V_sw, and at ff_hot V_eff (t_d over k_t, 0.29 V) is large against the detector swing (0.49 V), so the 15 mV threshold mismatch of a 0.15 um2 pfet_01v8 alone is about 13 mV at the input. Larger and longer detector and reference devices are the next step.
- **The fine step spreads by a factor of three.** The fine pair is a single native unit, and the fine step ranges from 0.10 to 0.31 mV over the samples, which also moves the coarse-to-fine ratio from 3.9 to 10.3. Doubling the unit width from 0.42 to 0.84 um did not bring it inside 0.1 to 0.25 mV. A fine pair of two or more units with a matching rise of the input and coarse counts, or a longer unit, would be needed and costs top-plate capacitance.
- **Coarse up and down steps at the hold extremes.** With a raw offset near 30 mV the coarse holds sit about 66 mV from Vcom, the shared charge makes the step toward Vcom larger, and the up-to-down ratio reaches 1.7 against 1.5.
- **History at ss_cold.** The difference of the mean offsets after the two signs of signal decision is 0.106 mV at ss_cold against 0.1 mV, close to the dither of a fine step over fifteen refinements, while the early hold movement stays at 0.03 mV. More bursts would separate the dither from a real dependence on the signal decision.
- **Run time.** comparator_offset takes 3.5 to 4.5 CPU minutes a run and comparator_decision 3.7 to 5, against 2 and 1 minutes in the plan's bench table. The core has about three times the devices of the first one and each time point costs about 6 ms.

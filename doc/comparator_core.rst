Comparator core
===============

The comparator core is one layout cell (comparator_core) whose schematic is split over four files: the V2T and its bias (v2t.spice), the phase detector with the decision latch and the logic cells (pfd.spice), the switched-capacitor offset loop (charge_pump.spice) and the top level with the four hold capacitors (comparator_core.spice). This note describes Revision 2, which follows the plan in "Comparator core, Revision 2" with the findings C1 to C7 of the design review.

V2T
---

Each side discharges a 250 fF MIM timing capacitor (11 x 11 um) from VDDA through a native input device (sky130_fd_pr__nfet_03v3_nvt, L = 0.5 um). Input, coarse and fine compensation devices are built from one 0.84 x 0.5 um unit with m = 28, 6 and 1 (mult equal to m), and share drain and source on their side. Each source reaches a common tail node through 2.2 kOhm of res_high_po. The tail is 29 units of a 0.42 x 0.5 um nfet_01v8 with a static gate. Two switches sit in series with its drain: one closed by clk_cmp and one opened once both detectors have fired, so the side that fires first keeps discharging and the skew is not halved.

Each timing node drives a pfet_01v8 common-source detector (6 x 0.15 um) whose output is reset while clk_cmp is low, followed by two inverters to tp and tn. The second inverter, like the one that drives dec, is of double strength (cmp_inv2), because tp, tn and dec each carry 35 to 45 fF of wiring in the drawn core. The detector is wide because its threshold mismatch reaches the input multiplied by V_eff over the detector swing (about 0.6 at ff_hot), and a 1 x 0.15 um detector gave raw offsets up to 33 mV in ten samples. The channel stays at 0.15 um, because a longer pfet_01v8 has a threshold 0.2 to 0.3 V higher and would raise the swing and the reference current with it.

The tail current is referenced to the threshold of the detector device. A pfet_01v8 of the detector's size (6 x 0.15 um) sets its source-gate voltage across 450 um of res_high_po (about 1.4 uA), a wide pfet_01v8_lvt follower in its own well carries that current into an nfet_01v8_lvt diode, and long mirrors copy it, doubled, into the tail diode, four tail units as two in series by two in parallel (the unit's W/L at four times its area, so the 26-unit tail copies it with half the mismatch of a one-unit diode). The discharge time is then C times the detector swing over a current that follows the same swing, so only the MIM and the resistor spread over corners. A weak pull-up (two 0.42 x 15 um devices) and a start-up device pull the reference drain low until the mirror diode conducts.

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

- comparator_decision: two full-scale decisions, 16 refinements with coarse high in the first 8, a full-scale decision and then plus and minus 1.2 mV. The 16 refinements cover a systematic offset of about 10 mV, which is ample for the schematic and the extracted core, and the full 48 are run by comparator_offset. It also prints t_d, k_t, the mean current of one conversion (13 of the 1.2 mV decision cycles and 3 of the fine refinement cycles, weighted from their own means, so the figure leans high because each of those decisions toggles dec) and the tail headroom (tail drain 1 ns into the evaluation, less the overdrive read from a bench copy of the tail at 10 nA a unit, less 0.1 V).
- comparator_offset: raw offset by a staircase of plus and minus 40 mV in 20 mV, 48 refinements (32 coarse), the residual by a staircase of -10, -5, -2.5, 0, 2.5, 5 and 10 mV (so any residual up to 10 mV is read), and four decisions of plus and minus 1.2 mV. A step is the skew change from one refinement to the next divided by the time gain at the residual, averaged separately for up and down, coarse and fine, over the steps within 8 mV of the null. The imbalance figure is the mean fine step over the difference of the fine up and down steps, taken on the fine pair because it sits near Vcom.
- comparator_history: 8 coarse and 16 fine refinements, then six bursts of a +20 mV decision and three refinements, six bursts with -20 mV, and the time gain from plus and minus 2 mV. The residual of each sign is the mean offset over the refinements of its last five bursts.
- comparator_hold_cm: two cores with all four holds started 150 mV above and below Vcom, 20 conversions of one idle and three refinement cycles, and the residual by a staircase of plus and minus 4 mV in 2 mV. The twelve further idle cycles of a real conversion are left out, because the holds do not move while clk_cmp is low.
- v2t_bias_startup: VDDA ramps from 0 in 10 us with the comparator in precharge, and the supply current at 15 us is the settled bias.
- comparator_noise: an estimate from .noise of the difference of the two timing nodes, weighted by the discharge window. The tail noise is common to both sides and drops out.

The transient benches run with reltol 2e-4, trtol 1, KLU and device bypass. Against reltol 1e-5 this moves the time gain by 1 %, and bypass moves no edge of the offset staircase by more than 1 ps.

Results
-------

Nominal figures, one run per corner, with the 6 x 0.15 um detectors and the benches as described above. These runs predate the double-strength inverters on tp, tn and dec, the 1 um hold switches of the step groups and the shortened current measure of comparator_decision, and were not repeated; the figures of the present core are in the README (from `bash .ci/run`) and in the layout note.

.. list-table:: Nominal figures on the schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - comparator_decision decision_ns
     - 6.67
     - 9.36
     - 4.19
     - at most 10.2 at ss_cold
   * - comparator_decision t_d_ns
     - 6.20
     - 8.62
     - 3.83
     - at most 9 at ss_cold, ratio ss_cold over ff_hot at most 3 (2.25)
   * - comparator_decision k_t_ps_per_mv
     - 22.2
     - 28.2
     - 14.9
     - at least 10 at ff_hot
   * - comparator_decision wrong_decisions
     - 0
     - 0
     - 0
     - 0
   * - comparator_decision tail_headroom_mv
     - 201
     - 89
     - 356
     - above 0
   * - comparator_decision core_current_ua
     - 31.9
     - 36.7
     - 30.0
     -
   * - comparator_noise noise_mv (estimate from .noise)
     - 0.206
     - 0.159
     - 0.296
     - at most 0.45
   * - v2t_bias_startup bias_current_ua
     - 6.90
     - 7.43
     - 7.32
     - 4 to 12
   * - comparator_history history_difference_mv
     - 0.014
     - 0.044
     - 0.012
     - at most 0.1
   * - comparator_history early_hold_movement_mv (hold pair difference)
     - 0.023
     - 0.027
     - 0.015
     -
   * - comparator_hold_cm residual_high_mv, residual_low_mv
     - 0.231, 0.112
     - not run
     - not run
     - row 2.0
   * - comparator_offset raw_mv, residual_mv (`--samples 0`)
     - 0.055, 0.137
     - 0.045, 0.194
     - 0.088, 0.074
     -
   * - comparator_offset k_t_ps_per_mv
     - 22.2
     - 27.9
     - 14.8
     -
   * - comparator_offset coarse up, down (mV)
     - 1.29, 1.28
     - 1.47, 1.45
     - 1.18, 1.17
     - 1 to 2.5
   * - comparator_offset fine up, down (mV)
     - 0.222, 0.217
     - 0.253, 0.245
     - 0.198, 0.192
     - 0.1 to 0.25
   * - comparator_offset ratio, up/down, step over imbalance
     - 5.86, 1.024, 42.3
     - 5.86, 1.029, 34.7
     - 6.03, 1.028, 36.1
     - 4 to 10, 1.5, 5

In comparator_hold_cm the coarse pair keeps its 150 mV common mode, because its correction runs only while coarse is set and the bench never sets it. The fine pair returns to within 2 mV of Vcom.

The wider detectors add about 10 fF of gate to each timing node and lower the detector's current density, so t_d rose by 2 to 6 % and k_t by 16 to 20 %.

.. list-table:: Mismatch runs of comparator_offset, ten samples, worst value (range where both ends matter)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - raw_mv
     - 22.5
     - 23.9
     - 24.0
     - covered up to 30
   * - residual_mv
     - 0.399
     - 0.324
     - 0.274
     - 0.5, row 2.0
   * - k_t_ps_per_mv (at the residual)
     - 9.9 to 38.3
     - 12.3 to 50.3
     - 7.3 to 23.4
     - at least 10 at ff_hot
   * - fine_up_mv, fine_down_mv
     - 0.121 to 0.313
     - 0.124 to 0.365
     - 0.113 to 0.321
     - 0.1 to 0.25
   * - coarse_up_mv, coarse_down_mv
     - 1.08 to 1.69
     - 1.00 to 1.80
     - 0.95 to 1.61
     - 1 to 2.5
   * - coarse_fine_ratio
     - 3.95 to 10.6
     - 3.27 to 11.5
     - 3.96 to 10.3
     - 4 to 10
   * - up_down_ratio
     - 1.43
     - 1.56
     - 1.52
     - at most 1.5
   * - step_over_imbalance
     - 7.2
     - 11.4
     - 11.2
     - at least 5
   * - wrong_decisions
     - 0
     - 0
     - 0
     - 0

With the 1 x 0.15 um detectors the same seeds gave raw offsets up to 30.5 mV at tt and 33 mV at ff_hot, an up-to-down ratio of 1.64 and 1.73, and a step over imbalance down to 4.6 and 4.2. The raw offset, the up-to-down ratio and the step over imbalance improved at every corner, and every ff_hot sample now reaches its null inside the staircase. The fine step did not improve, and the coarse step down falls to 0.95 and 0.98 mV in two ff_hot samples.

Run time
--------

The benches were shortened by fewer evaluations where a figure does not need them, and by device bypass in ngspice. Each change was checked at tt against the figures of the longer bench, by running the shortened bench in ngspice on the netlist that `signoff sim` had written for the previous schematic.

.. list-table:: Evaluations and CPU time of one run
   :header-rows: 1

   * - Bench
     - Evaluations before, after
     - CPU s before
     - CPU s after
     - Target
   * - comparator_offset (one sample)
     - 70, 62
     - about 210
     - 153 to 186 nominal, 179 to 208 a sample
     - 90
   * - comparator_decision
     - 73, 41
     - 221 to 296
     - 143 to 146
     - 100
   * - comparator_history
     - 74, 74
     - 180 to 270
     - 218 to 225
     - 100
   * - comparator_hold_cm (two cores)
     - 73 and 260 idle cycles, 65 and 20 idle cycles
     - 685
     - 461
     - 120

The CPU times after were taken with seven of the machine's eight hardware threads busy, which inflates them. On that load the previous schematic took 271 s for the shortened comparator_offset without bypass and 797 s for the shortened comparator_hold_cm without bypass. Bypass alone cut a 350 ns piece of comparator_offset from 48.1 s to 36.0 s with the same number of Newton iterations.

.. list-table:: Check of the shortened benches on the previous schematic at tt
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - comparator_offset raw, residual (mV)
     - 0.065, 0.119
     - 0.063, 0.120
   * - comparator_offset k_t (ps/mV)
     - 18.9
     - 19.0
   * - comparator_offset coarse up, down (mV)
     - 1.290, 1.279
     - 1.282, 1.271
   * - comparator_offset fine up, down (mV)
     - 0.219, 0.214
     - 0.221, 0.216
   * - comparator_offset ratio, up/down, step over imbalance
     - 5.93, 1.023, 44.9
     - 5.85, 1.023, 44.3
   * - comparator_decision decision, t_d (ns)
     - 6.316, 5.83
     - 6.308, 5.830
   * - comparator_decision k_t (ps/mV), current (uA), headroom (mV)
     - 18.5, 32.7, 173
     - 18.55, 32.75, 172.8
   * - comparator_hold_cm residual high, low (mV)
     - 0.206, 0.123
     - 0.219, 0.122
   * - comparator_hold_cm hold common mode high, low (mV)
     - 148.1, 151.6
     - 149.6, 150.3

Looser tolerances were tried on the first 350 ns of comparator_offset at tt and rejected, because the skews near the staircase ends moved by more than a fine step would allow. Against reltol 1e-4 the present setting moves no skew by more than 2.3 ps, and bypass alone moves none by more than 0.8 ps.

.. list-table:: Tolerances tried on 350 ns of comparator_offset at tt
   :header-rows: 1

   * - Setting
     - Newton iterations
     - Largest skew change
   * - reltol 1e-4 (reference)
     - 20345
     -
   * - reltol 2e-4, trtol 1
     - 16680
     - 1.5 ps
   * - reltol 2e-4, trtol 1, bypass (kept)
     - 16654
     - 2.3 ps
   * - reltol 5e-4
     - 13424
     - 3.0 ps
   * - trtol 2
     - 14586
     - 4.4 ps
   * - reltol 1e-3
     - 10814
     - 11.9 ps
   * - chgtol 1e-13
     - 9592
     - 16.1 ps
   * - method gear
     - 21387
     - 3.1 ps

A shorter power-up sequence in comparator_history (4 coarse and 8 fine refinements) was tried and dropped. It left the loop short of its null when the bursts began, and the history difference at ss_cold became 0.38 mV against 0.014 mV with the full 8 and 16.

Open issues
-----------

- **Fine step and step ratio.** The fine step still spreads from 0.12 to 0.37 mV over the samples and corners, and the coarse-to-fine ratio from 3.3 to 11.5. Two causes add up. The fine pair is one native unit of 0.42 um2, whose threshold mismatch is about 16 mV, and the 1.4 x 1.4 um step capacitor carries the MIM edge term (0.055, 0.15 and 0.245 um at the low, nominal and high capacitor corners), so the ratio of step to hold capacitance moves by 1.28 between ss_cold and ff_hot while the 22 um hold moves by 1.7 %. That is why the nominal fine step is 0.25 mV at ss_cold and 0.19 mV at ff_hot. Building each hold from units of the step capacitor's size (mult and m of about 200) removes the corner term, and a fine pair of two units with 12 coarse and 56 input units halves the mismatch term, at twice the input-pair load on the top plates and about 20 fF more on each timing node.
- **Raw offset and time gain spread.** The wider detectors brought the worst raw offset from 33 mV down to 24 mV, still well above what the detectors, the input pair and the coarse pair explain (about 6 mV of sigma together). The 2.2 kOhm degeneration resistors (0.35 x 2 um, about 2 % mismatch) are the next suspect. The time gain is lowest in the samples with the largest raw offset, and ff_hot sample 3 (raw offset 21.7 mV) gives 7.3 ps/mV against 10.
- **Coarse up and down steps at the hold extremes.** The up-to-down ratio reaches 1.56 at ss_cold (sample 3) and 1.52 at ff_hot (sample 10) against 1.5, in samples whose raw offset of 22.5 and 24 mV puts the coarse holds about 50 mV from Vcom. A smaller raw offset is the cure, as above.
- **History resolution.** The history difference at ss_cold is 0.044 mV with device bypass and 0.014 mV without it on the same schematic, so the figure resolves about 0.03 mV. It meets the 0.1 mV row at every corner, but more bursts would be needed to read a real dependence on the signal decision below that.
- **Run time.** comparator_offset, comparator_history and comparator_hold_cm stay above their targets. Each evaluation costs about 1500 Newton iterations, mostly at steps of about 10 ps through the whole discharge, and none of the tolerances above shortens it without moving the skews.

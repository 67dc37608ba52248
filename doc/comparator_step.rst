Time step of the comparator decks
=================================

A fine step of the offset loop moves the skew between the phase-detector outputs by only 2 to 10 ps, and a 1.2 mV decision by about 25 ps, so every deck that simulates the comparator core holds its time step where a decision is made. The window is read from the core's own nets, so one deck serves every corner, mismatch sample and the extracted core.

How the step is held
--------------------

A behavioural source drives the control input of an XSPICE triangle oscillator, which sets one temporary breakpoint a period. Its levels are:

- 1 (step of at most twice fine_step) while clk_cmp is high, the lower timing node (ap or an) has fallen step_margin below gref, done is low, up and dn are not both high, and the two timing nodes are within step_race of each other;
- 0.5 (at most twice coarse_step) from there until done rises, so that a far detector edge does not reach a dynamic flip-flop in one jump;
- 0 otherwise, where the truncation-error control alone sets the step.

gref is the gate of the detector's reference device. A detector fires when its timing node has fallen 0.13 V below gref at tt and 0.10 V at ff_hot (scratch copies of comparator_offset and comparator_decision with the waveforms written out), so a margin of 0.05 V opens the window 0.5 to 1 ns ahead of the first edge. comparator_hold_cm and comparator_history were built with a margin of 0.09 V and keep it, and their rows read 10 ps or less at every corner. comparator_leakage was built with it too, but in its ten ff_hot samples of `bash .ci/run` two read 36.7 ps, so it now opens at 0.05 V, where the ten samples read 5.04 ps at most (`signoff sim signoff/baudlinesar.toml comparator_leakage --corner ff_hot --samples 10`). Up and dn are reset together soon after both rise, so done also closes the fine level. The triangle is an XSPICE model, so ngspice lowers trtol to 1 for the whole circuit. That is kept, because with the usual 7 and steps of at most 0.2 ns the coarse steps of comparator_offset came out 4 % smaller (first 440 ns at tt). Device bypass is off, because it moves an edge by about 1 ps.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - fine_step
     - 5 ps
     - Half the largest step in a close race, times step_scale
   * - coarse_step
     - 100 ps
     - Half the largest step from the edges until done, times step_scale
   * - step_margin
     - 0.05 V (0.09 V in comparator_hold_cm and comparator_history)
     - How far below gref the lower timing node opens the window
   * - step_race
     - 0.06 V
     - Largest difference of the timing nodes for the fine level

Each deck prints decision_step_max_ps, the largest time step from the first tp or tn edge to the later up or dn edge over the evaluations whose skew is under 100 ps, and close_decisions, their count. Rows hold decision_step_max_ps to 11 ps, the grid's 10 ps and room for a step that ends a rounding error past a breakpoint (comparator_history read 10.000000001 ps at tt). A first margin of 0.09 V opened the window after the first edge at ff_hot, and comparator_decision then read 78 ps there, so the row does catch a window that misses its edges.

Decks
-----

- comparator_offset reads the raw and residual offsets by a bisection on the decisions, read 11.8 to 12 ns after the clock with the loop at rest: seven steps from 32 mV for the raw offset (holds preset) and nine from 8 mV for the residual. The search input steps down after a 1 and up after a 0. Its time gain and skew zero come from a line through the nine skews of the residual search.
- comparator_decision reads its decisions 12 ns after the clock.
- comparator_hold_cm holds two cores, each with its own window, and the grid takes the finer of the two. Each core has its own inputs and 0.85 pF array estimates. After the 20 conversions a bisection on each core's decisions, from 2 mV down to 1.95 uV, reads the residual as the input where that core's decision changes sign, with the loop at rest. dec is read 14.8 ns after the clock, because a decision this close to the threshold resolves later than a 1.2 mV one. The skew zero of each core, from a line through its search skews, is printed beside the residual. A conversion is its three refinement cycles. refine falls at the end of each conversion and rises 7.8 ns later, in the same low half of the clock, where the deck had an idle cycle before.
- comparator_history reads its time gain from a line through +2, -2, +1 and -1 mV with the loop at rest. The twelve signal decisions of 20 mV are held to the 200 ps step through their race, because no figure reads them.
- comparator_leakage runs at reltol 2e-4. Its gains come from skews of 80 to 260 ps, whose two edges do not share their errors. At the default relative tolerance the fine and coarse steps at ff_hot moved by 5.2 and 5.6 % between the full and the half step (0.339 and 0.357 mV, 1.299 and 1.372 mV), at 2e-4 by 0.5 and 0.7 %. The step capacitor and the holds are taken from the kit's MIM model at the corner, because the extracted core renames its devices, so a mismatch sample's own draw of the 4 fF step capacitor (about 0.3 %) is left out.

comparator_hold_cm and comparator_history run at the default tolerances.

Records
-------

Each bench was run at tt, ss_cold and ff_hot with the deck's step and with half of it, on the extracted core without mismatch:

.. code-block:: sh

   /usr/bin/time -f %U signoff sim signoff/baudlinesar.toml BENCH --corner C --samples 0 --out OUT
   /usr/bin/time -f %U signoff sim signoff/baudlinesar.toml BENCH --corner C --samples 0 --at step_scale=0.5 --out OUT

The CPU time is the user time of the whole command on one thread, taken while six to ten other simulations shared the 8 cores of this machine, so it overstates an idle machine. In the tables of the last three benches "Change" is the largest relative change between the two steps over the three corners.

.. list-table:: comparator_offset
   :header-rows: 1

   * - Figure
     - tt
     - tt, half
     - ss_cold
     - ss_cold, half
     - ff_hot
     - ff_hot, half
   * - residual_mv
     - 0.122
     - 0.249
     - 0.013
     - 0.023
     - 0.141
     - 0.121
   * - raw_mv
     - 0.421
     - 0.334
     - 0.473
     - 0.489
     - 1.444
     - 1.422
   * - skew_zero_mv
     - 0.616
     - 0.489
     - 0.825
     - 0.783
     - 0.912
     - 0.664
   * - k_t_ps_per_mv
     - 19.21
     - 19.30
     - 22.51
     - 23.16
     - 14.08
     - 14.09
   * - coarse_up_mv
     - 1.938
     - 1.892
     - 1.875
     - 1.827
     - 2.081
     - 1.984
   * - coarse_down_mv
     - 1.848
     - 1.803
     - 1.872
     - 1.823
     - 1.871
     - 1.779
   * - fine_up_mv
     - 0.325
     - 0.320
     - 0.282
     - 0.275
     - 0.344
     - 0.338
   * - fine_down_mv
     - 0.268
     - 0.258
     - 0.305
     - 0.297
     - 0.285
     - 0.269
   * - coarse_fine_ratio
     - 6.38
     - 6.39
     - 6.38
     - 6.38
     - 6.29
     - 6.20
   * - up_down_ratio
     - 1.210
     - 1.239
     - 1.080
     - 1.080
     - 1.206
     - 1.255
   * - step_over_imbalance
     - 5.25
     - 4.68
     - 13.0
     - 12.9
     - 5.36
     - 4.42
   * - wrong_decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - refined_decision_ns
     - 7.94
     - 7.94
     - 11.14
     - 11.14
     - 5.35
     - 5.35
   * - decision_step_max_ps
     - 10
     - 5
     - 10
     - 5
     - 10
     - 5
   * - time points
     - 30,457
     - 41,187
     - 33,704
     - 49,269
     - 24,736
     - 29,484
   * - CPU
     - 254 s
     - 382 s
     - 285 s
     - 425 s
     - 194 s
     - 257 s

- The step figures move by 1.5 to 4.9 % with half the step, except fine_down_mv at ff_hot (5.6 %), and every one of them gets smaller. At ss_cold the time gain moves by 2.9 % and takes the steps with it.
- step_over_imbalance is the mean fine step over the difference of the fine up and down steps, which is about 1 ps of skew, so it moves by up to 18 %.
- The residual moves by up to 0.13 mV, less than half a fine step. After 48 refinements the loop dithers by one fine step about its null, and the residual is read wherever the dither stopped. The raw offset moves within the 0.5 mV resolution of its search.
- The skew zero lies 0.74 to 0.81 mV from the residual at every corner (null_difference_mv).

.. list-table:: comparator_decision
   :header-rows: 1

   * - Figure
     - tt
     - tt, half
     - ss_cold
     - ss_cold, half
     - ff_hot
     - ff_hot, half
   * - decision_ns
     - 8.347
     - 8.339
     - 11.41
     - 11.43
     - 5.792
     - 5.801
   * - wrong_decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - t_d_ns
     - 7.346
     - 7.351
     - 9.781
     - 9.786
     - 5.090
     - 5.089
   * - k_t_ps_per_mv
     - 23.08
     - 22.98
     - 24.19
     - 24.17
     - 19.23
     - 19.24
   * - core_current_ua
     - 63.04
     - 63.07
     - 65.88
     - 65.91
     - 64.14
     - 64.23
   * - decision_step_max_ps
     - 10
     - 5
     - 10
     - 5
     - 10
     - 5
   * - CPU
     - 75 s
     - 119 s
     - 110 s
     - 136 s
     - 63 s
     - 60 s

No figure of comparator_decision moves by more than 0.5 %.

comparator_hold_cm (mV, ps, s):

====================  =======  ======  =======  =======  ======  ======  =======
Figure                tt       half    ss_cold  half     ff_hot  half    Change
====================  =======  ======  =======  =======  ======  ======  =======
residual_high_mv      0.05068  0.203   0.2983   0.1733   1.094   1.041   300.6 %
residual_low_mv       0.271    0.2913  0.05068  0.07802  0.1577  0.2265  54.0 %
skew_zero_high_mv     2.089    1.996   2.154    2.288    0.9653  1.012   6.2 %
skew_zero_low_mv      0.3743   0.3533  0.5644   0.5892   0.5232  0.4507  13.8 %
hold_cm_high_mv       145.7    145.7   143.4    143.3    144.9   144.9   0.0 %
hold_cm_low_mv        147.2    147.2   143.0    143.0    147.2   147.2   0.0 %
decision_step_max_ps  10       5       10       5        10      5
close_decisions       142      142     142      142      142     142
points                32576    41052   36196    51427    27272   30689
CPU (s)               613.1    891.8   805.5    1204.9   503.3   608.8
====================  =======  ======  =======  =======  ======  ======  =======

comparator_history (mV, ps/mV, ps, s):

==========================  =======  =======  =======  =======  =======  =======  =======
Figure                      tt       half     ss_cold  half     ff_hot   half     Change
==========================  =======  =======  =======  =======  =======  =======  =======
residual_after_positive_mv  -0.7023  -0.7778  -1.043   -1.109   -0.8342  -0.844   10.7 %
residual_after_negative_mv  -0.7612  -0.6648  -0.9539  -0.8414  -0.7812  -0.8518  12.7 %
history_difference_mv       0.05893  0.113    0.08904  0.268    0.05296  0.00782  201.0 %
early_hold_movement_mv      0.5967   0.5967   0.589    0.5892   1.96     1.959    0.0 %
k_t_ps_per_mv               20.14    19.48    22.46    22.83    14.55    13.93    4.2 %
decision_step_max_ps        10       5        10       5        10       5
close_decisions             64       64       64       64       64       64
points                      28500    37397    30750    44675    22215    25499
CPU (s)                     202.5    252.2    213.8    375.9    181.3    175.3
==========================  =======  =======  =======  =======  =======  =======  =======

comparator_leakage (fA, mV, ms, ps, s), with the margin of 0.09 V:

============================  ========  ========  ========  ========  ========  ========  ======
Figure                        tt        half      ss_cold   half      ff_hot    half      Change
============================  ========  ========  ========  ========  ========  ========  ======
coarse_p_leak_fa              19.29     19.26     1.474     1.49      -78.75    -78.66    1.1 %
coarse_n_leak_fa              19.60     19.62     1.62      1.606     -97.77    -97.82    0.9 %
fine_p_leak_fa                19.43     19.43     1.538     1.538     -88.52    -88.52    0.0 %
fine_n_leak_fa                19.43     19.43     1.539     1.539     -88.52    -88.52    0.0 %
raw_mv                        0.2791    0.2916    1.1       1.097     -2.899    -2.902    4.5 %
coarse_difference_mv          1.146     1.202     4.762     4.716     -11.01    -11.10    4.9 %
offset_drift_10ms_mv          0.000768  0.000873  0.000306  0.000244  0.05783   0.05787   20.3 %
offset_drift_100ms_mv         0.00768   0.00873   0.00306   0.00244   0.5783    0.5787    20.3 %
coarse_common_drift_100ms_mv  1.982     1.981     0.1402    0.1403    -10.19    -10.19    0.1 %
fine_range_mv                 12.93     12.96     12.24     12.42     14.55     14.50     1.5 %
coarse_step_mv                1.425     1.419     1.508     1.518     1.369     1.36      0.7 %
fine_step_mv                  0.3368    0.3357    0.3448    0.3528    0.3577    0.3558    2.3 %
fine_rate_mv_per_us           2.021     2.014     2.069     2.117     2.146     2.135     2.3 %
fine_drift_uv_per_conversion  3.43e-09  3.42e-09  1.04e-08  1.06e-08  9.28e-09  9.23e-09  2.3 %
drift_limit_ms                1.5e+05   1.32e+05  3.51e+05  4.47e+05  2279.9    2270.7    27.4 %
decision_step_max_ps          5         5         10        5         5         5
close_decisions               2         2         2         2         2         2
points                        3211      3495      3898      4041      2305      2670
CPU (s)                       30.35     30.24     23.92     30.46     15.72     17.27
============================  ========  ========  ========  ========  ========  ========  ======

With the margin of 0.05 V the leakage runs at full and half step read fine_step_mv 0.3368 and 0.3346, 0.3459 and 0.3530, 0.3588 and 0.3561 mV, coarse_step_mv 1.432 and 1.420, 1.508 and 1.525, 1.375 and 1.368 mV, and drift_limit_ms 2278 and 2278 at ff_hot, at tt, ss_cold and ff_hot (the same commands, run after the change).

What moves
----------


- The hold common mode, the early hold movement and the leakage currents move by at most 1.1 %, and the leakage row (drift_limit_ms at ff_hot) by 0.4 %.
- The other figures of comparator_leakage move by at most 4.9 %, except the drift at tt and ss_cold. There the coarse leakage drift is under 1 uV in 10 ms, and a change of 0.06 to 0.1 uV moves it by 14 to 20 % and drift_limit_ms, its reciprocal, by 12 to 27 %.
- The time gain of comparator_history moves by up to 4.2 %, and the skew zeros of comparator_hold_cm by 4 to 14 % (21 to 134 uV). Both come from skews of 20 to 40 ps at the default tolerance.
- The residuals of comparator_hold_cm move by up to 0.15 mV, and the mean offsets of comparator_history by up to 0.11 mV. A bang-bang loop ends anywhere within about one fine step (about 0.3 mV) of its threshold, and the state it ends in changes with any change of the time points. The history difference is the difference of two such means. It reads 0.059 and 0.113 mV at tt and 0.089 and 0.268 mV at ss_cold, so the offset history row is met at the deck's step and missed at half of it at both corners.
- At tt and ff_hot the refinement decisions after the positive and after the negative bursts bound the threshold to overlapping ranges in both runs, so there the history difference is the end state of the dither. At ss_cold the half-step run puts the two thresholds at least 5.8 ps (0.25 mV) apart, so a real history term is not ruled out there.

Run time
--------


At the deck's step comparator_hold_cm takes 503 to 805 s a corner, comparator_history 181 to 214 s and comparator_leakage 16 to 30 s a sample.

At tt a refinement of comparator_history takes about 400 time points: 145 in the close race (about 1.1 ns), 77 from there until done, 100 in the rest of the high half of the clock and 74 in the low half. A signal decision takes 270. A point costs about 5 Newton iterations of 1.8 ms, and bypass would save about 40 % of that. comparator_hold_cm takes about 460 points an evaluation for its two cores, at about 4 ms an iteration. Before the grid, with reltol 2e-4, trtol 1 and bypass, comparator_history took 357 points an evaluation and 152 s at tt (a scratch copy), and comparator_hold_cm 373 points an evaluation, 96 an idle cycle and 444 s.

Time step of the DC decks
=========================

The comparator decides by the order of the tp and tn edges. A quarter LSB (0.59 mV) puts them k_t times 0.59 mV apart, which on the extracted core is 11 ps at ff_hot, 13 ps at tt and 15 ps at ss_cold (k_t of 19.4, 22.3 and 24.7 ps/mV from comparator_decision). Left alone, the truncation-error control of ngspice crosses both detector edges and both phase-detector outputs in one step of about 0.4 ns, so dc8 and dc4 limit the step while the comparator decides. The limit is keyed to the core's own nodes. The extracted wiring puts the close edges of dc4 at tt 8.3 to 8.9 ns after the falling clock edge, against 6.4 to 6.7 ns on the schematic, and a window fixed in time misses them without any sign.

How the step is held
--------------------

A behavioural source (`bwindow`) reads the comparator clock, the two timing nodes ap and an, the bias reference gref, the phase-detector outputs up and dn and the decided flag done. The core brings all of them out at its own level, so one deck runs on the schematic and on the extracted core. The source drives the control input of an XSPICE triangle oscillator (`agrid`, model `step_grid`), which sets temporary breakpoints at its corners. The largest step is its period, twice the grid parameter.

.. list-table::
   :header-rows: 1

   * - Control
     - Condition
     - Largest step
   * - 1
     - clk_cmp high, done low, the lower timing node more than `open_margin` below gref, ap and an within `race_span` of each other, and up and dn not both high
     - 2 `eval_step`
   * - 0.5
     - clk_cmp high, done low, and the lower timing node less than `approach_margin` above gref
     - 2 `eval_coarse`
   * - 0
     - otherwise
     - 5 ns

The fine step covers every close race from before its first detector edge until the phase detector holds both edges. The bounded step covers every other detector edge and the time until done, when the decision latch closes. A longer step carries a detector edge into a dynamic flip-flop of the phase detector in one jump and drops its charge (see the design notes). Up and dn are cleared soon after both rise, so done, not up and dn, ends the window.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - eval_step
     - 20 ps
     - Half the largest step of a close race, times step_scale
   * - eval_coarse
     - 100 ps
     - Half the largest step in the rest of the window, times step_scale
   * - approach_margin
     - 0.15 V
     - The bounded step starts when the lower timing node has fallen to this much above gref
   * - open_margin
     - 0.05 V
     - The fine step starts when the lower timing node is this much below gref
   * - race_span
     - 0.04 V
     - Largest difference of the timing nodes that counts as a close race

Both decks hold these values at every corner. We set the margins from the extracted core, with scratch copies of dc4 at each corner and of dc8 at tt that also save ap, an, gref and done. The timing nodes fall at about 0.1 V/ns in a close race and at up to 0.2 V/ns in a far one. The first detector edge of a close race comes when the lower node is 0.09 to 0.10 V below gref at ff_hot, 0.19 to 0.20 V at tt and 0.24 V at ss_cold, so the fine step starts 0.60 to 0.76, 1.46 to 1.69 and 2.15 to 2.37 ns ahead of it. Between the precharge and the window the step grows to 0.69, 1.31 and 1.90 ns at ff_hot, tt and ss_cold. After that step the lower node is still at least 0.08, 0.01 and -0.07 V from gref, well above the earliest detector edge of each corner. Every detector and phase-detector edge of those runs falls in a step of at most 96 ps.

Every run prints `decision_step_max_ps`, the largest step between the first detector edge and the later of up and dn over the close decisions (tp and tn within 200 ps), and `close_decisions`, their count. The measure fails when edges.txt is missing or unreadable, when no decision is close, or when a close decision shows no up or dn edge. We propose to hold decision_step_max_ps to 40 ps, twice eval_step. The grid gives exactly 40.000 ps where it limits the step, and a fine window that opened too late would show a bounded step of up to 200 ps.

Halving the step
----------------

`step_scale` multiplies both steps. A run with half the step is

.. code-block:: sh

   signoff sim signoff/baudlinesar.toml dc4 --corner ff_hot --at step_scale=0.5 --out OUT

and `make half-step STEP_JOBS=4` runs dc8 at tt and dc4 at every corner at both steps under build/step/. It prints code_error_lsb, decision_step_max_ps and the CPU time of each run, and puts the codes of each pair side by side with `code_shift_max`.

Runs
----

The table comes from `make half-step STEP_JOBS=4` (with STEP_DIR in a scratch folder) and the decks as they stand, on the extracted core. The CPU time is the user time of each `signoff sim signoff/baudlinesar.toml BENCH --corner C` command. The eight runs went four at a time beside two to four other simulations on the 8 cores, so the times are those of a busy machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - --at
     - Codes
     - code_error_lsb
     - decision_step_max_ps
     - CPU
   * - dc8
     - tt
     -
     - 38, 175, 312, 449, 586, 723, 860, 984
     - 0.479
     - 40
     - 683 s
   * - dc8
     - tt
     - step_scale=0.5
     - 38, 175, 312, 449, 586, 723, 859, 984
     - 0.351
     - 20
     - 826 s
   * - dc4
     - tt
     -
     - 73, 368, 641, 940
     - 0.570
     - 40
     - 462 s
   * - dc4
     - tt
     - step_scale=0.5
     - 73, 368, 641, 941
     - 0.265
     - 20
     - 578 s
   * - dc4
     - ss_cold
     -
     - 77, 369, 639, 936
     - 0.198
     - 40
     - 477 s
   * - dc4
     - ss_cold
     - step_scale=0.5
     - 77, 369, 639, 936
     - 0.198
     - 20
     - 621 s
   * - dc4
     - ff_hot
     -
     - 70, 367, 641, 943
     - 0.074
     - 35.9
     - 387 s
   * - dc4
     - ff_hot
     - step_scale=0.5
     - 70, 367, 641, 943
     - 0.074
     - 20
     - 496 s

decision_step_max_ps follows the step at every corner. No code moves at ss_cold or ff_hot, and one code moves by one in each tt pair.

In dc8 at tt the seventh conversion (771.8 mV) moves from 860 to 859 because its sampled value differs, not a decision. In scratch copies of dc8 that save the top plates and the sampler's nodes, the top plates of both runs agree within 1 uV until the sampling switches open at 4703.125 ns. The held difference then drops by 0.50 mV at the deck's step and by 2.35 mV at half of it, while the other seven conversions hold the same value within 0.03 mV. The grid is idle in the sampling cycles. Before the opening the floating nodes of the sampler already differ by about 3 mV (the boosted gates and the cascode nodes), and during the turn-off the n side's drive node differs by 60 mV. So the hold step of this one conversion depends on the history of the sampler, and we have not traced it further.

In dc4 at tt the last decision of the fourth conversion is a tie. Its tp edge trails tn by 21.1 ps at the deck's step, 19.3 ps at half and 22.4 ps at a quarter of it (scratch copies, the quarter step reading 73, 368, 641, 940), while the refinement decisions of the same runs switch at a skew of about 20 ps, the threshold that the offset loop nulls. That decision is therefore within about 0.1 mV of the threshold. The refinement decisions are ties by design, because the loop dithers around its null: between the two steps 14 of 96 evaluations decide differently at tt, 36 of 92 at ss_cold and 14 of 99 at ff_hot. All of them but the tie above are refinement cycles, and each moves the offset by one fine step. A conversion whose last residue falls within about a fine step of a threshold can therefore move by one code at any step, and a tighter grid does not remove that.

The deck also runs on the schematic (`signoff sim signoff/baudlinesar.toml BENCH --corner tt --schematic`): dc4 reads 83, 371, 638, 931 (0.42 LSB, decision_step_max_ps 19.5, 319 s) and dc8 reads 49, 183, 317, 451, 584, 718, 852, 974 (0.374 LSB, 19.5 ps, 457 s), within one code of the records of the previous deck.

Run time
--------

The points of the decks, from the scratch copies above (dc8 at tt and dc4 at ss_cold, the slowest corner of dc4), split by the cycles of the controller. The high half of a cycle holds the precharge and the array's switching, and the low half the evaluation, split by the control of the grid.

.. list-table::
   :header-rows: 1

   * - Cycle (dc8 tt / dc4 ss_cold)
     - Cycles
     - Points a cycle
     - High half
     - Fine
     - Bounded
     - Rest of the low half
   * - Power-up refinement
     - 48 / 48
     - 230 / 267
     - 37 / 41
     - 75 / 109
     - 72 / 82
     - 46 / 34
   * - Decision
     - 80 / 40
     - 221 / 233
     - 37 / 46
     - 42 / 46
     - 104 / 112
     - 38 / 29
   * - Refinement
     - 24 / 12
     - 241 / 259
     - 38 / 41
     - 87 / 106
     - 68 / 78
     - 47 / 35
   * - Sampling
     - 16 / 8
     - 48 / 50
     - 28 / 31
     -
     -
     - 20 / 20
   * - Purge
     - 9 / 5
     - 62 / 57
     - 44 / 41
     -
     -
     - 18 / 16

The fine and bounded steps take about 60 % of the points. The median step is 13 ps in the fine window and 32 ps in the bounded one, far below its 200 ps, because each breakpoint that cuts a step short makes ngspice grow the following steps again from the remainder, at most doubling each time. A point costs 4.9 Newton iterations (rejected steps included) at 3.2 ms each on a lightly loaded machine, 2.2 ms of them for the device evaluation, so dc8 at tt takes 177,200 iterations for 35,960 points. The scratch copy of dc8 at tt took 571 s and those of dc4 400, 422 and 359 s at tt, ss_cold and ff_hot. With two to four more simulations on the machine an iteration costs 3.9 to 4.3 ms, so dc8 took 683 s in the table above and 753 s in a scratch copy. A scratch copy of dc4 at tt with the control held at 0 took 71,900 iterations against 117,000 for the deck, with codes up to two apart and decision_step_max_ps at 618 ps. By the ratio of the two decks, the truncation-error control alone would bring dc8 to about 109,000 iterations, or about 420 s on the busy machine, and the grid adds about 60 % to that.

We tried these cuts, each on a scratch copy of dc4 at tt unless stated:

- A fine window that opens at gref - 0.08 V with no bounded step before it (the first form). It opened after the first edge in some close decisions at ff_hot (decision_step_max_ps 523 ps), and the step before the window let far edges pass in single steps of up to 1.2 ns at tt and 1.6 ns at ss_cold.
- A limit of 800 ps through the whole discharge, to bound the step before the window. Its breakpoints cut the 0.45 ns steps of the discharge into pieces and raised the iterations of a 600 ns slice by 15 %. The bounded step through the whole evaluation raised them by 34 %.
- Releasing the step once up and dn are both high, which saved 13 % of the iterations on the slice. dc4 at tt then read 21.8 LSB. In the third decision of the first conversion tn led by 2.5 ns, but steps of 170 to 375 ps across the lock let the latch take the other side. The bound therefore stays until done.
- reltol 2e-3 saved 17 % of the iterations on the slice, but moved the last code of dc4 at ff_hot from 943 to 956 and the first at tt from 73 to 71. xtrtol 14 moved the first code at tt to 71. vntol 1e-5 with abstol 1e-10 saved 2 % of the iterations. The decks keep the default tolerances.
- An eval_step of 30 ps saved 3 %, but decision_step_max_ps then read 36 ps, set by the truncation-error control, and no longer followed the grid. A 20 ps race step from the first rise of tp or tn added 7 %. Fine steps from both edges until done added 16 %. Releasing a far decision between its first edge and the approach of the other timing node saved nothing.
- The decks stop 0.6 ns after the last conversion, the end of the analog current window, instead of 40 ns later.

dc8 at tt therefore reaches the 600 s of the plan only on a lightly loaded machine, and dc4 stays within 480 s at every corner. The floor is the truncation-error control of the whole converter, about 110,000 iterations of 2 to 3 ms of device evaluation, plus the fine and bounded steps that every decision needs.

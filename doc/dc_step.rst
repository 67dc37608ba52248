Time step of the DC decks
=========================

The comparator decides by the order of the tp and tn edges. A quarter LSB (0.59 mV) puts them k_t times 0.59 mV apart, which is about 9 ps at ff_hot and 12 ps at tt with the present core (k_t of 14.6 and 21 ps/mV from comparator_decision). The truncation-error control of ngspice crosses both edges in one step unless it is held back, so dc8 and dc4 limit the step through a window around the edges of every evaluation, and bound it through the rest of the evaluation.

How the step is held
--------------------

The window is a bench pulse source (`vwindow`), high from `eval_begin` to `eval_begin + eval_window` after every falling clock edge. A behavioural source (`bwindow`) reads it together with clk_cmp and drives the control input of an XSPICE triangle oscillator (`agrid`, model `step_grid`): 1 inside the window, 0.5 in the rest of the evaluation and 0 outside it. The oscillator sets one temporary breakpoint a period, and its period is twice `eval_step` inside the window and twice `eval_coarse` in the rest of the evaluation. It sets none otherwise, where the step may grow to 5 ns. The largest step is therefore twice each parameter: 40, 50 and 30 ps in the window and 200 ps in the rest of the evaluation at tt, ss_cold and ff_hot, with a median of 8.8, 13.2 and 6.3 ps in the window (time points of edges.txt from the dc4 runs of `bash .ci/run`). The half-step records below were made with this grid, so they apply to these steps. Permanent breakpoints (a PWL source) were not used, because ngspice cuts the step after each of them to a tenth of the spacing.

The bound through the rest of the evaluation matters for large inputs. Without it a detector edge far from the window was crossed in one step of up to 1.8 ns, the dynamic node of a phase-detector flip-flop lost its charge inside that step, and decisions of large residues came out inverted (see the design notes).

The window is placed on the edges of a small input, which arrive at an almost fixed time because the top-plate common mode does not move. A large input moves one edge earlier, but its skew is then far above the step. Every run prints `edge_after_clock_ns`, the tp edge of the last power-up decision after its falling clock edge, which must lie inside the window.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ff_hot
     - ss_cold
     - Meaning
   * - eval_step
     - 20 ps
     - 15 ps
     - 25 ps
     - Half the largest step inside the window, times step_scale
   * - eval_coarse
     - 100 ps
     - 100 ps
     - 100 ps
     - Half the largest step in the rest of the evaluation, times step_scale
   * - eval_begin
     - 6.1 ns
     - 3.9 ns
     - 8.5 ns
     - Start of the window after the falling clock edge
   * - eval_window
     - 0.5 ns
     - 0.6 ns
     - 0.9 ns
     - Length of the window
   * - edge_after_clock_ns
     - 6.46 ns (dc4), 6.43 ns (dc8)
     - 3.94 ns (dc4)
     - 9.36 ns (dc4)
     - Measured edge in `bash .ci/run`

dc8 runs at tt only and holds the tt values. dc4 picks each corner's values from vdd.

Halving the step
----------------

`step_scale` multiplies the step. A run with half the step is

.. code-block:: sh

   signoff sim signoff/baudlinesar.toml dc4 --corner ff_hot --at step_scale=0.5 --out OUT

and `make half-step BENCH=dc4 CORNER=ff_hot` runs both steps under build/step/ and prints the two sets of codes with `code_shift_max` through `python3 -m measure.dc_error --against`.

Runs
----

`make half-step STEP_JOBS=8` runs each bench and corner with `signoff sim signoff/baudlinesar.toml BENCH --corner C`, once at the deck's step and once with `--at step_scale=0.5`, under build/step/, and prints the codes of each pair side by side. Each run has one thread, on a machine shared by other runs, and the CPU time is the user time of the whole command. The converter of these runs is the bootstrapped sampler, the second comparator core with double-strength inverters on tp, tn and dec, and the deck with the bounded step through every evaluation. The later 1 um hold switches of the offset loop and the new corrector cell change neither the V2T nor the phase detector, whose edges set the step; the half-step runs were not repeated after that change.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - --at
     - Codes
     - code_error_lsb
     - CPU
   * - dc8
     - tt
     -
     - 50, 184, 317, 451, 584, 718, 851, 973
     - 0.477
     - 1431 s
   * - dc8
     - tt
     - step_scale=0.5
     - 50, 184, 317, 451, 584, 718, 851, 973
     - 0.477
     - 1990 s
   * - dc4
     - tt
     -
     - 84, 372, 637, 930
     - 0.350
     - 1014 s
   * - dc4
     - tt
     - step_scale=0.5
     - 84, 372, 637, 930
     - 0.350
     - 1340 s
   * - dc4
     - ss_cold
     -
     - 86, 372, 637, 928
     - 0.375
     - 1000 s
   * - dc4
     - ss_cold
     - step_scale=0.5
     - 86, 372, 637, 928
     - 0.375
     - 1375 s
   * - dc4
     - ff_hot
     -
     - 81, 371, 638, 932
     - 0.262
     - 1027 s
   * - dc4
     - ff_hot
     - step_scale=0.5
     - 81, 371, 638, 932
     - 0.262
     - 1363 s

No code moves at any corner. With the 1 um hold switches, `bash .ci/run` gives the same codes at tt and ff_hot, and at ss_cold 85 instead of 86 for the first input (0.325 LSB), a change of the circuit's offset loop and not of the step. With the four-unit tail diode and 26 tail units the codes of dc4 stay the same at every corner (`signoff sim signoff/baudlinesar.toml dc4 --corner C`), and the close edges moved by less than 0.2 ns; at tt the largest step across a close edge is then 50 ps (20 ps before; dc8 at tt reads 50 ps too in `bash .ci/run`, 22 ps before), which is the step that the ss_cold records above cover. Why one close edge at tt now gets a 50 ps step was not traced; an edge at the end of the window is the likely cause. The same pairs made just before the double-strength inverters went in differed in one code only, by one, in dc4 at tt (conversion of -318 mV), where a decision of weight 4 had a skew of 2 to 5 ps, or 0.1 to 0.25 mV.

The first core's records (dc8 at tt with 20 and 10 ps, dc4 at ff_hot with 10 and 5 ps) differed by up to 3 codes and set the window's use. They were made with a deck that let the step grow to 1 ns between the windows, so they are not repeated here.

Run time
--------

dc8 takes about 1430 to 1490 s of one core at tt and dc4 about 950 to 1090 s, above the 10 minutes that the run-time plan allows for dc8. A run of dc4 at ss_cold has about 330 time points a clock cycle in the evaluations, about 85 of them in the window, and each point costs about 28 ms of Newton iterations over roughly 800 devices. The bounded step through the rest of the evaluation is needed for correct codes and did not raise the CPU time much over the earlier deck (dc4 was listed at 1200 to 1750 s a run before it, measured on a busier machine).

We tried three ways to make it faster:

- A leaner bottom-plate switch and KLU with xtrtol 7 (see the design notes). Both are in the deck.
- Gear integration (a scratch copy of dc4 at tt with `method=gear`). It reached only 476 ns of the 3650 ns in 9 minutes, much slower than the trapezoidal run, and was stopped.
- A grid that keeps the integration order: two 1 pF capacitors driven in quadrature while the window is high, which hold the step near eval_step through the truncation-error control. dc8 at tt took 789 s with 33,526 points, but read 3.377 LSB against 1.4 LSB, so it was not kept.

dc8 therefore stays listed in signoff/pending under dc8_cpu_time.

Time step of the DC decks
=========================

The comparator decides by the order of the tp and tn edges. A quarter LSB (0.59 mV) puts them k_t times 0.59 mV apart, which is 1.9 ps at ff_hot and 10 ps at tt with today's core (k_t of 3.2 and 17 ps/mV from comparator_decision). The truncation-error control of ngspice crosses both edges in one step unless it is held back, so dc8 and dc4 limit the step through a window around the edges of every evaluation. Before this change, the print step of 0.1 ns also set the largest step, so every point of the run was at most 100 ps apart and no step was finer at the edges.

How the step is held
--------------------

The window is a bench pulse source (`vwindow`), high from `eval_begin` to `eval_begin + eval_window` after every falling clock edge. It drives the control input of an XSPICE triangle oscillator (`agrid`, model `step_grid`) whose frequency is 1/`eval_step` while the window is high and 1 Hz otherwise. The oscillator sets one temporary breakpoint a period, so the step through the window never exceeds `eval_step`. Permanent breakpoints (a PWL source) were not used, because ngspice cuts the step after each of them to a tenth of the spacing. Outside the windows the step may grow to 1 ns (`.tran 1n`).

The window is placed on the edges of a small input, which arrive at an almost fixed time because the top-plate common mode does not move. A large input moves one edge earlier, but its skew is then far above the step. Every run prints `edge_after_clock_ns`, the tp edge of the last power-up decision after its falling clock edge, which must lie inside the window.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ff_hot
     - ss_cold
     - Meaning
   * - eval_step
     - 10 ps
     - 5 ps
     - 40 ps
     - Largest step inside the window, times step_scale
   * - eval_begin
     - 3.5 ns
     - 1 ns
     - 10 ns
     - Start of the window after the falling clock edge
   * - eval_window
     - 2 ns
     - 2 ns
     - 4 ns
     - Length of the window
   * - edge_after_clock_ns
     - 4.20 ns (dc8)
     - 1.81 ns (dc4)
     - not run
     - Measured edge

dc8 runs at tt only and holds the tt values. dc4 picks each corner's values from vdd. The step follows the time gain and the window the discharge time, so a new comparator core needs only these three numbers per corner. The ss_cold values come from t_d of 10.2 ns and k_t of 98 ps/mV, and have not been run yet.

Halving the step
----------------

`step_scale` multiplies the step. A run with half the step is

.. code-block:: sh

   signoff sim signoff/baudlinesar.toml dc4 --corner ff_hot --at step_scale=0.5 --out OUT

and `make half-step BENCH=dc4 CORNER=ff_hot` runs both steps under build/step/ and prints the two sets of codes with `code_shift_max` through `python3 -m measure.dc_error --against`.

Runs
----

Each run is `signoff sim signoff/baudlinesar.toml BENCH --corner C` with the `--at` given, one thread, on a machine shared by other runs. CPU time is the user time of the whole command.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Step
     - --at
     - Codes
     - code_error_lsb
     - CPU
   * - dc8
     - tt
     - 100 ps everywhere (deck before the step grid)
     -
     - 15, 158, 301, 446, 590, 735, 878, 1008
     - 1.423
     - 1490 s
   * - dc8
     - tt
     - 20 ps
     - step_scale=2
     - 15, 158, 301, 446, 590, 735, 877, 1008
     - 1.389
     - 1289 s
   * - dc8
     - tt
     - 10 ps
     - step_scale=1
     - 12, 158, 302, 446, 591, 735, 878, 1008
     - 1.413
     - 1476 s
   * - dc4
     - ff_hot
     - 10 ps
     - step_scale=2
     - 36, 355, 651, 978
     - 0.806
     - 1158 s
   * - dc4
     - ff_hot
     - 5 ps
     - step_scale=1
     - 35, 355, 652, 977
     - 0.631
     - 1744 s

Neither pair agrees yet. At tt the 20 ps and 10 ps runs differ by 3 codes in the first conversion (-1049 mV) and by one code in three others, and at ff_hot the 10 ps and 5 ps runs differ by one code in three of the four conversions. The finer step of each pair became the deck's step (10 ps at tt, 5 ps at ff_hot), and its own check against half of it (5 ps at tt, 2.5 ps at ff_hot) is still to be made, as are both dc4 runs at tt and ss_cold. The coarser run of each pair was made with the deck's step at that value and no `--at`, which is the same deck as `--at step_scale=2` now.

Run time
--------

The step grid does not make dc8 cheaper. The 20 ps grid puts about 230 points a cycle into the window, twice the grid, because each temporary breakpoint sets the integration order to one and the truncation-error control then takes smaller steps through the edges. dc8 at tt took 1289 s at 20 ps and 1476 s at 10 ps, against 1490 s before, with bypass on (load time per iteration down from 5.8 to 4.5 ms in a 400 ns slice). That is far above the 10 minutes that the run-time plan allows, and a core with at least 10 ps/mV at ff_hot (about 50 ps/mV at tt) would allow a step several times larger.

A grid that keeps the order was tried in dc8 at tt: two 1 pF capacitors driven in quadrature while the window is high, which hold the step near eval_step through the truncation-error control (factor 0.9/eval_step at xtrtol 7). It took 789 s with 33,526 points, but read codes 15, 160, 301, 447, 590, 735, 879, 1004 and 3.377 LSB, so it was not kept.

Present converter
-----------------

The runs above predate the second comparator core and the bootstrapped sampler. With both, and the windows retuned to the new detector edges (6.45 ns at tt, 9.34 ns at ss_cold, 3.94 ns at ff_hot after the falling clock edge), `bash .ci/run` read dc4 at 0.35 LSB at tt and 0.26 LSB at ff_hot, dc8 at 20.6 LSB at tt (one wrong decision of weight 16 in the conversion of 165 mV) and no usable transfer from dc4 at ss_cold. The half-step records of the present converter are still to be made (`make half-step`).

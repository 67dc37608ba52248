Crossing corners
================

The specification's corners move process, supply, temperature and the resistor and capacitor corners together. We also run each block's shortest bench once at four corners that cross them, to find a block that only works because two of them move together. The corners are defined in benches/crossings.toml. The runs below were made before the offset loop's hold switches grew to 1 um and its corrector cell was redrawn, and have not been repeated since:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ss_cold_nominal_rc
     - ss
     - -20 C
     - 1.62 V
     - nominal
   * - ff_hot_low_supply
     - ff
     - 85 C
     - 1.62 V
     - low
   * - ss_low_rc
     - ss
     - -20 C
     - 1.62 V
     - low
   * - ff_high_rc
     - ff
     - 85 C
     - 1.98 V
     - high

Every figure below comes from `make crossings` on the schematic blocks (controller through the co-simulation), which writes build/crossings, outside CI and without mismatch. comparator_decision and v2t_bias_startup were run again (`make crossings CROSSING_BENCHES=...`) after the double-strength inverters went into the comparator core, and front_end, cdac_steps and cdac_track_gate after the tracking plates went into the arrays, and their rows below are from those runs. The crossing configuration carries no layout, so front_end there holds the comparator core's schematic.

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ss_cold_nominal_rc
     - ff_hot_low_supply
     - ss_low_rc
     - ff_high_rc
   * - comparator_decision decision_ns
     - 12 (10.2 with the schematic margin)
     - 7.28
     - 4.74
     - 5.72
     - 5.42
   * - comparator_decision wrong_decisions
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator_decision k_t_ps_per_mv
     - at least 10
     - 20.5
     - 16.5
     - 15.3
     - 20.0
   * - v2t_bias_startup bias_current_ua
     - 4 to 12
     - 8.51
     - 5.91
     - 10.06
     - 7.48
   * - front_end static_deviation_lsb
     - 0.5
     - 0.024
     - 0.082
     - 0.079
     - 0.032
   * - front_end sndr_db
     - at least 63
     - 80.8
     - 75.8
     - 78.4
     - 82.4
   * - front_end input_range_v
     - at least 1.2
     - 1.275
     - 1.269
     - 1.269
     - 1.284
   * - front_end top_parasitic_pct
     - 9
     - 3.49
     - 3.91
     - 3.91
     - 2.83
   * - sampler_switch terminal_max_v
     - 1.98
     - 1.90
     - 1.80
     - 1.90
     - **2.18**
   * - cdac_steps weight_error_lsb
     - (plan budget)
     - 0.017
     - 0.019
     - 0.020
     - 0.014
   * - cdac_steps settle_ns
     -
     - 7.90
     - 3.15
     - 7.07
     - 3.86
   * - cdac_track_gate gate_kohm_max
     - 20
     - 10.5
     - 4.0
     - 10.5
     - 1.6
   * - controller_smoke code_errors
     - 0
     - 0
     - 0
     - 0
     - 0

What we found
-------------

- Every block works at every crossing corner, and every row but one holds.
- The sampler's largest terminal voltage is 2.18 V at ff_high_rc, the same figure and the same device pairs as at ff_hot. It follows the 1.98 V supply, not the resistor and capacitor corner, and with a 1.62 V supply at ff_hot_low_supply it reads 1.80 V. It stays listed under sampler_terminal_voltage in signoff/pending, and the crossing adds no new case.
- The decision time is longest at ss_cold_nominal_rc (7.28 ns) and shorter than at ss_cold (9.01 ns in the CI run), because the high-resistance corner of ss_cold raises the degeneration and lowers the bias current. The high resistors therefore belong with slow transistors for this row, which is what the specification's ss_cold does.
- The bias current is highest at ss_low_rc (10.06 uA), inside its 4 to 12 uA range, because the low resistors raise the threshold-referenced current.
- The array settles slowest at the slow corners (7.90 ns at ss_cold_nominal_rc), well inside the 31.25 ns cycle.
- The input gate of the tracking plates is weakest with slow transistors at 1.62 V and -20 C (10.5 kOhm near 0.88 V of input), whatever the resistor corner.

Nothing was mended after these runs, so no row was added to the project's configuration.

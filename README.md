# BaudlineSar

BaudlineSar is a 10-bit, 2 MS/s differential SAR ADC on SKY130 for the column-shared readout of a CMOS image sensor. The input is sampled on the top plates of two split capacitor arrays with merged (Vcom-based) switching, through a bootstrapped switch per side. A differential voltage-to-time (V2T) comparator makes each decision: a native input pair on a bias-set tail discharges two timing capacitors, and a phase-frequency detector (PFD) picks the side that fired first. Its offset is cancelled on chip by a decision-driven loop: in every refinement cycle a switched capacitor steps the hold capacitors of a coarse and a fine offset-compensation pair by a fixed charge, whose sign is that cycle's decision. The comparator has no preamplifier, and no offset trim is needed at test.

Full scale is 2.4 Vpp differential (Vrefp 1.2 V, Vrefn 0 V, Vcom 0.6 V, 1 LSB = 2.34 mV). A conversion takes 16 cycles of a 32 MHz clock: one purge, two sample, ten decision and three offset-refinement cycles. After reset the controller runs 48 refinement cycles, the first 32 with coarse steps, before it asserts ready. The coarse hold capacitors are not refreshed after power-up, so the converter needs a reset at least every 100 ms (once per frame of the sensor) to keep their leakage within the range of the fine pair.

## Block diagram

```
          samp, rst_top                 dac_en, dac_p               clk_cmp, refine, coarse, hold_rst
               |                             |                                 |
 vinp --2k--+-> +------------+  topp  +----------------+     +------------------v----------------------------+
            |   | sampler    |------->| cdac (p side)  |--+->| comparator_core                                |
 vinn --2k--+-> | (boosted   |------->| cdac (n side)  |--+->|  v2t: native pair, tail, bias -> tp, tn         |
                |  switches) |  topn  +----------------+     |  pfd: TSPC flip-flops, arbiter, latch -> dec     |
                +------------+               ^               |  charge_pump: switched-capacitor steps onto     |
                                             |               |   coarse and fine hold pairs, presets,         |
                                      dac_en, dac_n          |   common-mode correction                        |
                                                             +------------------------------------------+-----+
                                                                                                        | dec
           clk (32 MHz), rst_n --> sar_controller (SystemVerilog) <---------------------------------------+
                                         |
                                         +--> code[9:0], valid, ready
```

| Block | Source | Content |
|---|---|---|
| sampler | circuit/sampler.spice | Bootstrapped NMOS switch per side with its body switched to the input, top-plate reset to Vcom, local drivers |
| cdac | circuit/cdac.spice | One side of the 5+5 split array (Cu = 40 fF), bridge capacitor and its purge switch, break-before-make bottom-plate switches |
| comparator_core | circuit/comparator_core.spice | V2T and its threshold-referenced bias (circuit/v2t.spice), PFD and decision latch (circuit/pfd.spice), switched-capacitor offset loop (circuit/charge_pump.spice), four 1 pF hold capacitors; drawn by layout/comparator_core.tcl |
| adc | circuit/adc.spice | Top level: sampler, two cdac and the comparator core with estimated wire loads |
| sar_controller | rtl/sar_controller.sv | Sequencer, successive-approximation register, power-up refinement with its coarse output |

## Results

Each figure is from the schematic with estimated wire loads, from `signoff sim signoff/baudlinesar.toml BENCH --corner C`, except the ten-sample offset figures, which come from `signoff run signoff/baudlinesar.toml` as CI runs it (seeds 1 to 10).

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| dc_typical, code error after a gain and offset fit | 2 LSB | 1.42 LSB | | | dc8 | met |
| analog_current, VDDA and references while converting | 80 uA | 26.4 uA | | | dc8 | met |
| dc_corners, code error after a gain and offset fit | 4 LSB | 1.03 LSB | 0.52 LSB | 4.92 LSB | dc4 | open at ff_hot |
| decision_time, 1.2 mV of either sign | 12 ns | 3.96 ns | 10.8 ns | 1.63 ns | comparator_decision | met |
| decision_errors, 1.2 mV of either sign | 0 | 0 | 0 | 0 | comparator_decision | met |
| offset_residual, after 48 refinement cycles, worst of ten samples | 2 mV | 3.77 mV | 1.03 mV | 4.06 mV, and two samples beyond the 3 mV staircase | comparator_offset | open at tt and ff_hot |
| offset_raw, cancellation held off, range of ten samples | reported | 0.12 to 7.9 mV | 1.0 to 7.0 mV | 1.3 to 8.7 mV | comparator_offset | reported |
| comparator_noise, estimate from .noise (stretch) | 0.5 mV | 0.34 mV | 0.20 mV | 0.58 mV | comparator_noise | printed |
| residual with both holds started 150 mV high, low | 2 mV | 0.010, 0.011 mV | 0.003, 0.004 mV | 0.013, 0.015 mV | comparator_hold_cm | met |
| enob, sfdr, model_agreement | 9.0 bit, 65 dB, 1 LSB | | | | model_sine, model_dc | not built |
| logic rows (bench, reset, slack, routing) | | | | | logic_bench, logic_flow | not built |

Other figures of the same runs: the V2T discharge time t_d is 3.5, 10.2 and 1.24 ns and its time gain k_t is 17, 98 and 3.2 ps/mV at tt, ss_cold and ff_hot (comparator_decision), against plan budgets of 9 ns at ss_cold and 15 ps/mV at ff_hot. The comparator core draws 21 uA at tt (core_current_ua of comparator_decision). The sampling gate peaks at 257, 458 and 214 Ohm over 0 to 1.2 V (sampler_switch, `--samples 0`). With 40 fF units the array settles to 0.25 LSB in 4.8, 8.8 and 3.1 ns, its step weights are within 0.02 LSB after the common gain, and the bridge node carries 0.07, 0.06 and 0.08 Cu (cdac_steps, `--samples 0`). A whole dc8 run takes about 19 minutes of one core, and `bash .ci/run` on a clean clone with an empty HOME took 31 and 37 minutes on 8 cores in two runs, ending in `SIGNOFF OPEN` with every failing item in signoff/pending.

The open items and their reasons are listed in signoff/pending, which CI prints.

The comparator core is not drawn yet, so the rows that the specification holds after extraction are judged on the schematic for now.

## Running it

The project needs these tools on the PATH: `signoff` (the sign-off command of this workplace), ngspice with XSPICE and the Icarus co-simulation library, Icarus Verilog, Python 3 with numpy and pytest, GNU make, and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Builds the controller and converts the eight DC inputs of dc8 at tt on transistors, printing each code |
| `make test` | What CI runs: builds the controller, runs the Python tests and `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make CORNER=ss_cold dc8` | The same conversion at another corner |

`.ci/run` installs what the tests import and then runs `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| circuit/ | Hand-written SPICE subcircuits, one block a file |
| rtl/ | Controller, its d_cosim wrapper and an Icarus testbench |
| benches/ | ngspice decks, one per bench, and the controller harness for the decks |
| measure/ | Python measurement code (code error after a gain and offset fit) |
| signoff/ | Sign-off configuration, the copy of the locked limits, and the open items |
| tests/ | Python tests, with test inputs the project writes in tests/cases/ |
| doc/ | Design review table and design notes |

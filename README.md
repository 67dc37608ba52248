# BaudlineSar

BaudlineSar is a 10-bit, 2 MS/s differential SAR ADC on SKY130 for the column-shared readout of a CMOS image sensor. The input is sampled on the top plates of two split capacitor arrays with merged (Vcom-based) switching, through a bootstrapped switch per side. A differential voltage-to-time (V2T) comparator makes each decision: a native input pair on a bias-set tail discharges two timing capacitors, and a phase-frequency detector (PFD) picks the side that fired first. Its offset is cancelled on chip by a decision-driven loop: in every refinement cycle a switched capacitor steps the hold capacitors of a coarse and a fine offset-compensation pair by a fixed charge, whose sign is that cycle's decision. The comparator has no preamplifier, and no offset trim is needed at test.

Full scale is 2.4 Vpp differential (Vrefp 1.2 V, Vrefn 0 V, Vcom 0.6 V, 1 LSB = 2.34 mV). A conversion takes 16 cycles of a 32 MHz clock: one purge, two sample, ten decision and three offset-refinement cycles. After reset the controller runs 48 refinement cycles, the first 32 with coarse steps, before it asserts ready. The coarse hold capacitors are not refreshed after power-up, so the converter needs a reset at least every 100 ms (once per frame of the sensor) to keep their leakage within the range of the fine pair. The leakage bench gives at least 523 ms before the coarse drift uses up the fine range (comparator_leakage at ff_hot, worst of ten mismatch samples, from `bash .ci/run`).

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

Figures come from `bash .ci/run` on a clean clone with an empty HOME (`signoff run signoff/baudlinesar.toml` and `signoff run signoff/comparator_core.toml`, seeds 1 to 10 for the ten-sample rows), on the schematic with estimated wire loads unless a row says extracted. The extracted figures come from the drawn core (comparator_core configuration). The full tables are in build/signoff/*/spec/table.md after a run.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| dc_typical, code error after a gain and offset fit | 2 LSB | 0.477 LSB | | | dc8 | met |
| analog_current, VDDA and references while converting | 80 uA | 35.3 uA | | | dc8 | met |
| dc_corners, code error after a gain and offset fit | 4 LSB | 0.350 LSB | 0.325 LSB | 0.262 LSB | dc4 | met |
| decision_time, 1.2 mV of either sign, schematic | 12 ns | 6.36 ns | 8.85 ns | 3.99 ns | comparator_decision | met |
| decision_time, extracted core | 12 ns | 8.35 ns | 11.41 ns | 5.81 ns | comparator_decision (comparator_core) | met |
| decision_errors, 1.2 mV of either sign, schematic and extracted | 0 | 0 | 0 | 0 | comparator_decision | met |
| offset_residual after 48 refinement cycles, worst of ten samples (schematic) | 2 mV | 0.47 mV at worst over all corners (ss_cold sample 8) | | | comparator_offset | met |
| offset_raw, cancellation held off, worst of ten samples | reported | 28.5 mV at worst over all corners | | | comparator_offset | reported |
| comparator_noise, estimate from .noise (stretch) | 0.5 mV | 0.210 mV | 0.163 mV | 0.301 mV | comparator_noise | met |
| enob, sfdr, model_agreement | 9.0 bit, 65 dB, 1 LSB | | | | model_sine, dc4 | not built |
| logic rows (bench, reset, slack, routing) | | | | | logic_bench, logic_flow | not built |

Rows of the project's configuration:

| Row | Limit | Worst over the corners (and ten samples) | Status |
|---|---|---|---|
| Front end: static deviation, SNDR of a 0.95 MHz -1 dBFS sine, input range, top-plate parasitic | 0.5 LSB, 63 dB, 1.10 V, 9 % | 0.081 LSB, 82.2 dB, 1.155 V, 3.9 % | met |
| Fine step up and down | 0.1 to 0.25 mV | 0.145 to 0.388 mV | missed |
| Coarse step up and down | 1 to 2.5 mV | 0.983 to 1.956 mV | missed in one sample (ff_hot sample 4) |
| Coarse over fine | 4 to 10 | 4.30 to 8.53 | met |
| Larger over smaller of up and down steps | 1.5 | 1.547 (ff_hot sample 5) | missed in one sample |
| Step charge over its switches' imbalance | 5 | 4.22 (ff_hot sample 2) | missed in one sample |
| Wrong decisions after refinement | 0 | 0 | met |
| Offset history after signal decisions of either sign | 0.1 mV | 0.016 mV | met |
| Coarse hold leakage: time until the drift uses up the fine range, ff_hot | 10 ms | 572 ms | met |
| V2T bias current after start-up | 4 to 12 uA | 6.9 to 7.4 uA | met |
| Residual with all holds started 150 mV high, low | 2 mV | 0.29, 0.17 mV | met |
| Largest voltage across two terminals of a sampler device | 1.98 V | 2.18 V at ff_hot | missed |

Other figures of the same runs (comparator_decision): on the schematic t_d is 5.99, 8.29 and 3.71 ns and k_t 21.0, 25.9 and 14.4 ps/mV at tt, ss_cold and ff_hot, so the spread of t_d is 2.24; the tail keeps 188, 74 and 346 mV of headroom; the comparator core draws 31.3 uA at tt over one conversion (estimated from the bench's decision and refinement cycles). On the extracted core t_d is 7.36, 9.79 and 5.09 ns, k_t 22.3, 24.7 and 19.4 ps/mV, and the core draws 63.1 uA at tt, about twice the schematic, mostly to charge the wiring of the nets that toggle in every evaluation. The comparator core is drawn in 76,182 um2 (doc/comparator_core_layout.png) and passes DRC, LVS and extraction in its own configuration. Its offset loop, run outside CI on the extracted core with ten samples a corner (`make extracted`), reads a residual of at most 1.83 mV with no wrong decision in any of the thirty samples, but its coarse up and down steps differ by up to 1.94 times; the layout note gives the figures, and signoff/pending lists what is open. The DC decks, their step records and the crossing corners are described in Time step of the DC decks and in Crossing corners.

The open items and their reasons are listed in signoff/pending, which CI prints.

### CPU time of the benches

Each figure is the user time of one run of one core, from `signoff sim signoff/baudlinesar.toml BENCH --corner C` on this machine while other simulations shared its 8 cores, so they overstate an idle machine. The comparator_offset and comparator_decision figures were taken with the 1 um hold switches, before the four-unit tail diode.

| Bench | Runs in CI | CPU time a run |
|---|---|---|
| comparator_offset | 3 corners by 10 samples | 180 to 240 s |
| comparator_decision | 3 (models) + 3 extracted (comparator_core) + 3 (planted fault) | 86 s; 134 s extracted |
| comparator_history | 3 | 220 s |
| comparator_hold_cm | 3 | 460 s |
| comparator_noise | 3 | 10 to 15 s |
| comparator_leakage | 10 (ff_hot) | about 17 s (169 s for the ten samples) |
| v2t_bias_startup | 3 | 7 to 10 s |
| front_end | 3 | 210 to 265 s |
| sampler_switch | 3 | 160 to 205 s |
| dc8 | 1 | 1430 to 1490 s |
| dc4 | 3 | 950 to 1090 s |
| cdac_steps, controller_smoke | not run (no row reads them) | 120 s, 140 s |

`bash .ci/run` on a clean clone with an empty HOME took 27 minutes on 8 cores and 171 CPU minutes (user time of the whole command), within the project's 45 minutes and 240 CPU minutes.

## Running it

The project needs these tools on the PATH: `signoff` (the sign-off command of this workplace), ngspice with XSPICE and the Icarus co-simulation library, Icarus Verilog, Magic, Python 3 with numpy and pytest, GNU make, and the SKY130 PDK under `$PDK_ROOT`; the layout picture also needs the klayout module of `$PYTHON_EXE`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Builds the controller and converts the eight DC inputs of dc8 at tt on transistors, printing each code |
| `make test` | What CI runs: builds the controller and the core's layout, runs the Python tests and `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make layout` | Draws the comparator core into build/layout with layout/comparator_core.tcl |
| `make layout-plot` | Writes the layout picture of the documents |
| `make half-step` | Runs dc8 at tt and dc4 at every corner at the deck's time step and at half of it, and prints the codes side by side, see Time step of the DC decks |
| `make crossings` | Runs each block's shortest bench at the crossing corners of benches/crossings.toml, outside CI, see Crossing corners |
| `make extracted` | Runs comparator_offset on the extracted core with ten mismatch samples at each corner (benches/extracted.toml), outside CI, see Comparator core layout |
| `make CORNER=ss_cold dc8` | The same conversion at another corner |

`.ci/run` installs what the tests import and then runs `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| circuit/ | Hand-written SPICE subcircuits, one block a file |
| layout/ | The Magic script that draws the comparator core |
| rtl/ | Controller, its d_cosim wrapper and an Icarus testbench |
| benches/ | ngspice decks, one per bench, the controller harness for the decks, and the crossing corners |
| measure/ | Python measurement code (code error after a gain and offset fit, front-end transfer and sine fit) |
| signoff/ | Sign-off configurations, the copies of the locked limits, and the open items |
| tests/ | Python tests; planted faults in tests/faults/, test inputs the project writes in tests/cases/ |
| doc/ | Design review table, design notes, notes on the comparator core, the front end, the layout and the DC deck time steps, and the layout picture with its script |

# BaudlineSar

BaudlineSar is a 10-bit, 2 MS/s differential SAR ADC on SKY130 for the column-shared readout of a CMOS image sensor. The input is sampled on the top plates of two split capacitor arrays with merged (Vcom-based) switching, through a bootstrapped switch per side. A differential voltage-to-time (V2T) comparator makes each decision: a native input pair on a bias-set tail discharges two timing capacitors, and a phase-frequency detector (PFD) picks the side that fired first. Its offset is cancelled on chip by a decision-driven loop: in every refinement cycle a switched capacitor steps the hold capacitors of a coarse and a fine offset-compensation pair by a fixed charge, whose sign is that cycle's decision. The comparator has no preamplifier, and no offset trim is needed at test.

Full scale is 2.4 Vpp differential (Vrefp 1.2 V, Vrefn 0 V, Vcom 0.6 V, 1 LSB = 2.34 mV). The bottom plates of the 2 Cu and 1 Cu capacitors of each array track the input while sampling, which makes up for the charge that the top-plate parasitics sample. The gain is therefore 0.95 to 0.97 codes per ideal LSB (dc4 at tt, ss_cold and ff_hot), and the codes reach 0 and 1023 at about plus and minus 1.23 to 1.25 V (front_end) and saturate beyond. A conversion takes 16 cycles of a 32 MHz clock: one purge, two sample, ten decision and three offset-refinement cycles. After reset the controller runs 48 refinement cycles, the first 32 with coarse steps, before it asserts ready. The coarse hold capacitors are not refreshed after power-up, so the converter needs a reset at least every 100 ms (once per frame of the sensor) to keep their leakage within the range of the fine pair. The leakage bench gives at least 157 ms before the coarse drift uses up the fine range (comparator_leakage at ff_hot on the extracted core, worst of ten mismatch samples, from `bash .ci/run`).

## Block diagram

```
          samp, rst_top                 dac_en, dac_p, samp         clk_cmp, refine, coarse, hold_rst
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
| cdac | circuit/cdac.spice | One side of the 5+5 split array (Cu = 40 fF), bridge capacitor and its purge switch, break-before-make bottom-plate switches, input gates of the two tracking plates and their order logic |
| comparator_core | circuit/comparator_core.spice | V2T and its threshold-referenced bias (circuit/v2t.spice), PFD and decision latch (circuit/pfd.spice), switched-capacitor offset loop (circuit/charge_pump.spice), four 1 pF hold capacitors; drawn by layout/comparator_core.tcl |
| adc | circuit/adc.spice | Top level: sampler, two cdac and the comparator core with estimated wire loads |
| sar_controller | rtl/sar_controller.sv | Sequencer, successive-approximation register, power-up refinement with its coarse output |

## Results

Figures come from `bash .ci/run` on a clean clone with an empty HOME (`signoff run signoff/baudlinesar.toml` and `signoff run signoff/comparator_core.toml`, seeds 1 to 10 for the ten-sample rows). Every bench that holds the comparator core simulates its extraction (capacitance only, from the drawn core); the sampler, the arrays and the kit cells are schematics with estimated wire loads. The comparator benches read every decision 12 ns after the clock, except the residual search of comparator_hold_cm (14.8 ns); in dc4 and dc8 the controller takes each decision at its next rising clock, 15.6 ns after the evaluation starts. The full tables are in build/signoff/*/spec/table.md after a run.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| dc_typical, code error after a gain and offset fit, inputs -1.183 to +1.180 V | 2 LSB | 0.487 LSB | | | dc8 | met |
| analog_current, VDDA and references while converting | 80 uA | 63.1 uA | | | dc8 | met |
| dc_corners, code error after a gain and offset fit, inputs -1.183 to +1.180 V | 4 LSB | 0.012 LSB | 0.012 LSB | 0.012 LSB | dc4 | met |
| decision_time, 1.2 mV of either sign | 12 ns | 8.35 ns | 11.41 ns | 5.79 ns | comparator_decision | met |
| decision_errors, 1.2 mV of either sign | 0 | 0 | 0 | 0 | comparator_decision | met |
| offset_residual after 48 refinement cycles, worst of ten samples | 2 mV | 0.56 mV at worst in 29 of the 30 samples, 8.05 mV in ss_cold sample 3 | | | comparator_offset | missed |
| offset_raw, cancellation held off, worst of ten samples | reported | 16.5 mV at worst over all corners | | | comparator_offset | reported |
| comparator_noise, estimate from .noise (stretch) | 0.5 mV | 0.191 mV | 0.151 mV | 0.258 mV | comparator_noise | met |
| enob, sfdr, model_agreement | 9.0 bit, 65 dB, 1 LSB | | | | model_sine, dc4 | not built |
| logic rows (bench, reset, slack, routing) | | | | | logic_bench, logic_flow | not built |

In ss_cold samples 3 and 7 of comparator_offset the refined 1.2 mV decisions come 12.27 and 12.47 ns after the clock, so all four are read as the decision before, and in sample 3 the residual search walks away from the null for the same reason. comparator_decision, which runs without mismatch, decides in 11.41 ns at ss_cold. The residual is at most 0.56 mV in the other 28 samples, and the decision changes sign 0.2 to 2.2 mV from the zero of the detector skew (null_difference_mv over the samples).

Rows of the project's configuration:

| Row | Limit | Worst over the corners (and ten samples) | Status |
|---|---|---|---|
| Front end: static deviation, SNDR of a 0.95 MHz -1 dBFS sine, input range, top-plate parasitic | 0.5 LSB, 63 dB, 1.10 V and 1.2 V, 9 % | 0.081 LSB, 76.5 dB, 1.233 V, 6.7 % | met |
| Input gate of the tracking plates, largest resistance over 0 to 1.2 V | 20 kOhm | 10.5 kOhm at ss_cold | met |
| Fine step up and down | 0.1 to 0.25 mV | up to 0.493 mV | missed |
| Coarse step up and down | 1 to 2.5 mV | up to 2.91 mV, and negative in ss_cold samples 3 and 7 | missed |
| Coarse over fine | 4 to 10 | 10.09 (tt sample 4) | missed in one sample |
| Larger over smaller of up and down steps | 1.5 | 2.12 (ss_cold sample 2) | missed |
| Step charge over its switches' imbalance | 5 | 1.50 (ff_hot sample 7) | missed |
| Wrong decisions after refinement | 0 | 4 in ss_cold samples 3 and 7 | missed |
| Largest time step across a close decision | 11 ps (44 ps in dc4 and dc8) | 10 ps (40 ps) | met |
| Offset history after signal decisions of either sign | 0.1 mV | 0.089 mV | met |
| Coarse hold leakage: time until the drift uses up the fine range, ff_hot | 10 ms | 157 ms | met |
| V2T bias current after start-up | 4 to 12 uA | 6.9 to 7.5 uA | met |
| Residual with all holds started 150 mV high, low | 2 mV | 1.09, 0.27 mV | met |
| Largest voltage across two terminals of a sampler device | 1.98 V | 2.18 V at ff_hot | missed |

dc4 reads codes 26 to 995 at tt, 31 to 991 at ss_cold and 22 to 1000 at ff_hot for inputs from -1.183 to +1.180 V, and dc8 26 to 995 at tt. The four inputs of dc4 are equally spaced and so are its codes at every corner, so the fit leaves only rounding (0.012 LSB). Other figures of the same runs (comparator_decision, extracted core): t_d is 7.35, 9.78 and 5.09 ns and k_t 23.1, 24.2 and 19.2 ps/mV at tt, ss_cold and ff_hot, the tail keeps 182, 68 and 338 mV of headroom, and the core draws 63.0 uA at tt over one conversion (estimated from the bench's decision and refinement cycles), about twice its schematic, mostly to charge the wiring of the nets that toggle in every evaluation. The comparator core is drawn in 76,182 um2 (doc/comparator_core_layout.png) and passes DRC, LVS and extraction in its own configuration. The time step of the decks, their half-step records and the crossing corners are described in Time step of the DC decks, Time step of the comparator decks and Crossing corners; the crossing corners were run on the schematic core, front_end, cdac_steps and cdac_track_gate again after the tracking plates went in, the other benches with earlier decks.

The open items and their reasons are listed in signoff/pending, which CI prints.

### CPU time of the benches

Each figure is the CPU time of the ngspice process of one run, read from /proc every two seconds during `bash .ci/run` on a clean clone, with the eight cores busy for most of the run.

| Bench | Runs in CI | CPU time a run | CPU minutes in all |
|---|---|---|---|
| comparator_offset | 3 corners by 10 samples | 353 to 633 s | 248 |
| comparator_hold_cm | 3 | 892 to 1255 s | 53 |
| dc4 | 3 | 699 to 835 s | 39 |
| front_end | 3 | 442 to 468 s | 23 |
| comparator_decision | 3 (models) + 3 (comparator_core) + 3 (planted fault) | 84 to 230 s | 22 |
| dc8 | 1 | 1247 s | 21 |
| comparator_history | 3 | 309 to 483 s | 20 |
| sampler_switch | 3 | 157 to 180 s | 8.6 |
| comparator_leakage | 10 (ff_hot) | 31 to 48 s | 6.6 |
| comparator_noise, v2t_bias_startup | 3 each | 10 to 15 s | 1.2 |
| cdac_track_gate | 3 | under 1 s | 0.0 |
| cdac_steps, controller_smoke | not run (no row reads them) | | |

`bash .ci/run` on a clean clone with an empty HOME took 66 minutes on 8 cores and 443 CPU minutes (26,605 s, user time of the whole command), above both the 45 minutes and the 150 CPU minutes that the plan allows. The decks that did not change since the run before ran about twice as long on this machine (sampler_switch 157 to 180 s against 77 to 81 s, comparator_offset 353 to 633 s against 165 to 330 s), so the machine accounts for most of the rise. signoff/pending lists it (ci_cpu_time).

## Running it

The project needs these tools on the PATH: `signoff` (the sign-off command of this workplace), ngspice with XSPICE and the Icarus co-simulation library, Icarus Verilog, Magic, Python 3 with numpy and pytest, GNU make, and the SKY130 PDK under `$PDK_ROOT`; the layout picture also needs the klayout module of `$PYTHON_EXE`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Builds the controller and converts the eight DC inputs of dc8 at tt on transistors, printing each code |
| `make test` | What CI runs: builds the controller and the core's layout, runs the Python tests and `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make layout` | Draws the comparator core into build/layout with layout/comparator_core.tcl |
| `make layout-plot` | Writes the layout picture of the documents |
| `make half-step` | Runs dc8 at tt and dc4 at every corner at the deck's time step and at half of it, and prints the codes and the largest step across a decision side by side, see Time step of the DC decks |
| `make crossings` | Runs each block's shortest bench at the crossing corners of benches/crossings.toml, outside CI, see Crossing corners |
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
| doc/ | Design review table, design notes, notes on the comparator core, the front end, the layout and the time steps of the DC and comparator decks, and the layout picture with its script |

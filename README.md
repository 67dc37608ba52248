# BaudlineSar

BaudlineSar is a 10-bit, 2 MS/s differential SAR ADC on SKY130 for the column-shared readout of a CMOS image sensor. The input is sampled on the top plates of two split capacitor arrays with merged (Vcom-based) switching. A differential voltage-to-time (V2T) comparator makes each decision, and its offset is cancelled on chip: a phase-frequency detector (PFD) and a charge pump set two hold capacitors on an offset-compensation pair. The comparator has no preamplifier, so it draws no static current, and no offset trim is needed at test.

Full scale is 2.4 Vpp differential (Vrefp 1.2 V, Vrefn 0 V, Vcom 0.6 V, 1 LSB = 2.34 mV). A conversion takes 16 cycles of a 32 MHz clock: one purge, two sample, ten decision and three offset-refinement cycles. After reset the controller runs 48 refinement cycles before it asserts ready.

## Block diagram

```
            samp, rst_top                dac_en, dac_p           clk_cmp, refine, hold_rst
                 |                            |                              |
 vinp --2k--+-> +---------+  topp  +----------------+      +-----------------v--------------------+
            |   | sampler |------->| cdac (p side)  |--+-->| comparator_core                      |
 vinn --2k--+-> |         |------->| cdac (n side)  |--+-->|  v2t -> pfd -> decision latch -> dec |---+
                +---------+  topn  +----------------+      |   pfd -> charge_pump -> hold caps    |   |
                                          ^                |   hold caps -> compensation pair     |   |
                                          |                +--------------------------------------+   |
                                  dac_en, dac_n                                                       |
                                                                                                      |
            clk (32 MHz), rst_n --> sar_controller (SystemVerilog) <---------------------------------+
                                          |
                                          +--> code[9:0], valid, ready
```

| Block | Source | Content |
|---|---|---|
| sampler | circuit/sampler.spice | Transmission gates with switched bodies and half-size dummies, top-plate reset to Vcom, local drivers |
| cdac | circuit/cdac.spice | One side of the 5+5 split array (Cu = 25 fF), bridge capacitor and its purge switch, break-before-make bottom-plate switches |
| comparator_core | circuit/comparator_core.spice | V2T (circuit/v2t.spice), PFD and decision latch (circuit/pfd.spice), charge pump with hold common-mode control (circuit/charge_pump.spice), two 1 pF hold capacitors |
| adc | circuit/adc.spice | Top level: sampler, two cdac and the comparator core with estimated wire loads |
| sar_controller | rtl/sar_controller.sv | Sequencer, successive-approximation register, power-up refinement |

## Results

RESULTS_TABLE

Every figure above is from the schematic with estimated wire loads. The comparator core is not drawn yet, so the rows that the specification holds after extraction are judged on the schematic for now.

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

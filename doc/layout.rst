Comparator core layout
======================

The comparator core (V2T, phase detector, offset loop and the four hold capacitors) is drawn by one Magic script, layout/comparator_core.tcl, which `make layout` runs into build/layout. The script places the kit's device generators (MOS, MIM, high-resistance poly) and draws every wire explicitly. Nothing of the layout is committed except the script and the picture below (written by `make layout-plot`).

.. image:: comparator_core_layout.png
   :width: 400

Structure
---------

- Leaf cells (inverters, NAND, NOR, transmission gate, arbiter filter, TSPC flip-flop, plate switches) are rows of 5.6 um with the ground rail at the bottom and the supply rail at the top. Every device keeps its generated guard ring, tied to the rail it overlaps, so a row needs no tap cells. Leaf cells use local interconnect, metal 1 and metal 2 only. The double-strength inverter (cmp_inv2) is two minimum inverters in parallel.
- Composite cells (NAND flip-flop, phase detector, step group, common-mode corrector) are one row of leaf cells. Nets run on metal 4 tracks over the row and reach each pin through a metal 3 stub. A composite's ports leave its top or bottom edge on metal 3 stubs.
- Device cells wrap one generated device (single or multi-finger) or one resistor, with each terminal taken to the cell's top or bottom edge on its own metal 3 stem.
- Blocks (V2T, pump) stack rows of cells with a routing channel above each row. A net whose pins lie in more than one channel rises in a lane on the block's left side, and a port leaves the block on its lane at the top or bottom edge.
- The core stacks the V2T block, the phase detector, the pump block and the hold capacitors in the same way. The V2T block is placed upside down, so its natives, its detectors and its ports face the phase detector.
- The script checks its own wiring as it draws: a stub, track or ground track that comes closer than the metal 3 or metal 4 spacing to another net's stops the run with the two names, and `make layout` fails. Track heights were picked once with a spacing checker outside the project and then moved by hand where a net needed other neighbours. They are written out in the script.

Short nets
----------

The logic of the comparator drives its wiring with minimum gates, so the nets between the timing nodes and dec are kept short.

- The detector outputs (ep, en) run on tracks inside the detector row, from the detector drain to the reset device and the first buffer.
- tp and tn leave the V2T on the edge that faces the phase detector and are driven by double-strength inverters.
- The phase detector's nets to the pump (dec, done, clk_cmp, refine, hold_rst) leave the pump on its lower edge, which faces the phase detector. dec is driven by a double-strength inverter.

Neighbours
----------

Lanes and tracks are ordered so that a sensitive net never runs beside a net that switches.

- Each hold line (holdcp, holdcn, holdfp, holdfn) has only another hold line, ground, the supply or vcom beside it, in every lane and track of the V2T, the pump and the core. The pump channels carry ground tracks between the hold tracks and the step-group controls. A net that switches at one phase of the loop only (dec, csel_n, coarse, refine) would shift a hold by a step that the loop cannot take back, and a corrector phase that toggles in every refinement pumps charge into a hold beside it.
- The bias nets of the V2T (gref, dref, mdio, pbias, sup) run between ground and nbias, away from clk, both_n and the tail drain.
- tp and tn are separated by clk, both_n or an empty lane.
- Over the native row the timing nodes run side by side between their own source nodes (sp, ap, an, sn, 1.4 um apart). The source nodes step down by about 0.4 V at the start of every evaluation, and the two timing nodes then take nearly the same kick.

Results
-------

The drawn core passes DRC and LVS in 75,781 um2, and `signoff run signoff/comparator_core.toml` runs comparator_decision on its extracted netlist (capacitance only). The schematic figures come from `signoff sim signoff/baudlinesar.toml comparator_decision` at each corner.

.. list-table:: comparator_decision on the extracted core and on the schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - decision_ns, extracted
     - 8.41
     - 11.60
     - 5.77
     - at most 12
   * - decision_ns, schematic
     - 6.41
     - 9.01
     - 3.98
     - at most 10.2 at ss_cold
   * - wrong_decisions, extracted
     - 0
     - 0
     - 0
     - 0
   * - t_d_ns, extracted
     - 7.42
     - 9.98
     - 5.08
     -
   * - k_t_ps_per_mv, extracted
     - 23.2
     - 26.9
     - 19.7
     -
   * - core_current_ua, extracted
     - 60.8
     - 63.7
     - 61.5
     -
   * - core_current_ua, schematic
     - 30.5
     - 35.4
     - 28.9
     -
   * - tail_headroom_mv, extracted
     - 194
     - 83
     - 345
     - above 0

The extracted core spends its extra time in the wiring of the timing nodes (47 and 44 fF beside each 250 fF timing capacitor) and in the logic from the detectors to dec, whose gates drive 9 to 45 fF of wiring each. Its current is about twice the schematic's, mostly from the wiring of the nets that toggle in every evaluation. The design notes give the edge times and the current in detail.

The offset loop on the extracted core was run at tt without mismatch (`signoff sim` of comparator_offset with `--samples 0`, on a scratch copy of the models configuration that takes the core's layout). It reads 0.75 mV of raw offset and 0.69 mV of residual, where the schematic reads 0.06 and 0.13 mV (`signoff sim signoff/baudlinesar.toml comparator_offset --corner tt --samples 0`), and the first drawn core read 12.3 and 5.8 mV. Its coarse up and down steps still differ (1.94 and 1.33 mV against 1.30 and 1.29 mV on the schematic), which the design notes list as open.

With mismatch, ten samples a corner were run outside CI on the extracted core (`signoff sim` of comparator_offset with `--samples 10`, same scratch configuration, about 5 to 6 CPU minutes a run):

.. list-table:: comparator_offset on the extracted core, ten samples a corner
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Samples with a figure
     - 10
     - 5
     - 9
   * - Residual, worst (mV, row 2 mV)
     - 1.81
     - 1.93
     - 1.84
   * - Raw offset, largest (mV)
     - 22.5
     - 11.9
     - 13.5
   * - Wrong decisions after refinement
     - 0
     - 0
     - 0

The samples without a figure stop in the bench because one kind of coarse step never occurs in the 32 coarse cycles, so the loop does not reach its null in the coarse phase there. At tt the coarse steps up and down differ by up to 4.1 times (1.61 to 2.95 mV up, 0.71 to 1.74 mV down), far from the schematic's 1.47 at worst. Both point at the step sequence of the drawn pump, which we have not traced yet, so the offset rows stay judged on the schematic in CI and listed as open.

Matching
--------

- Input and compensation devices of the native pair are split into halves and placed as a common centroid in one row: coarse p, input n, input p, coarse n, fine p, then mirrored (fine n, coarse n, input p, input n, coarse p), with a dummy native unit at each end (all terminals on ground). The single-unit fine devices sit side by side at the centre.
- The two timing capacitors sit side by side between two dummy capacitors of the same size, and so do the four hold capacitors.
- The two step groups of the offset loop are mirror images about the block's centre line.
- The native devices are placed upside down, with gates and bodies below and drains and sources above, so that the timing nodes (ap, an) run on one short track each from the drains to the precharge device, the timing capacitor and the detector gate.

Comparator core layout
======================

The comparator core (V2T, phase detector, offset loop and the four hold capacitors) is drawn by one Magic script, layout/comparator_core.tcl, which `make layout` runs into build/layout. The script places the kit's device generators (MOS, MIM, high-resistance poly) and draws every wire explicitly. Nothing of the layout is committed except the script and the picture below (written by `make layout-plot`).

.. image:: comparator_core_layout.png
   :width: 400

Structure
---------

- Leaf cells (inverters, NAND, NOR, transmission gates of 0.42 and 1 um, arbiter filter, TSPC flip-flop, plate switches) are rows of 5.6 um with the ground rail at the bottom and the supply rail at the top. Every device keeps its generated guard ring, tied to the rail it overlaps, so a row needs no tap cells. Leaf cells use local interconnect, metal 1 and metal 2 only. The double-strength inverter (cmp_inv2) is two minimum inverters in parallel.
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
- In the common-mode corrector cell the hold tracks run below the switch pins, over the ph1 and ph2 tracks, and the four capacitor plate tracks above the pins, under a vcom track that keeps them from the ph2_n and ph1_n tracks. A plate joins a hold in one phase and vcom in the other, so a phase line that couples more to one plate than to its twin on the other hold hands one hold a charge in every cycle; the stubs of ph1_n and ph2_n cross all four plate tracks, so their share is alike for the two holds.
- The bias nets of the V2T (gref, dref, mdio, pbias, sup) run between ground and nbias, away from clk, both_n and the tail drain.
- tp and tn are separated by clk, both_n or an empty lane.
- Over the native row the timing nodes run side by side between their own source nodes (sp, ap, an, sn, 1.4 um apart). The source nodes step down by about 0.4 V at the start of every evaluation, and the two timing nodes then take nearly the same kick.

Results
-------

The drawn core passes DRC and LVS in 76,182 um2, and `signoff run signoff/comparator_core.toml` runs comparator_decision on its extracted netlist (capacitance only). The figures below are from `bash .ci/run` (the comparator_core and models configurations). The core current is the bench's estimate of one conversion, weighted from its decision and refinement cycles.

.. list-table:: comparator_decision on the extracted core and on the schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Budget
   * - decision_ns, extracted
     - 8.35
     - 11.41
     - 5.81
     - at most 12
   * - decision_ns, schematic
     - 6.36
     - 8.85
     - 3.99
     - at most 10.2 at ss_cold
   * - wrong_decisions, extracted
     - 0
     - 0
     - 0
     - 0
   * - t_d_ns, extracted
     - 7.36
     - 9.79
     - 5.09
     -
   * - k_t_ps_per_mv, extracted
     - 22.3
     - 24.7
     - 19.4
     -
   * - core_current_ua, extracted
     - 63.1
     - 66.0
     - 64.1
     -
   * - core_current_ua, schematic
     - 31.3
     - 36.2
     - 29.8
     -
   * - tail_headroom_mv, extracted
     - 182
     - 68
     - 338
     - above 0

The extracted core spends its extra time in the wiring of the timing nodes (47 and 44 fF beside each 250 fF timing capacitor) and in the logic from the detectors to dec, whose gates drive 9 to 45 fF of wiring each. Its current is about twice the schematic's, mostly from the wiring of the nets that toggle in every evaluation. The design notes give the edge times and the current in detail.

The offset loop on the extracted core now runs in CI with ten mismatch samples at each corner (comparator_offset in the models configuration, which carries the core's layout). Its decisions are read 12 ns after the clock, and its raw and residual offsets are the inputs where the decision changes sign. The figures below are from `bash .ci/run` on a clean clone.

.. list-table:: comparator_offset on the extracted core, ten samples a corner (bash .ci/run)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Residual, worst (mV, row 2 mV)
     - 0.56
     - 8.05 (sample 3), 0.19 in the others
     - 0.36
   * - Raw offset, largest (mV)
     - 13.5
     - 15.5
     - 16.5
   * - Refined decision time, latest (ns)
     - 8.84
     - 12.47 (sample 7), 12.27 (sample 3), 11.81 in the others
     - 5.87
   * - Wrong decisions after refinement
     - 0
     - 4 in samples 3 and 7
     - 0
   * - Skew zero against the residual (mV)
     - 0.23 to 1.49
     - 0.67 to 2.15 (samples 3 and 7 left out)
     - 0.35 to 1.44

In ss_cold samples 3 and 7 the refined 1.2 mV decisions come after 12 ns, so each is read as the decision before, and in sample 3 the residual search walks away from the null for the same reason. Their step figures follow from the same late reads. In ss_cold sample 5 the last coarse step leaves the loop about 2.5 mV from its null and the 16 fine cycles cross it only at the end, so that sample has no fine up step. The coarse up and down steps on the extracted core differ by up to 2.12 times (ss_cold sample 2), against 1.48 on the schematic, because the charge that each hold shares with a top plate reset to vcom grows with the extracted wiring (design notes, The coarse steps follow the hold difference), and the fine steps reach 0.49 mV. signoff/pending lists each of these rows.

Before the three fixes of the design notes (the corrector cell's tracks, the hold switches and the tail diode), six of the thirty samples of a configuration that added the core's layout (then run outside CI, with the decisions read at 15 ns) ended without a figure, and the tt coarse steps differed up to 4.1 times.

Matching
--------

- Input and compensation devices of the native pair are split into halves and placed as a common centroid in one row: coarse p, input n, input p, coarse n, fine p, then mirrored (fine n, coarse n, input p, input n, coarse p), with a dummy native unit at each end (all terminals on ground). The single-unit fine devices sit side by side at the centre.
- The two timing capacitors sit side by side between two dummy capacitors of the same size, and so do the four hold capacitors.
- The two step groups of the offset loop are mirror images about the block's centre line.
- The tail diode's two halves sit in the tail row, one beside the 26 tail fingers and one after the two tail switches; they are not interdigitated with the tail, so a gradient along the row is not cancelled.
- The native devices are placed upside down, with gates and bodies below and drains and sources above, so that the timing nodes (ap, an) run on one short track each from the drains to the precharge device, the timing capacitor and the detector gate.

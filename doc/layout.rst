Comparator core layout
======================

The comparator core (V2T, phase detector, offset loop and the four hold capacitors) is drawn by one Magic script, layout/comparator_core.tcl, which `make layout` runs into build/layout. The script places the kit's device generators (MOS, MIM, high-resistance poly) and draws every wire explicitly. Nothing of the layout is committed except the script and the picture below (written by `make layout-plot`).

.. image:: comparator_core_layout.png
   :width: 400

Structure
---------

- Leaf cells (inverters, NAND, NOR, transmission gate, arbiter filter, TSPC flip-flop, plate switches) are rows of 5.6 um with the ground rail at the bottom and the supply rail at the top. Every device keeps its generated guard ring, tied to the rail it overlaps, so a row needs no tap cells. Leaf cells use local interconnect, metal 1 and metal 2 only.
- Composite cells (NAND flip-flop, phase detector, step group, common-mode corrector) are one row of leaf cells. Nets run on metal 4 tracks over the row and reach each pin through a metal 3 stub. A composite's ports leave its top or bottom edge on metal 3 stubs.
- Device cells wrap one generated device (single or multi-finger) or one resistor, with each terminal taken to the cell's top or bottom edge on its own metal 3 stem.
- Blocks (V2T, pump) stack rows of cells with a routing channel above each row. A net whose pins lie in more than one channel rises in a lane on the block's left side. The core stacks the V2T block, the phase detector, the pump block and the hold capacitors in the same way.
- The script checks its own wiring as it draws: a stub or track that comes closer than the metal 3 or metal 4 spacing to another net's stops the run with the two names. Track heights were picked once with a spacing checker outside the project and are written out in the script.

Matching
--------

- Input and compensation devices of the native pair are split into halves and placed as a common centroid in one row: coarse p, input n, input p, coarse n, fine p, then mirrored (fine n, coarse n, input p, input n, coarse p), with a dummy native unit at each end (all terminals on ground). The single-unit fine devices sit side by side at the centre.
- The two timing capacitors sit side by side between two dummy capacitors of the same size, and so do the four hold capacitors.
- The two step groups of the offset loop are mirror images about the block's centre line.
- The native devices are placed upside down, with gates and bodies below and drains and sources above, so that the timing nodes (ap, an) run on one short track each from the drains to the precharge device, the timing capacitor and the detector gate.

Sampler, Revision 2
===================

This note is the plan for a bootstrapped sampling switch in place of the transmission gate. The plan's Budgets section brings the bootstrapped switch forward if the gate misses the ENOB row at ss_cold. The ENOB row waits for the real-number model, but the front-end budgets that feed it already show the miss. The array, the top-plate reset, the ports of the sampler and the conversion timing stay as they are.

Why the gate changes
--------------------

The converter reads the charge that each top plate holds relative to its state at Vcom. The main PMOS of the gate (36/0.35 um, sized for the 300 Ohm variation budget at ss_cold) carries about 105 fF/V of channel charge, which exists only above its threshold, and most of it stays on the top plate when the gate opens. The threshold crosses Vcom with the corner, so the bow changes sign between corners. Top-plate dummies only move the pedestal, because they are on again when the charge is read at Vcom. Input-side dummies need the NMOS to conduct, which fades above about 0.8 V at ss_cold. The PMOS cannot shrink below about 32/0.35 um within the resistance budget.

Front end with the native comparator load and the committed gate (scratch runs of the front_end bench, 40 sine samples):

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - Static deviation from a line
     - 0.5 LSB
     - 0.52
     - 0.81
     - 0.53
   * - SNDR of a 0.95 MHz, -1 dBFS sine
     - 63 dB
     - 61.5
     - 55.0
     - 60.0
   * - Top-plate parasitic
     - 9 %
     - 7.0
     - 5.4
     - 9.6

With 55 dB of front-end distortion at ss_cold and every other item at its budget, the error sum of the plan's ENOB table reaches about 1.8 mV rms, about 8.5 bit.

Switch
------

- Per side one NMOS sampling device (nfet_01v8_lvt, minimum length) between the input and the top plate, with no PMOS and no dummy. While tracking, its gate sits one boost-capacitor voltage (about VDDA) above the input, so its on-resistance and its channel charge do not depend on the input. The channel charge then leaves the same pedestal on both sides.
- The body of the sampling device sits in a p-well inside a deep n-well and is tied to the input while tracking and to ground in hold, as in the first sampler, so the threshold does not move with the input.
- Boost circuit after the usual five-switch scheme: in hold, the boost capacitor (MIM, about ten times the gate capacitance it drives) is charged to VDDA and the gate is held at ground. In tracking, the capacitor's bottom plate goes to the input through an NMOS whose gate follows the boosted gate, and its top plate drives the gate through a PMOS whose n-well sits on the top plate. No device sees more than VDDA across its gate oxide or between its junctions and its gate, and the n-wells that rise above VDDA are isolated from the supply well.
- The top-plate reset to Vcom, the local drivers from samp, and the port list (vinp vinn topp topn vcom samp rst_top vdda vssa) stay.
- Budgets: the gate resistance of the sampling device at most 600 Ohm peak and 300 Ohm variation over 0 to 1.2 V at ss_cold and 1.62 V (sampler_switch), the front-end rows (0.5 LSB, 63 dB, 1.10 V, 9 %) at every corner, the top plate settled to 0.25 LSB in the two sample cycles, and no device beyond 1.98 V across any pair of its terminals at ff_hot (printed by sampler_switch as the largest terminal voltage, a row of the project's configuration).

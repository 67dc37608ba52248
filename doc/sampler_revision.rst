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

With 55 dB of front-end distortion at ss_cold (1.35 mV rms) and every other item at its budget, the error sum of the plan's ENOB table reaches 1.63 mV rms, an SNDR of 53.3 dB and 8.6 bit.

Switch
------

- Per side one NMOS sampling device (nfet_01v8_lvt, minimum length) between the input and the top plate, with no PMOS and no dummy. While tracking, its gate sits one boost-capacitor voltage (about VDDA) above the input, so its on-resistance and its channel charge do not depend on the input. The channel charge then leaves the same pedestal on both sides.
- The body of the sampling device sits in a p-well inside a deep n-well and is tied to the input while tracking and to ground in hold, as in the first sampler, so the threshold does not move with the input.
- Boost circuit, with every device and its worst terminal pair listed in the sampler file:

  - in hold the boost capacitor is charged to VDDA through a PMOS gated by the boosted gate, with its n-well on the capacitor top, because an NMOS charges it only to about 1 V at ss_cold;
  - in hold the boosted gate is pulled to ground through two NMOS in series, the upper one a cascode with its gate at VDDA, so neither sees more than about 1.5 V while the gate is boosted;
  - in tracking the capacitor's bottom plate goes to the input through an NMOS gated by the boosted gate;
  - the PMOS from the capacitor top to the gate has its gate at VDDA in hold and on the capacitor's bottom plate in tracking, through an NMOS gated by the boosted gate, with a short pull-down at the start of tracking;
  - the NMOS devices gated by the boosted gate sit in the sampling device's own p-well inside the deep n-well, so that no gate-to-body voltage exceeds the boost voltage.

- The boost capacitor is about ten times the whole capacitance of the boosted node (gate, well of the charging PMOS, cascode drain, wiring), about 150 fF, because charge sharing with that node otherwise lowers the gate drive as the input rises.
- Order at hold and at the start of tracking: the body-to-input switch is gated by the boosted gate, so it closes with the channel, and the bottom-plate and body ground switches are driven from the gate once it has fallen below threshold, so the hold is break-before-make and the input is never tied to ground through the switches.
- The top-plate reset to Vcom, the local drivers from samp, and the port list (vinp vinn topp topn vcom samp rst_top vdda vssa) stay.
- Budgets: the gate resistance of the sampling device at most 600 Ohm peak and 300 Ohm variation over 0 to 1.2 V at ss_cold and 1.62 V (sampler_switch), the front-end rows (0.5 LSB, 63 dB, 1.10 V, 9 %) at every corner, the top plate settled to 0.25 LSB in the two sample cycles, and no device beyond 1.98 V across any pair of its terminals at ff_hot, read from a transient that covers the start of tracking with 1.2 V at the input and the top plate purged to Vcom (a row of the project's configuration).

The plan was read before it was built by one reviewer who had no part in it and got only the specification and the plan. The five findings (B1 to B5 in the design review table) are folded into the text above.

Array, Revision 2
=================

This note is the plan for an array that converts the whole 2.4 Vpp full scale. The specification holds the full scale at 2.4 Vpp differential with Vrefp 1.2 V, Vrefn 0 V and Vcom 0.6 V, and its DC rows convert inputs across it. The sampler, the comparator core, the controller, the conversion timing and the ports of the converter stay as they are.

Why the range is short
----------------------

With top-plate sampling the input charges the array and every parasitic capacitance of the top plate (sampling device, top-plate reset, comparator input pair, wiring). During conversion only the bottom plates move. For one side, with C_s the capacitance whose bottom plate sits at Vcom while sampling, C_p the parasitic of the top plate to fixed nodes and C_a the capacitance that the bottom-plate switches move, the comparator balances when

    (C_s + C_p) (Vin - Vcom) = sum of C_j (Vcom - Vb_j)

and a bottom plate moves at most 0.6 V from Vcom. The differential range is therefore

    Vrange = 2 x 0.6 V x C_a / (C_s + C_p).

When every switched capacitor also samples (C_s = C_a, about 32 Cu at the top plate), Vrange = 1.2 V x C_a / (C_a + C_p), which is short of 1.2 V by the parasitic. With C_p at 1.82, 2.03 and 2.14 Cu at tt, ss_cold and ff_hot, as front_end read it then (the ss_cold figure is not trusted, see the design notes), the range is 1.135, 1.128 and 1.125 V, and inputs beyond it read 0 or 1023. A smaller parasitic shortens the loss but cannot remove it.

Tracking bottom plates
----------------------

- In each array the bottom plates of the 2 Cu and 1 Cu capacitors of the top subarray (the capacitors switched by dac_en5 and dac_en4) connect to their side's input while the converter samples, instead of to Vcom. Top plate and bottom plate then follow the same input, so these 3 Cu hold no charge at the instant the sampling switch opens, while they still move 0.6 V of bottom plate each way in conversion. With C_s = C_a - 3 Cu:

    Vrange = 1.2 V x 32 / (29 + C_p / Cu)

  which is 1.246 V at tt, 1.237 V at ss_cold and 1.233 V at ff_hot for the parasitics above. The range stays above 1.2 V while C_p is below 3 Cu (9.4 % of the array), which is the front end's parasitic budget.
- The bit weights at the top plate are C_j / (C_a + C_p) of each bottom-plate step, as before, so the array stays binary and its linearity does not change. Only the gain moves: an input of 1 V gives the code of about 0.96 V of an ideal converter, and the code stays within 0 to 1023 up to about plus and minus 1.23 V. Beyond that it saturates at 0 or 1023, as the controller's code cannot wrap.
- The first decision is made with every bottom plate at Vcom, as before. Moving the 3 Cu from the input to Vcom scales the top-plate difference by (C_s + C_p) / (C_a + C_p), about 0.91, without changing its sign.
- The charge on the top plate is set when the sampling switch opens. The input switch of a tracking bottom plate opens after it, and the Vcom switch closes after that; whatever charge the input switch injects lands on a bottom plate that the Vcom switch then drives, so it does not reach the top plate. What a tracking plate adds to the sampled value is the difference between the input and that bottom plate at the instant the sampling switch opens: the tracking lag of the bottom node (its own parasitic, about 15 fF, through the input switch) against that of the top plate, times 3 Cu over the top plate's capacitance.

Switch
------

- A new switch cell, cdac_switch_track, for the two tracking bottom plates of each array. It is the existing bottom-plate switch (Vrefp, Vrefn and Vcom with break-before-make from en) plus a transmission gate from the plate to the input, with low-threshold devices (nfet_01v8_lvt and pfet_01v8_lvt), and a local delay of samp.
- Order, from samp alone, inside the cell: samp rising first opens the Vcom switch, and a delay later closes the input gate; samp falling opens the input gate at least 0.5 ns after the sampling switch opens (the sampler's own hold path takes about 0.1 to 0.3 ns), and the Vcom switch closes a delay after that. en stays low through purge and sampling, as the controller drives it now, so the reference switches never meet the input gate.
- Size: while samp is high the sampler holds the top plate, so the input gate charges the 3 Cu as well as the bottom node's own parasitic (about 130 fF in all) when tracking starts, and on a moving input the bottom node lags the top plate by the gate's resistance times the node's own parasitic. The gate's resistance must stay within 20 kOhm over 0 to 1.2 V at ss_cold and 1.62 V, which keeps the lag on a 0.95 MHz, -1 dBFS sine within 0.1 mV a side at the input and the settling time constant within 2.7 ns. A DC sweep of the gate at every corner holds it (cdac_track_gate).
- The Vcom switch of a tracking plate must bring it from the input to Vcom before the first evaluation, half a clock cycle after samp falls (15.6 ns), within 0.1 LSB at the top plate.

Ports and blocks
----------------

- cdac gains two ports, vin (its side's input) and samp. adc connects vinp and samp to the p array and vinn and samp to the n array. The adc ports do not change, and the controller does not change.
- The input now runs to four cells inside the arrays. Between the sampling instant and the last decision (312.5 ns) one side of a -1 dBFS sine moves up to 0.86 V, and each fF from that side's input to its own top plate moves the plate by about 0.6 mV, in opposite directions on the two sides. The input is routed outside the top-plate wiring, with a shield, so that this coupling stays within 0.4 fF a side (0.25 LSB), and adc.spice carries 0.4 fF a side as a wire estimate.
- The sampler, the bridged subarray, the bridge, the terminating capacitor and the other seven bottom-plate switches stay as they are. The core layout does not change.

Budgets and rows
----------------

- Input range (1.2 V over the front end's fitted gain) at least 1.2 V at every corner, a row of the project's configuration beside the 1.10 V row of the plan.
- The parasitic that the front end reports is the top-plate parasitic over the array, so it adds the 3 Cu of tracking plates back to the gain: (gain - 1 + 3/32) x 100 %. Its budget stays at 9 %, which still gives a range of 1.204 V.
- Input gate resistance at most 20 kOhm over 0 to 1.2 V at every corner (cdac_track_gate).
- Front-end static deviation 0.5 LSB and sine SNDR 63 dB at every corner, as before, now with the tracking plates in.
- dc8 (eight inputs from -1.183 to +1.180 V, at tt) within 2 LSB and dc4 (four from -1.183 to +1.180 V, at every corner) within 4 LSB after a gain and offset fit, with the comparator core extracted. Every other row that holds now holds at each corner, the decision time and the analog current among them.

Error budget
------------

The top plate now carries (C_s + C_p) / (C_a + C_p) of the input, 0.912 at ff_hot, so every error that arises at the top plate or after it grows by 1.096 at the input: the comparator noise, the offset dither, the DAC errors and the front end's injection and voltage-dependent charge. Quantisation grows by the LSB (1.027 at ff_hot) and kT/C by the square root of 32/29. The error table of the plan at -1 dBFS and 0.95 MHz, worst corner, in mV rms at the input:

.. list-table::
   :header-rows: 1

   * - Error
     - Plan
     - With tracking plates
   * - Quantisation
     - 0.68
     - 0.70
   * - kT/C of both arrays
     - 0.15
     - 0.16
   * - Comparator noise (0.45 mV at the top plate)
     - 0.45
     - 0.49
   * - Front-end distortion
     - 0.53
     - 0.58
   * - DAC mismatch, bridge parasitic and settling
     - 0.30
     - 0.33
   * - Offset dither and reference ripple
     - 0.25
     - 0.27
   * - Sum of squares
     - 1.06 (9.19 bit)
     - 1.13 (9.10 bit)

The comparator noise measured on the extracted core is 0.26 mV at worst (comparator_noise in `bash .ci/run`), well inside its 0.45 mV budget. The real-number model must add the comparator noise and the offset dither at the top plate, after the front end's gain, or it reads about 10 % too little error.

The plan was read before it was built by one reviewer who had no part in it and got only the specification and the plan. The three findings (A1 to A3 in the design review table) are folded into the text above.

Front end
=========

The front end is the sampler, the two split arrays and the comparator input load on the two top plates. The sampler is a bootstrapped NMOS switch per side, a top-plate reset to Vcom, and local drivers. A conversion purges the top plates and the bridge nodes for one cycle, tracks the input through 2 kOhm for two cycles, and then holds the top plates floating while the array and the comparator convert the charge that was sampled.

Sampling switch
---------------

Each side has one nfet_01v8_lvt (4/0.15 um, two fingers, drain on the top plate) from the input to the top plate. While tracking, its gate sits one boost-capacitor voltage above the input, so its resistance and its channel charge hardly change with the input, and both sides leave the same pedestal. The sampling device and every NMOS gated by the boosted gate share one p-well inside a deep n-well. That well is tied to the input through a switch gated by the boosted gate, and to ground in hold, so no gate-to-body voltage exceeds the boost.

The boost capacitor is a 150 fF MIM (8.2 x 8.2 um). In hold its top plate charges to VDDA through a PMOS gated by the boosted gate, whose n-well sits on the capacitor top, and its bottom plate is grounded. When samp rises, the drive of the top PMOS (capacitor top to gate) is pulled down to ground while the gate is still low, the gate rises from the capacitor, and the bottom plate is joined to the input through an NMOS gated by the boosted gate. The top PMOS drive then follows the bottom plate through another NMOS gated by the boosted gate.

When samp falls, the drive of the top PMOS goes to VDDA straight from samp, and the gate is pulled to ground three inverter stages later through a cascode NMOS (gate at VDDA) and an NMOS switch. The ground switches of the bottom plate and of the p-well are driven from a copy of the gate, clamped below VDDA by an NMOS with its gate at VDDA, through skewed gates that switch near the NMOS threshold. They open as soon as samp rises and close only once the gate has fallen, so the input is never tied to ground.

The well junctions are fixed capacitors at the kit's zero-bias densities, because the kit's well diodes stall the transient.

From `signoff sim signoff/baudlinesar.toml sampler_switch --corner C`:

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - ron_peak_ohm (0 to 1.2 V)
     - 600 at ss_cold
     - 233.4
     - 253.6
     - 217.7
   * - ron_spread_ohm
     - 300 at ss_cold
     - 11.7
     - 15.7
     - 8.4
   * - ron_0v85_ohm
     -
     - 229.9
     - 248.8
     - 215.0
   * - sampler_cap_ff (top plate in hold)
     -
     - 8.5
     - 8.7
     - 8.2
   * - boost_high_v, boost_low_v (gate over input at 1.2 and 0 V)
     -
     - 1.41, 1.48
     - 1.30, 1.37
     - 1.51, 1.73
   * - terminal_max_v
     - 1.98
     - 2.05
     - 1.90
     - 2.18

The gate resistance is read in a transient, because the boosted gate holds its charge only there. Two more samplers with light top plates track a ramp from 0 to 1.2 V and carry opposite test currents of 50 uA, so the difference of their top plates holds no displacement current. terminal_max_v is the largest voltage across any pair of terminals of any sampler device over a transient that holds, tracks 1.2 V on the p side and 0 V on the n side from top plates purged to Vcom, and starts the hold. The list of terminal pairs in the deck must follow the netlist.

The terminal-voltage row is met at ss_cold only. At ff_hot VDDA is 1.98 V, so any overshoot beyond a rail fails it. Three versions were run, each at the corner named:

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Version
     - terminal_max_v
     - Worst pair and cause
   * - Top PMOS drive pulled up from trk, gate pull-down from the first inverter
     - 2.32 at tt
     - VDDA to the n-side drive. The top PMOS stayed on at the start of hold, the boost capacitor followed the gate down, and its floating bottom plate dragged the drive to -0.5 V.
   * - Drive pulled up straight from samp, gate pull-down three stages later, start-of-tracking pull-down gated by samp
     - 2.23 at ff_hot
     - VDDA to the sense inverter output, kicked 0.25 V below ground by the fast edge of the gate copy.
   * - As above, with a long clamp device that slows the gate copy (committed)
     - 2.18 at ff_hot
     - Drive to p-well on the n side at the start of hold. About 15 further pairs reach 2.03 to 2.17 V through edge overshoot of inverter outputs, among them the reset driver kept from the first sampler (2.06 V).

What the converter reads
------------------------

The top plates float during the conversion, and each decision compares topp with topn. At the end of the search both top plates sit near Vcom, so the code is set by the charge that each top plate holds relative to its state at Vcom, whatever the capacitance of the node did on the way. The bench therefore measures that charge directly. After each sample a small switch per side hands the top plate to Vcom through a zero-volt source, and the post script integrates the current. The sampler's own reset cannot be used for this, because it returns both sides through one vcom pin.

The difference of the two charges is divided by the capacitance of one array, so that a front end without parasitics has a gain of exactly 1. That capacitance comes from the same run: with both top plates held at Vcom, every capacitor of the p array is switched to Vrefp and every capacitor of the n array to Vrefn, and the charge of that step is the switched capacitance times 0.6 V. The switched capacitance is 1023/1024 of the array, because the terminating unit stays at Vcom.

The bottom plates of the 2 Cu and 1 Cu capacitors of each array track the input while sampling, and go to Vcom when the sampler has opened (Array, Revision 2). Their 3 Cu then hold no charge at the sampling instant, so the fitted gain is one plus the top-plate parasitic over the array less 3/32. The input range that the array can balance is 1.2 V over the gain, and the parasitic is the gain less one plus 3/32.

Bench
-----

benches/front_end.sp holds the sampler, both cdac instances with their tracking plates on the inputs, and comparator_core, held in precharge (clk_cmp, refine and coarse low, hold_rst high), so the input load follows the comparator as it changes. The top-level wire estimates of the front end are repeated in the deck. Inputs come through 2 kOhm, references through 50 Ohm, and samp, rst_top and purge through sky130_fd_sc_hd__buf_4.

Each sample takes a slot of 4.5 cycles: one cycle that hands the previous sample to Vcom, one purge cycle, two sample cycles and half a cycle of hold. The first 9 slots sample static inputs from -1.07 V to +1.07 V. The next 40 sample a 0.95 MHz, 1.07 V peak sine, each at the phase that the sine has at j times 500 ns, so 40 samples cover 19 periods and the harmonics fall on bins of their own. The input moves to the next slot's phase in 1 ns while both gates are open, and tracks the sine at its real rate through every sample.

measure/front_end.py reads the waveforms and prints the figures below. The sine is fitted with four parameters (amplitude and phase, offset, frequency).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - static_deviation_lsb
     - Largest deviation of the static samples from their least-squares line, 1 LSB = 2.34 mV
   * - gain, offset_mv
     - The line itself, sampled differential over input differential
   * - pedestal_mv
     - Shift of each top plate for a Vcom input, from injection and feed-through
   * - poly_c0_mv to poly_c3_per_v2
     - Cubic fit of the static transfer, input in volts
   * - input_range_v, top_parasitic_pct
     - 1.2 V over the gain, and the top-plate parasitic over the array in percent (the gain less one plus 3/32)
   * - array_cap_ff
     - One array seen at its top plate
   * - sndr_db
     - SNDR of the 40 sine samples after the fit
   * - tau_ns, tau_c1_ns_per_v, tau_c2_ns_per_v2, tau_max_ns
     - Tracking time constant through 2 kOhm, read from 20 % to 2 % of each static step, as a quadratic in the side's input less Vcom

The charge must be integrated to a few parts in 10^5. Two settings of the deck serve that. The run uses reltol 1e-4, because with the default the hand-off charges moved by 0.06 % and the sine samples by 0.3 fC against a run at 1e-5. The hand-off switch's gate rises over 4 ns, because with a fast edge the current peak fell into the first-order step after the breakpoint and 0.1 % of the charge was lost. Device bypass changed no charge by more than 0.03 fC and saves a quarter of the time.

With the bootstrapped sampler the transient took about 30 Newton iterations a time point, and a run did not finish in 30 minutes. A shunt of 1e15 Ohm on every node (the rshunt option) brings that to about 4, and it leaks under 1 aC from a top plate in a sample. Shunts on the sampler's own nodes alone did not help, so the node that needs it has not been found.

Results
-------

From `bash .ci/run` on a clean clone (front_end in `signoff run signoff/baudlinesar.toml`), with the comparator core extracted:

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - static_deviation_lsb
     - 0.5
     - 0.037
     - 0.025
     - 0.081
   * - sndr_db
     - 63
     - 76.5
     - 80.0
     - 78.2
   * - input_range_v
     - 1.2
     - 1.246
     - 1.249
     - 1.233
   * - top_parasitic_pct
     - 9
     - 5.7
     - 5.4
     - 6.7
   * - gain
     -
     - 0.9632
     - 0.9606
     - 0.9731
   * - pedestal_mv
     -
     - 0.66
     - 0.71
     - 0.78
   * - poly_c3_per_v2
     -
     - 0.0001
     - 0.0001
     - 0.0002
   * - tau_max_ns
     -
     - 3.04
     - 3.72
     - 2.64

The slowest tracking time constant, 3.72 ns at ss_cold, settles a full-scale step to 0.25 LSB in 28 ns, within the 62.5 ns of the two sample cycles.

The transmission gate
---------------------

The first sampler was a transmission gate per side with switched bodies and half-size dummies. The runs in the rest of this note were made with it.

From `signoff sim signoff/baudlinesar.toml front_end --corner C` with the comparator core as it is in this tree (input pair nfet_01v8_lvt 20/0.5 um):

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - static_deviation_lsb
     - 0.5
     - 0.98
     - 0.34
     - 1.10
   * - sndr_db
     - 63
     - 54.7
     - 60.0
     - 54.4
   * - input_range_v
     - 1.10
     - 1.075
     - 1.099
     - 1.042
   * - top_parasitic_pct
     - 9
     - 11.6
     - 9.2
     - 15.2
   * - gain
     -
     - 1.116
     - 1.092
     - 1.152
   * - pedestal_mv
     -
     - 30.4
     - 18.9
     - 45.5
   * - poly_c3_per_v2
     -
     - -0.0071
     - 0.0021
     - -0.0076
   * - array_cap_ff
     -
     - 1248
     - 1443
     - 1064
   * - tau_ns
     -
     - 3.46
     - 4.15
     - 3.01
   * - tau_max_ns
     -
     - 3.55
     - 4.34
     - 3.03

One run takes 225 s of one core at each corner.

The bow is compressive and odd at tt and ff_hot. Below about 0.4 V the channel of a low-threshold input pair in precharge vanishes, so the side that swings low loses most of its 70 to 90 fF of gate load, and the side that swings high keeps it. The SNDR follows the same cubic term (a third harmonic 55 dB down at tt).

With a native input pair of about a third of the gate load (a scratch copy of the tree in which only the two V2T input devices were replaced by nfet_03v3_nvt 12/0.5 um, nf 3, not committed), the same bench at tt gave:

.. list-table::
   :header-rows: 1

   * - static_deviation_lsb
     - sndr_db
     - input_range_v
     - top_parasitic_pct
     - pedestal_mv
   * - 0.56
     - 60.9
     - 1.111
     - 8.0
     - 30.4

The range and the parasitic then hold at tt, and the rest of the bow (a cubic term of -0.0033 per V squared) must come from the sampler or from what is left of the comparator load. Two sampler variants were run in further scratch copies on top of that one, at tt:

.. list-table::
   :header-rows: 1

   * - Variant
     - static_deviation_lsb
     - sndr_db
     - top_parasitic_pct
     - pedestal_mv
   * - PMOS gate 24/0.35 um and its dummy 12/0.35 um
     - 0.71
     - 60.4
     - 6.6
     - 19.7
   * - PMOS dummy removed
     - 0.51
     - 61.5
     - 7.9
     - 21.0

The cubic term barely moved in either (-0.0034 and -0.0031 per V squared), and neither variant is committed. The runs below do not explain why the narrower gate changed so little, but they show that the PMOS gate is the source all the same.

Source of the remaining bow
---------------------------

The runs below were made in a scratch copy of the tree whose V2T carries the input load of the new core (nfet_03v3_nvt units of 0.42/0.5 um, 28 for the input and 6 plus 1 for compensation gated by the hold nodes, drains on a timing capacitor precharged to VDDA, sources through res_high_po to a shared tail that is off in precharge). The port list of comparator_core is unchanged, and the copy is not committed. The probe is the front_end deck with 17 static inputs and no sine, run with `signoff sim signoff/baudlinesar.toml fe_probe --corner C` (76 s at tt), and each row changes one load against the first.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Run
     - Corner
     - static_deviation_lsb
     - poly_c3_per_v2
     - gain
   * - Sampler as committed
     - tt
     - 0.50
     - -0.0031
     - 1.070
   * - Sampler as committed
     - ss_cold
     - 0.84
     - 0.0059
     - 1.054
   * - Sampler as committed
     - ff_hot
     - 0.67
     - -0.0029
     - 1.096
   * - Comparator core replaced by 26 fF per side
     - tt
     - 0.53
     - -0.0035
     - 1.085
   * - Main PMOS and its dummy removed
     - tt
     - 0.12
     - -0.0006
     - 1.033
   * - PMOS dummy moved to the input side at full size, NMOS gate two stages after it
     - tt
     - 0.49
     - 0.0013
     - 1.062
   * - As above
     - ss_cold
     - 1.56
     - 0.0113
     - 1.052
   * - As above, NMOS gate four stages after the dummy
     - tt
     - 1.53
     - 0.0078
     - 1.054
   * - As above
     - ss_cold
     - 2.08
     - 0.0154
     - 1.052

The native pair in precharge is nearly a fixed load. Its sources float near 1.4 V, above both gates, so neither channel forms, and a fixed capacitor in its place leaves the bow as it was.

Without the main PMOS the bow is gone. The charge that each side hands over, read against its own input, shows why. Its slope rises by about 55 fF where the PMOS channel forms and keeps rising above it, because most of that channel charge (about 105 fF per volt for 36/0.35 um) stays on the top plate when the gate opens. The channel forms at 0.3 to 0.6 V at tt, 0.1 to 0.4 V at ff_hot and 0.5 to 0.95 V at ss_cold. Below Vcom the step compresses the differential transfer and above Vcom it expands it, so the sign of the cubic term changes between corners. With the old low-threshold pair at ss_cold, the load that vanished below 0.4 V happened to offset the expansion, which is why that corner looked best (0.34 LSB) before the stand-in.

Note that a dummy on the top plate cannot take this charge back. The converter reads the charge of the top plate against its state at Vcom, and the dummies are on in that state as well, so a top-plate dummy that turns on after the gate has opened only moves the pedestal. A dummy on the input side does take the charge back, but only while the NMOS still joins the input to the top plate. Where the NMOS is weak (above about 0.8 V at ss_cold, and near 1.1 V at tt) the input node is refilled from the 2 kOhm source instead of from the top plate, so the correction fades with the input and adds an expansive term at every corner.

The PMOS cannot be made much smaller. From sampler_switch at ss_cold with only the NMOS and with only the PMOS in place (`signoff sim signoff/baudlinesar.toml sampler_switch --corner ss_cold` in scratch copies), the resistance of any width pair can be scaled. The 300 Ohm variation needs a PMOS of at least about 32/0.35 um whatever the NMOS width, because the PMOS alone sets the resistance above 1.0 V while the NMOS sets the minimum near 0 V. The committed gate (3.5/0.15 and 36/0.35 um) reads a peak of 458 Ohm and a variation of 257 Ohm there.

We conclude that no transmission gate inside the resistance budget meets the static and SNDR rows at all three corners. The bootstrapped switch removes the mechanism, since its channel charge does not depend on the input, and the NMOS-only run above (0.12 LSB at tt) shows what is left once the PMOS channel is gone. It changes the architecture, so it is not part of this tree.

With the stand-in and the sampler as committed, the full bench gave (`signoff sim signoff/baudlinesar.toml front_end --corner C`):

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - static_deviation_lsb
     - 0.5
     - 0.52
     - 0.81
     - 0.53
   * - sndr_db
     - 63
     - 61.5
     - 55.0
     - 60.0
   * - input_range_v
     - 1.10
     - 1.122
     - 1.138
     - 1.095
   * - top_parasitic_pct
     - 9
     - 7.0
     - 5.4
     - 9.6
   * - poly_c3_per_v2
     -
     - -0.0028
     - 0.0055
     - -0.0032
   * - pedestal_mv
     -
     - 30.4
     - 18.8
     - 45.4

One run took 200, 181 and 202 s of one core at tt, ss_cold and ff_hot.

Open
----

- The terminal-voltage row of sampler_switch is missed at tt (2.05 V) and ff_hot (2.18 V) against 1.98 V after three versions, through the start of hold on the n side and through edge overshoot of the inverter outputs beyond the rails.
- The front-end rows hold with the native stand-in. They are to be read again with the second comparator core in this tree.
- The node that needs the rshunt option in front_end is not known.

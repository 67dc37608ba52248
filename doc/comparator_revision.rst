Comparator core, Revision 2
===========================

This note is the plan for the second comparator core. It replaces the V2T bias of the first circuit and builds the decision-driven offset loop of the plan's Revision 1. Everything not named here (the PFD of two TSPC flip-flops with the delayed reset, the arbiter and decision latch, the hold common-mode correction, the ports of adc) stays as it is.

Why the V2T changes
-------------------

The first V2T sets each side's discharge current by the 30 to 100 mV that a 0.6 V gate leaves across 3 kOhm under a low-threshold pair. The current then follows the pair's threshold, and t_d spread 8.5 times over the corners (10.2 ns at ss_cold, 1.24 ns at ff_hot), with a time gain of only 3.2 ps/mV at ff_hot. A bias-set tail fixes the current, but under a low-threshold pair at a 0.6 V input the common source sits near ground at ss_cold (R13).

We measured the candidate devices at the three corners with `.op` runs on the kit's models (scratch decks, not committed).

.. list-table::
   :header-rows: 1

   * - Quantity
     - ss_cold
     - tt
     - ff_hot
   * - Source of a 8/0.5 um nfet_03v3_nvt at 0.6 V gate, 15 uA
     - 0.627 V
     - 0.729 V
     - 0.857 V
   * - Source of a 8/0.5 um nfet_01v8_lvt at 0.6 V gate, 15 uA
     - -0.005 V
     - 0.039 V
     - 0.087 V
   * - Source-gate voltage of a 2/0.15 um pfet_01v8 at 1 uA
     - 0.832 V
     - 0.660 V
     - 0.453 V
   * - Same for pfet_01v8_hvt
     - 0.979 V
     - 0.811 V
     - 0.623 V
   * - 7 x 7 um cap_mim_m3_1
     - 117 fF
     - 102 fF
     - 89 fF
   * - 0.35 x 10 um res_high_po
     - 11.8 kOhm
     - 10.9 kOhm
     - 9.9 kOhm

The timing capacitor discharges from VDDA by the detector's source-gate voltage, so t_d is C times that voltage over the side current. A current set by a resistor from VDDA into an NMOS diode, (VDDA - V_GS)/R, rises 1.8 times from ss_cold to ff_hot while the detector swing falls 1.8 times and the MIM falls 1.3 times, a t_d spread of about 4.4. A current of |V_GS,p|/R from a PMOS of the detector's own type tracks the swing, and leaves only the MIM and the resistor, a spread of about 1.6.

V2T
---

- Input pair: native NMOS (sky130_fd_pr__nfet_03v3_nvt, L = 0.5 um). Its source sits 0.63 V or more above ground at a 0.6 V gate at every corner, so a tail current source has headroom, and its thick-oxide gate loads each top plate with about a third of the first pair's 70 fF.
- Degeneration: each source through res_high_po to a common tail node, with about 80 mV across it at the nominal current.
- Tail: one NMOS current source (nfet_01v8, long channel) shared by both sides, mirrored from the bias below. Its gate stays static and a switch in series with its drain is closed by clk_cmp, because recharging a 170 fF gate from the bias would take about 3 ns of every evaluation.
- Bias: a threshold-referenced loop in which the source-gate voltage of a pfet_01v8 at L = 0.15 um and the detector's current density stands across a res_high_po, with a start-up device. The follower is a pfet_01v8_lvt and the mirror diode an nfet_01v8_lvt, because two standard-threshold drops and a saturation voltage need 1.63 to 1.76 V at ss_cold. It draws a few uA from VDDA at all times. Its start-up is shown by a bench that ramps VDDA from 0 at every corner and holds the settled current to a window, kept as a row of the project's configuration.
- Detector: a pfet_01v8 common-source stage per side (the hvt detector would trip at 0.64 V at ss_cold, below the native source), reset low while clk_cmp is low, as before.
- Both sides discharge until both detectors have fired, so that the side that fires first does not hand its tail current to the other and halve the skew.
- Offset compensation: two native compensation pairs in parallel with the input pair, drains and sources shared. Input, coarse and fine devices are built from one unit device with m = 28, 6 and 1 (and mult equal to m, so the mismatch sees the true area), so the coarse-to-fine step ratio is a device ratio near 6. The kit's native model has no width below 0.42 um, narrow devices carry less current per um, and mult alone does not scale the current.
- Budgets: t_d at most 9 ns at ss_cold, spread t_d(ss_cold) / t_d(ff_hot) at most 3, k_t at least 10 ps/mV at ff_hot, noise estimate at most 0.45 mV at every corner, raw offset range plus or minus 30 mV covered.

Offset loop
-----------

- Four MIM hold capacitors: a coarse pair on the coarse compensation pair and a fine pair on the fine one, each preset to Vcom by hold_rst. Every switch on a hold is a transmission gate, so the junction leakages of its NMOS and PMOS largely cancel.
- Step: switched capacitors off Vcom and ground, so the core needs no reference port. Each side has an up capacitor, whose bottom plate rests at ground, and a down capacitor, whose bottom plate rests at Vcom, and both top plates rest at Vcom. In a step the top plates of one up and one down capacitor leave Vcom for the selected hold capacitors (break before make), and then their bottom plates swing by the 0.6 V of Vcom, so one hold gains the charge C_s times 0.6 V and the other loses it. The up and down steps use matched capacitors and the same 0.6 V, so their ratio does not depend on a current match. At the end of the window the top plate leaves the hold before the bottom plate returns. The same capacitors serve the coarse and the fine holds, so both are stepped by the same charge.
- Window: refine and clk_cmp high and the arbiter resolved in this evaluation. The window and the sign come from the arbiter outputs, which are cleared with the PFD while clk_cmp is low, and not from dec, which still holds the previous decision for a few gate delays after clk_cmp rises. So the step uses the decision of the same evaluation and ends when clk_cmp falls. No signal decision drives it, and the cycle-15 decision is not lost.
- Selection: the controller's new output coarse (high in the first 32 of the 48 power-up cycles) steers the step to the coarse holds, otherwise to the fine holds. The core registers coarse at the rising clk_cmp, because coarse falls at the clock edge that ends the last coarse step.
- Refresh: the coarse holds are not stepped after power-up. With transmission-gate switches their differential leakage at ff_hot moves the offset by well under the fine range in 10 ms, and a hand estimate with plain NMOS switches uses up the fine range only after about 0.3 s. The converter therefore needs a reset (rst_n), which runs the power-up refinement again, at least every 100 ms, for example once per frame. The common-mode correction acts on all four holds.
- Budgets: fine step 0.1 to 0.25 mV and coarse step 1 to 2.5 mV at the input, coarse over fine 4 to 10, up over down within a factor 1.5, step charge at least five times the up/down imbalance of its own switches' charge. The ratio and the coarse step are budgeted at the hold extremes as well as at the centre, because the native pair's A_c grows by up to 1.4 times with the holds 60 mV off Vcom.
- The charge sharing of the switched capacitor at Vcom with its hold capacitor pulls each hold toward Vcom, so the up and down steps scale as 0.6 V less and plus the hold's distance d from Vcom. Their ratio is 1.21 at d = 55 mV, which a raw offset of 30 mV needs, and reaches the 1.5 budget at d = 0.12 V. The common-mode correction of the first circuit stays, clocked in refinement.

Ports
-----

comparator_core and adc gain one input, coarse. The controller drives it from a flip-flop that falls at the rising edge that ends power-up cycle 32.

The plan was read before it was built by one reviewer who had no part in it and got only the specification and the plan. The seven findings (C1 to C7 in the design review table) are folded into the text above.

Benches
-------

- comparator_decision prints the tail headroom (tail node less the tail device's saturation voltage) at every corner besides t_d and k_t.
- comparator_offset prints the raw offset, the residual after power-up (a staircase wide enough for 10 mV), the coarse and fine steps up and down at the input, and the wrong decisions of plus and minus 1.2 mV after refinement.
- A history bench precedes each three-cycle refinement burst with a signal decision of one fixed sign, then of the other, and prints both residuals and the largest hold movement in the first 1 ns of an evaluation.
- A start-up bench for the V2T bias.

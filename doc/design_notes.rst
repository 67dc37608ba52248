Design notes
============

Each entry is a failure met while building the converter, with its cause and its fix. The run that showed it is named with the bench and corner.

Whole converter
---------------

- **The whole-converter transient was too slow for CI.** The first dc8 run at tt had not finished after 21 minutes. A 600 ns slice of it (a scratch copy of the deck) took 18,100 Newton iterations at about 15 ms each, because the converter held about 1,200 MOS devices and 800 of them were in the two arrays, 44 in each bottom-plate switch interlock. Fix: a leaner break-before-make switch of 25 devices (a delayed copy of the enable gates the reference and Vcom switches, and the Vcom switch is a single low-threshold NMOS). cdac_steps gives the same step weights at tt after the change.
- **The converter clipped at 1.02 V of input.** Scratch copies of dc8 at tt with a 4-cycle warm-up (not committed) read code 0 for -1.049 V, and 595 for +0.165 V where 587 was expected. The array steps were 0.849 of their ideal size, so the top plates carried about 143 fF besides the 801 fF array (46 fF of sampling gates from sampler_switch, 17 fF of wiring estimates, and the rest, about 80 fF, on the comparator input pair) and the input range shrank to 1.02 V. A quarter-size input pair (10/0.25 um) gave a range of 1.08 V but no decision at all at ss_cold in comparator_decision, and halving the degeneration did not bring it back. Fix: the unit capacitor grows from 25 fF to 40 fF, so the same parasitics are about 11 % of the array.
- **XSPICE cuts the truncation-error tolerance for the whole circuit.** With the controller bridges in the deck ngspice reduces trtol to 1, and a 1.3 us slice of the converter (a scratch copy of dc8 at tt with a 4-cycle warm-up) took 18,500 time points. Fix: the DC decks set xtrtol to 7 (14,300 time points) and use KLU (matrix factoring 27 s against 83 s on the same slice).

Controller and co-simulation
----------------------------

- **dc8 and dc4 hung after their transient.** Each run finished its transient, printed its measures and then stopped for good with every thread waiting (dc8 at tt and dc4 at all three corners). A .meas card in a deck that also has a control block makes batch ngspice run the transient a second time, and the Icarus co-simulation cannot start again ("This VVP simulation has already run and can not be reused"), so ngspice waits on it. Fix: the DC decks measure the current inside the control block, after the single run.
- **No controller output reached ngspice through a single 45-bit port.** Every output stayed at 0 in controller_smoke at tt. The Icarus interface of d_cosim handles only the first 32 bits of a port. Fix: the wrapper has three output ports (result, dac and control), each under 32 bits, and the node list names every bit.
- **Timestep too small at a clock edge.** controller_smoke at tt stopped with "trouble with node vclk#branch" at the start of an edge. The 50 Ohm clock source drove only the bare gate of the and2b cell, a pole near 0.1 ps. Fix: the harness carries estimated input loads of the logic (120 fF on the clock and on rst_n for 64 flip-flop pins, 20 fF on dec).

Sampler and array
-----------------

- **The converter saturated inside its full scale.** With the outer inputs of dc8 and dc4 moved to -1.183 and +1.180 V, both read 0 and 1023 there: dc8 gave 9.47 LSB at tt and dc4 7.01, 5.21 and 7.91 LSB at tt, ss_cold and ff_hot (`signoff sim signoff/baudlinesar.toml dc8 --corner tt` and dc4 at each corner). With top-plate sampling the top-plate parasitics (5.7 to 6.7 % of the array in front_end) sample charge that the bottom plates, moving at most 0.6 V a side, cannot return, so the range ended at 1.125 to 1.135 V. The decks had stopped near 1.05 V and the range row asked only 1.10 V, so nothing showed it. A smaller parasitic would only shorten the loss. Fix: the 2 Cu and 1 Cu bottom plates of each array track the input while sampling, so they sample no charge but still swing 0.6 V each way (Array, Revision 2). front_end then reads 1.246, 1.249 and 1.233 V (`bash .ci/run`). At ss_cold the parasitic now reads 5.4 % against 6.4 % before, because the array capacitance of the earlier run (1432 fF against 1444 fF) came from a DAC-step window that also carried about 574 fC of charge common to both sides, against 12 fC now (the sense currents of the two `signoff sim` runs summed from 1 to 20 ns by a scratch script). Its cause was not found, and that earlier ss_cold figure is not trusted.
- **The sampler pedestal took in the tracking plates.** sampler_switch read a pedestal of -94.4 mV for a 1 V input at ss_cold once its load arrays had tracking plates on the inputs, because those plates move the held top plate toward Vcom after the sampler opens. Fix: the bench keeps its arrays' tracking plates at Vcom, which gives back -1.66 mV, so the figure is the sampler's own (`signoff sim signoff/baudlinesar.toml sampler_switch --corner ss_cold`).
- **The input-gate bench found no subcircuit.** The first cdac_track_gate run stopped with an unknown subcircuit, because signoff brings in only the library cells that a deck instantiates, and the gate is a subcircuit inside cdac.spice. Fix: the deck includes circuit/cdac.spice itself.
- **The kit's well diodes stall the transient.** With the parasitic well diodes (p-well to deep n-well, deep n-well to substrate) in the sampler, sampler_switch at ss_cold had not finished 115 ns after 19 minutes. Fix: the junctions are fixed capacitors at the kit's zero-bias densities, so their voltage dependence is not simulated.
- **A MIM with mult alone keeps the unit value.** In the kit's models mult scales only the mismatch draw. A multi-unit capacitor is written with mult=N and m=N (25, 25 and 100 fF for none, mult=4 and mult=4 m=4 at tt, from a scratch run).
- **Timestep too small in cdac_steps at tt.** A printing step of 0.02 ns does not divide the 31.25 ns clock edges, and the run aborted at 93.75 ns. Fix: a step of 0.025 ns.
- **The operating point took each source's dc value, not its waveform's start.** In sampler_switch the sampling gate was on and the reset off at the start of the transient. Fix: the deck sets the dc values to the waveform start before each transient.

Comparator core
---------------

- **The first V2T was too slow and spread widely over corners.** With a 4/0.5 um input pair and 8.9 kOhm of degeneration, t_d was 12.2 ns at tt and 14.4 ns at ss (scratch runs of the V2T alone). Fix: a 20/0.5 um low-threshold pair, about 3 kOhm, and a high-threshold PMOS detector. The spread over corners is still open, see below.
- **A +1.2 mV decision right after a full-scale one read wrong.** comparator_decision at tt stepped the inputs only 10 ns before the evaluation, through 2 kOhm into the array, and 3 mV of the step was still unsettled. Fix: the bench steps the inputs at the start of the precharge, 14.5 ns ahead, through 1 kOhm.
- **The noise estimate read 1130 mV.** In comparator_noise at tt the floating detector node settled high at the operating point and turned the discharge off. Fix: the node is held low through an inductor, and the output density is weighted by the sampling of the discharge and referred to the input with the gain at 100 MHz.

- **The pump switches conducted after refinement.** When refine fell, the gate swing of the bias mirrors kicked the floating source drains past the rails (2.5 V on a 1.98 V supply at ff_hot), and the off switches conducted for about 15 ns. The hold voltages gained 35 mV of common mode and 3.5 mV of difference (a scratch copy of comparator_offset at ff_hot, sample 1). Fix: minimum clamps tie the current-source drains to their rails while refine is low.
- **Default tolerances blurred the skew between the two detector edges.** With the default reltol the same input gave skews of 11.5 and 20.8 ps in one comparator_offset run. Fix: the offset, decision and hold benches run with reltol 1e-4 and trtol 1.
- **A faster PFD reset broke the arbiter.** Plain inverters in the reset delay cut the residual at ff_hot, but in comparator_decision at ff_hot the decision latch closed before the arbiter resolved a 4 ps skew, and dec never set. The longer delay was kept.

- **Hold leakage read as 1 pA.** An operating point of comparator_leakage at tt with the holds driven gave about 2.5 pA into every hold at the default gmin of 1e-12 S, against 19 fA at 1e-18 S and below. The kit's junction models put gmin across every junction. Lower gmin fails the operating point at ss_cold (below 1e-15 S not even source stepping converges). Fix: the bench reads the currents at 2e-15 and 1e-15 S and takes them back to no gmin, which agrees with a direct 1e-21 S run within 0.1 % at tt and ff_hot.
- **The offset benches could not be halved by tolerances.** On the first 350 ns of comparator_offset at tt (scratch copies, nominal), each evaluation takes about 300 accepted and 120 rejected time points at about 4 Newton iterations, clustered on the clock edges, the detector and PFD edges and the pump sequence, while the quiet parts already run at the 1 ns step limit. trtol 2, 3 and 7 cut the CPU by 1.3 to 2 times but moved the skews at the staircase ends by 22 to 32 ps, where the second detector edge falls into one long step, and a full run with trtol 2 moved the coarse steps by 3 % and the step over imbalance from 40 to 162. Gear integration, rshunt, itl4, abstol, vntol and reltol 1e-3 with trtol 0.2 left the iteration count within 3 %. ngspice takes an option changed during a stopped run only at the next analysis, so tolerances cannot differ between windows of one transient. The benches keep their settings.

First comparator core
---------------------

These entries describe the first core, replaced by the second (see the note on the comparator core).

- **The V2T discharge current spreads about 8.5 times between ss_cold and ff_hot.** With a 0.6 V gate on a low-threshold pair only 30 to 100 mV stands across the degeneration resistor, so the current follows the input-pair threshold. comparator_decision gives t_d of 9.99 ns at ss_cold (budget 9 ns) and a time gain of 3.4 ps/mV at ff_hot (budget 15 ps/mV). The decision rows hold at every corner. A fix needs another bias for the discharge current, which changes the architecture and will go through the design review first.
- **A native input pair fixes the spread but not the time gain.** A scratch variant of the V2T with sky130_fd_pr__nfet_03v3_nvt input and compensation devices (4/0.5 and 1/0.5 um), about 40 kOhm of degeneration and a footed inverter detector, was run through comparator_decision and comparator_offset (--samples 2) at ss_cold and ff_hot. The spread of t_d fell from 8.2 to 2.0 and the gate load on each top plate from about 71 fF to 7 fF, but the time gain at ff_hot stayed at 2.6 ps/mV, the residual offset reached 3 to 11 mV on mismatch samples, and the noise estimate rose to 0.98 mV at ff_hot. Any discharge current set by a voltage across a resistor needs that voltage well above the 0.13 to 0.19 V spread of the threshold, so the time gain at ff_hot cannot reach 15 ps/mV this way. The next step is a discharge current from a bias with a high gm/I input pair, which changes the architecture and goes through the design review. The variant is not committed.
- **The offset loop settles on pump balance, not on zero skew.** In the ten-sample comparator_offset rows of `signoff run signoff/baudlinesar.toml`, the residual reaches 3.77 mV at tt and 4.06 mV at ff_hot, and two ff_hot samples end beyond the bench's 3 mV staircase; ss_cold stays within 1.03 mV. Some samples leave refinement with a larger offset than they had before it (tt sample 8 goes from 0.5 to 3.8 mV). The loop stops where the charge of the up and down pulses balances, so a few percent of mismatch between the source and sink currents, times the 0.5 ns overlap that the delayed PFD reset gives both pulses, leaves a skew of tens of ps. The V2T turns that into millivolts, most at ff_hot where its time gain is 3.2 ps/mV. A pump that steers one current source to either hold capacitor would carry no differential charge in the overlap. It is the next step, together with a higher time gain.
- **dc4 misses 4 LSB at ff_hot.** dc4 at ff_hot reads 4.92 LSB after the fit, with errors of -2.5, +1.2, +4.9 and -3.6 LSB that bow the transfer, against 1.03 LSB at tt and 0.52 LSB at ss_cold. The likely cause is top-plate capacitance that changes with the top-plate voltage, because the channels of the comparator input pair and of the sampling dummies form and vanish as a top plate swings from 0.1 to 1.1 V. A run that holds the top-plate load fixed would confirm it, and has not been made.

Second comparator core
----------------------

- **The tail copy did not track the bias.** A copy of the short 1/0.15 reference device followed its own drain voltage: 0.69 uA against 1.76 uA at ss_cold and 9.65 uA at ff_hot (scratch operating-point runs). Fix: the tail copies the follower current through long mirrors.
- **No bias headroom at ss_cold.** A 2/0.5 follower over a 2/2 diode left the reference drain at 0.055 V. Fix: a 4/0.35 low-threshold follower and a wider low-threshold diode.
- **The start-up stayed on at ff_hot.** A 0.42/8 pull-up drew 2.2 uA and held the start-up device on. Fix: two 0.42/15 devices in series and a pull-down of twice the diode density.
- **The tail gate was kicked at every evaluation.** The tail drain falls to ground in each precharge, and its channel charge lifted the gate by 20 to 35 mV, so the evaluation current was about 110 uA at every corner and k_t at ff_hot only 4.5 ps/mV. Fix: small tail units (0.42/0.5) and an 830 fF MIM on the tail gate, which leave a 4 to 5 mV kick.
- **The coarse difference decayed through the common-mode corrector.** Each switched plate dumps its parasitic charge toward Vcom, which shrank a 66 mV coarse difference by about 0.25 % a cycle, so fine steps up and down read 0.126 and 0.355 mV (comparator_offset at ff_hot, sample 1). Fix: the coarse pair's correction is clocked only while coarse is set, and the same sample then read 0.235 and 0.23 mV.
- **The step capacitor was sized for one hold.** Both holds of a pair move, so 10 fF gave a 2.7 mV coarse step. Fix: 1.4 x 1.4 um.
- **Noise was 0.61 mV at ff_hot with 100 fF timing capacitors.** Fix: 250 fF and a larger tail current. The noise bench also counted the common tail noise twice, and now reads the difference of the two timing nodes.
- **Bench slips.** ngspice's `vector(n)` holds 0 to n-1, not zeros (fix: `vector(n) * 0`); a decision level of -4e-8 V tripped a missing-value test (fix: threshold at -0.5 V); an L = 30 um PMOS lies outside the model's range (fix: two of 15 um in series); `compose` read the list -10e-3 -5e-3 of the residual staircase as one difference, and every residual came out near 5 mV in a ten-sample run at tt (fix: the staircase vector is filled element by element).
- **Run time.** At reltol 1e-4 the comparator benches took 6 to 7 minutes a run. KLU and reltol 2e-4 brought them to 3.5 to 5 minutes, which moves k_t by about 1 % against reltol 1e-5.

- **Shortened history bench.** Cutting the power-up of comparator_history to 4 coarse and 8 fine refinements made the history difference at ss_cold 0.38 mV against 0.014 mV with the full sequence, because the loop had not reached its null before the bursts. Fix: 8 coarse and 16 fine refinements kept.
- **A longer detector raised the swing.** A pfet_01v8 at L = 0.3 um has |Vsg| 0.94 V against 0.71 V at L = 0.15 um (tt, 1.5 uA, operating point), which would raise the swing and the reference current. Fix: the detectors and the reference widened to 6 um at L = 0.15 um, which cut the raw offset from 33 to 24 mV at worst (comparator_offset, ten samples at ff_hot).
- **Looser tolerances moved the skew.** On 350 ns of comparator_offset at tt, reltol 1e-3, chgtol 1e-13, trtol 2 and reltol 5e-4 moved a detector skew by 3 to 16 ps, against a fine step of about 4 ps, so none was kept; device bypass moved it by 0.8 ps at most and cut the CPU by a quarter.

Front end
---------

- **The bow was first blamed on the comparator load alone.** With a native stand-in for the comparator (scratch copies of front_end) the bow stayed, and runs that removed one load at a time showed that it follows the main PMOS of the sampling gate, whose channel charge exists only above its threshold. Dummies on the top plate only move the pedestal, because they are on again when the charge is read at Vcom, and dummies on the input side need the NMOS to conduct. Fix: the bootstrapped switch of the sampler plan.
- **Bench slips.** Parameter arithmetic inside braces of a long behavioural expression was substituted wrongly and shifted the sine by one slot (fix: single-name parameters); a fast gate edge on the charge sense switch left 0.1 % of the charge to the first-order step after a breakpoint (fix: a 4 ns edge); the default reltol moved the handed charges by 0.06 % (fix: reltol 1e-4); a 1 um sense switch did not settle the full-scale step in 13 ns (fix: 2 um and 17 ns).

- **Bootstrapped switch, top PMOS on at the start of hold.** Its drive rose after the gate pull-down had started and was held low through the bottom-plate NMOS, so the boost capacitor dragged its bottom plate and the drive to -0.5 V and a device saw 2.32 V (sampler_switch at tt). Fix: the drive pull-up straight from samp, a weak 0.42/1 NMOS from drive to bottom plate, and the gate pull-down three stages later.
- **Drive node kicked at the start of tracking.** It floated between its pull-up turning off and its pull-down turning on, and samp kicked it to 2.17 V at ff_hot. Fix: the start-of-tracking pull-down also gated by samp.
- **Gate resistance from a DC sweep.** The boost charge exists only in a transient, so a DC sweep read the gate off. Fix: a transient probe pair with opposite 50 uA test currents.
- **front_end did not finish with the boosted switch.** It took about 30 Newton iterations a point. Fix: a 1e15 Ohm shunt from every node (ngspice rshunt, under 1 aC a sample), which brings it to about 4; the DC decks take the same option.

DC decks
--------

- **dc4 read 4.92 LSB at ff_hot.** The print step of 0.1 ns also set the largest time step, so tp and tn switched inside one step. Fix: a step grid through each evaluation window (0.631 LSB at 5 ps).
- **A window from the clock edge missed the decision.** A 4 ns window from the falling edge ended before the edges at about 4.4 ns at tt. Fix: the window start is a parameter and every run prints the edge time.
- **The grid cost twice its nominal points,** because each temporary breakpoint drops the integration order to 1. A grid of capacitors driven in quadrature avoided that but gave wrong codes (3.38 LSB at tt), so it was not kept.
- **dc4 at ss_cold came out broken and dc8 read 20.6 LSB.** Once the grid was in, the step could grow to 5 ns everywhere else, so a detector edge far from the window (a large residue) was crossed in one step of up to 1.8 ns. In that step the dynamic node of the phase detector's flip-flop fell from 1.66 V to 0.73 V, a charge loss no device can cause, and the flip-flop never set. The other side set the decision latch later, so every large-residue decision could come out inverted (a scratch copy of the CI run of dc4 at ss_cold, conversion 1, saving the flip-flop nodes). Fix: the step stays at 200 ps or less through the whole evaluation (a grid parameter of 100 ps, whose oscillator sets one breakpoint every 200 ps), so dc4 at ss_cold reads 0.325 LSB (`signoff sim signoff/baudlinesar.toml dc4 --corner ss_cold`).
- **The grid's steps were twice what the decks said.** The time points of the CI runs of dc4 show a largest step of 40, 50 and 30 ps in the window at tt, ss_cold and ff_hot and 200 ps in the rest of the evaluation, twice eval_step and eval_coarse, because the triangle sets one breakpoint a period and not one at each peak and trough. The codes are unchanged at half those steps, so the decks keep their values. Fix: the deck comments and Time step of the DC decks give the steps as measured.

Layout
------

- **The first drawn core was 60 % slower than its schematic.** The decision at tt went from 6.3 to 11.5 ns and no decision came at ss_cold (comparator_core configuration, extracted). The timing nodes carried 100 fF of wiring because the native drains, the precharge device, the timing capacitor and the detector sat in four channels joined through a lane. Fix: the natives are placed upside down, so their drains face the row of precharge devices, detectors and timing capacitors, and each timing node runs on one track (48 fF), and the detector buffers sit beside the detectors.
- **Script slips met while drawing.** The second half of the tail diode placed beside the diode moved the tail switches so that a tail stub came within the metal 3 spacing of the tn stub of the row below (the script stopped); it now sits after the tail switches. A procedure named port hid Magic's own command; a generated device saved by loading it left Magic in that cell; the drain bar of a device with an odd number of fingers missed its last drain; a gate bar over tall source and drain pads shorted them; stubs of one net closer than the metal 3 spacing needed a bridge; a MIM lead needs 1.2 um to the bottom plate; the wide PMOS wells of the NOR cell left a notch below the n-well band between neighbours.
- **The clock kicked the V2T bias.** The gref and pbias lanes ran beside the clock lane of the V2T block (6.8 and 6.0 fF). In comparator_decision at ss_cold on the extracted core (a scratch copy of the bench that saves the inner nodes, not committed), each rising clock edge lifted gref by up to 240 mV and pbias by 110 mV. The reference never settled (gref 1.04 V against 0.84 V on the schematic, dref 0.60 V against 0.31 V), and pbias relaxed through every evaluation, so the copy into the tail gate sagged and the timing nodes reached 0.75 V 1.55 ns later than on the schematic. Fix: the bias lanes and tracks sit between ground and nbias, away from clk, both_n and the tail drain. The reference then holds its schematic operating point, and the delay to 0.75 V drops to 0.68 ns.
- **Hold lines beside switching nets.** holdcn ran beside dec (10.4 fF) and csel_n (17.1 fF), and holdcp and holdfp beside clk_cmp (18.4 and 17.4 fF). A dec edge moves holdcn by about 14 mV, or 3 mV at the input through the coarse pair, so each decision pushed the next one. The csel_n edge at the end of the coarse phase moves holdcn by about 23 mV (5 mV at the input), which the fine steps cannot take back. At ss_cold the -1.2 mV decision that follows a +1.2 mV one came out wrong, so dec stayed high and the measure reported no decision. Fix: each hold lane and track has only a hold line, ground, the supply or vcom beside it, and the pump channels carry ground tracks between the hold tracks and the step-group controls. tp and tn no longer run side by side either (24 fF between them before, 7 fF after). No wrong decision has come out since.
- **The logic between the timing nodes and dec was three times slower than on the schematic.** With the lanes fixed, the chain from a timing node at 0.75 V to dec took 4.07 ns against 1.14 ns (table below). Every stage is a minimum gate that drives wiring, and the long nets were tp and tn (53 and 50 fF), dec (64 fF) and the detector outputs (14 fF each). Fix: the detector outputs run inside the detector row (9 fF), the phase detector's nets leave the pump on the edge that faces it (dec 35 fF, done 38 fF), tp, tn and dec are driven by double-strength inverters, and the V2T block is placed upside down so that tp, tn and the hold lines leave it toward the phase detector (tp 45 fF).
- **The extracted core draws about twice the schematic's current** (61 to 64 uA against 29 to 35 uA in comparator_decision at the three corners). The kicked bias was not the cause, because the current stayed at 65 uA once the bias held its operating point. The nets that toggle in every evaluation (tp, tn, done, both_n, the detector outputs and buffers, the clock inverters and the phase detector's nets) carry about 280 fF of wiring, which costs 16 uA at 1.8 V and 32 MHz, and the wiring of the two timing nodes (94 fF) recharged in every precharge costs about 3 uA more. We expect the remaining 11 uA to be short-circuit current in the slower edges, but did not separate it.
- **The timing nodes took unequal kicks from the source nodes.** With ap on the track between sp and sn and an between ground and sp, ap coupled 18.8 fF to the two source nodes and an 10.9 fF. The source nodes step down by about 0.4 V at the start of every evaluation, which by estimate leaves ap 11 mV below an, and the extracted core read 4.65 mV of raw offset at tt without mismatch (`signoff sim` with the core's layout, comparator_offset, `--samples 0`). Fix: the tracks over the native row run sp, ap, an, sn, so each timing node has its own source node beside it (13.9 and 10.6 fF to the source nodes, 47.2 and 44.2 fF of wiring in all). The same run then read 0.75 mV of raw offset and 0.79 mV of residual.
- **A corrector phase beside a coarse hold pumped charge into it.** In the pump's lowest channel the holdcn preset track ran beside ph2c (3.6 fF), which toggles in every coarse refinement. A scratch copy of comparator_offset that saves the holds (tt, extracted, `--samples 0`) showed holdcn dropping 6 mV at each rising clock edge against 2 mV for holdcp. Fix: vcom runs between the coarse preset tracks and ph2c. The clock edge now moves both holds by 1.6 to 1.8 mV, and comparator_offset (tt, extracted, `--samples 0`) reads fine steps of 0.290 and 0.249 mV (0.328 and 0.251 before), a step over imbalance of 6.55 (3.77 before) and 0.69 mV of residual.
- **A corrector phase beside a corrector plate drifted the coarse difference.** At the end of every coarse refinement, while the clock was low, holdcn fell about 1.8 mV more than holdcp whichever group had stepped, so the coarse steps read 1.94 mV up and 1.33 mV down (comparator_offset, tt, extracted, `--samples 0`), and with mismatch up to 4.1 times apart at tt. A scratch copy of comparator_offset that saves the holds and the corrector plates (tt, extracted, no mismatch, first 480 ns) traced it to the corrector cell, where the plate track of cmb2, which joins holdcn in the second phase, ran beside the ph2_n track (1.01 fF, against 0.26 fF for cma2, its twin on the holdcp side). A plate that joins a hold in one phase hands that hold the charge the phase lines couple onto it while it floats and joins, so a rising ph2c and a falling ph2c_n leave C(ph2c) - C(ph2c_n) times the swing in the hold, and each coarse cycle drew about 1.8 fC more from holdcn. With that one capacitor taken out of the extracted netlist the difference moved 0.1 to 0.5 mV while the clock was low instead of 1.6 to 1.9 mV, and with every phase-to-plate capacitor taken out the up and down steps on the holds agreed within 2 %. Fix: in the corrector cell the hold tracks run below the switch pins, above the ph1 and ph2 tracks, and the four plate tracks above the pins, where the stubs of ph1_n and ph2_n cross all four, with a vcom track between them and the ph2_n and ph1_n tracks. ph2c_n now couples 0.37 to 0.51 fF to each plate, and the same copy reads steps of +7.25 and -6.85 mV on the holds, against +8.2 and -5.9 mV before.
- **A minimum hold switch did not pass the step at ss_cold.** With the corrector mended, ten samples a corner on the extracted core (a configuration that added the core's layout, then run outside CI) still left two ss_cold samples without a figure, and ss_cold sample 2 read coarse steps of 1.21 mV up and 0.35 mV down. A scratch copy of that sample that saves the step groups showed the up capacitor of group a at 0.87 V with its switch on and its hold at 0.6 V: the hold took 2.2 mV of its 5 mV before the window closed, while group b passed its full step. At ss_cold the PMOS of a switch at hold level is off and the NMOS has about 0.2 V of overdrive, so a high threshold draw on a minimum device cuts its current several times, and the extracted top plate (about 11 fF of wiring) slows it further. Fix: the four switches that join a step capacitor to a hold are 1 um wide (cmp_tgate_hold), PMOS and NMOS alike so that their gate feed-through stays balanced. The same copy with those devices widened read +7.50 and -7.15 mV on the holds.
- **The coarse steps follow the hold difference.** Each step joins top plates reset to vcom to the holds, so before the bottom plates swing every hold shares charge with a top plate and moves toward vcom by C_top / C_hold of its distance from vcom. Steps that widen the hold difference come out smaller and steps that narrow it larger, by about C_top (V_hold - vcom) / (C_step vcom), as Comparator core, Revision 2 foresaw for the step capacitor alone (section Offset loop). The switches and the wiring add to C_top: on the schematic (about 7 fF against the 4 fF step capacitor) the ten tt samples read coarse steps 1.39 times apart at 21 to 23 mV of raw offset and 1.02 to 1.10 times apart below 2 mV (`signoff sim signoff/baudlinesar.toml comparator_offset --corner tt`, with the 1 um hold switches). The extracted top plates carry about 11 fF more, which doubles the effect (see the layout note). The step symmetry row was then judged on the schematic. Shorter top-plate wiring would reduce the effect, and a reset of the top plates nearer the hold voltages would remove it; neither is built.
- **The decision time spread over mismatch.** On the schematic at ss_cold, ten mismatch samples of comparator_decision gave decisions from 6.93 to 12.62 ns, against 9.00 ns without mismatch (`signoff sim signoff/baudlinesar.toml comparator_decision --corner ss_cold --samples 10`). A scratch copy whose tail diode draws a tenth of its mismatch (mult=100, the kit's mismatch scale) gave 7.97 to 9.95 ns, so the single 0.42/0.5 um diode unit that set the 29-unit tail current carried most of it. On the extracted core this took ss_cold sample 5 of the extracted offset runs (then outside CI) to phase-detector up edges 13.9 ns after the clock (mean of the last four evaluations, 14.9 ns at most), so dec had not settled when the bench read it 15 ns after the clock, and three of its four 1.2 mV decisions read wrong. Fix: the diode is four units, two in series by two in parallel, which keeps the unit's W/L at four times its area and halves the mismatch of the copy. It raised the tail current by about 11 % (8.08 ns at ss_cold), so the tail has 26 units instead of 29, which brings the decisions back to 6.36, 8.85 and 3.99 ns and the detector edges within 0.15 ns of where the DC decks' step windows expect them. Ten samples with the same seeds (a new draw, because the netlist has more devices) now decide in 7.81 to 10.87 ns; in the tenth sample the bench's 16 refinements do not reach the null, so its 1.2 mV inputs never toggle dec (its skews read an offset of several mV). The tail carries about 68 uA at tt early in the evaluation, and the diode 2.4 uA (a scratch copy of comparator_decision at tt with sense sources in series with both). The tail headroom at ss_cold is 74 mV without mismatch and at least 34 mV over the samples, against 89 mV before.

.. list-table:: Edge times of the +1.2 mV evaluation at ss_cold, ns after the clock edge (comparator_decision, scratch copy that saves the inner nodes)
   :header-rows: 1

   * - Edge
     - Schematic
     - First extracted
     - Lanes reordered
     - V2T upside down
   * - ap at 0.75 V
     - 7.91
     - 9.46
     - 8.59
     - 8.59
   * - ep at half supply
     - 8.04
     - 10.35
     - 9.44
     - 9.24
   * - tp
     - 8.39
     - 11.44
     - 10.54
     - 10.10
   * - dec
     - 9.05
     - 13.50
     - 12.66
     - 11.72

Attempts on decision_time, extracted
------------------------------------

The row is the decision of comparator_decision on the extracted core at every corner, at most 12 ns. The schematic reads 6.41, 9.01 and 3.98 ns at tt, ss_cold and ff_hot (`signoff sim signoff/baudlinesar.toml comparator_decision`), so it keeps 25 % of margin at ss_cold. The first three attempts and the last ran `signoff run signoff/comparator_core.toml`, the others `signoff sim` of the scratch copy that saves the inner nodes, with the core's layout.

#. The first layout gave no decision at ss_cold and 11.45 ns at tt.
#. Natives upside down, one track for each timing node and the timing capacitors beside the detectors gave no decision at ss_cold (t_d 12.0 ns) and 10.37 ns at tt.
#. Detector buffers beside the detectors gave 13.60 ns at ss_cold with 1 um detector reference devices (9.82 ns at tt, 7.06 ns at ff_hot), and no decision at ss_cold with the present 6 um ones.
#. Lanes and tracks reordered around the hold lines, the bias nets, tp and tn gave 12.62 ns at ss_cold and no wrong decision.
#. Detector outputs inside the detector row and the phase detector's nets on the pump's lower edge gave 12.16 ns at ss_cold.
#. Double-strength inverters on tp, tn and dec (schematic and layout) gave 11.73 ns at ss_cold.
#. The V2T block upside down gave 11.68 ns at ss_cold, 8.46 ns at tt and 5.78 ns at ff_hot.
#. Each timing node beside its own source node over the native row gave 11.60 ns at ss_cold, 8.41 ns at tt and 5.78 ns at ff_hot (5.77 ns in `bash .ci/run`) with no wrong decision in `signoff run signoff/comparator_core.toml`, so the row is met. The corrector fix below the holds left these figures unchanged, with the redrawn corrector cell and the 1 um hold switches `bash .ci/run` read 8.41, 11.58 and 5.79 ns, and with the four-unit tail diode 8.35, 11.41 and 5.81 ns.

The double-strength inverters change the schematic, so its rows were run again at the three corners (`signoff sim signoff/baudlinesar.toml` with comparator_decision, comparator_noise and comparator_offset, ten samples for the offset rows). Every row keeps the status it had. The fine step, the step ratio and the step over imbalance were missed before and still are, with ranges that moved by a few percent, which is about the run-to-run scatter of a 2 ps skew step.

.. list-table:: Schematic rows after the double-strength inverters (worst or range over ten samples for the offset rows)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - decision_ns
     - 6.41
     - 9.01
     - 3.98
     - at most 12
   * - k_t_ps_per_mv
     - 21.5
     - 26.7
     - 14.5
     - at least 10 at ff_hot
   * - noise_mv
     - 0.209
     - 0.161
     - 0.302
     - at most 0.45
   * - residual_mv
     - 0.369
     - 0.511
     - 0.309
     - at most 2
   * - coarse steps (mV)
     - 1.107 to 1.642
     - 1.056 to 1.889
     - 1.012 to 1.619
     - 1 to 2.5
   * - fine steps (mV)
     - 0.120 to 0.316
     - 0.132 to 0.342
     - 0.106 to 0.289
     - 0.1 to 0.25 (missed)
   * - coarse over fine
     - 3.95 to 10.2
     - 3.67 to 10.1
     - 4.24 to 11.4
     - 4 to 10 (missed)
   * - up over down
     - 1.39
     - 1.47
     - 1.44
     - at most 1.5
   * - step over imbalance
     - 6.58
     - 4.38
     - 9.42
     - at least 5 (missed at ss_cold)
   * - wrong decisions
     - 0
     - 0
     - 0
     - 0

The 1 um hold switches and the new corrector cell change the schematic as well, so the offset rows were run again at the three corners (`signoff sim signoff/baudlinesar.toml comparator_offset --corner C`, ten samples each, the seeds of the CI run). The residual is at most 0.587 mV (ss_cold sample 4), the coarse steps span 1.030 to 2.080 mV, the fine steps 0.120 to 0.363 mV and their ratio 3.84 to 10.39, up over down is 1.478 at worst (ff_hot sample 10) and no decision after refinement is wrong. The step over imbalance of ss_cold sample 8 fell from 4.38 to 3.02 (fine steps of 0.142 and 0.198 mV), while the worst of the other 29 samples is 6.42; each step now also shares charge with the larger junctions of the wider switches, which the note on steps that follow the hold difference describes. The row stays open.

The four-unit tail diode adds devices to the netlist, so every mismatch sample of the CI run is a new draw. In that draw (`bash .ci/run`) the residual is at most 0.47 mV, the coarse over fine ratio now spans 4.30 to 8.53 and is met, and two rows are missed in one sample of thirty each: the coarse step down reads 0.983 mV at ff_hot sample 4 (at least 1 mV) and up over down reads 1.547 at ff_hot sample 5 (at most 1.5), where the previous draw gave 1.030 mV and 1.478 at worst. The step over imbalance reads 4.22 at worst (ff_hot sample 2) and the fine steps 0.145 to 0.388 mV. No attempt on the two new misses has been made yet; both are listed in signoff/pending.

Benches on the extracted core
-----------------------------

- **The probes of a nested core were not renamed for its extraction.** The DC decks reach the core as xadc.xcomparator, and signoff renames a probe such as xdut.xv2t.ap to xdut.xv2t_ap only where the deck itself instantiates the extracted cell, so a step window on the V2T timing nodes would have run on the schematic and failed on the extraction. Fix: the V2T subcircuit brings its timing nodes and its bias reference out as ports (ap, an, gref), so both views name them at the core's level (xadc.xcomparator.ap, or xdut.ap in the comparator decks). The circuit is unchanged, and LVS compares the flattened netlists.
- **The first state-keyed window stayed open for 8.6 ns.** In a scratch copy of comparator_offset at tt (extracted, no mismatch), the fine window ran from 5.6 ns after the clock to its end in every close evaluation, about 1,000 time points each. The window closed once both up and dn were high, but the phase detector resets both shortly after, which reopened it. Fix: the fine window also closes once done is high. The same copy showed that gref lies about 0.13 V above the level at which a detector fires, so a window that opened at gref + 0.15 V ran from 3.8 ns; a margin of 0.09 V below gref then opened the window about 0.4 ns before the first edge at tt, but at ff_hot a detector fires only 0.10 V below gref, and comparator_decision at ff_hot took a 78 ps step across a close decision, which its decision-step row caught. The window now opens at gref - 0.05 V.
- **The step figures moved with the time gain of two evaluations.** Scratch copies of comparator_offset at tt with grids of 10, 5 and 2.5 ps gave fine steps of 0.362, 0.322 and 0.339 mV, while the skew changes of the 5 and 2.5 ps runs agreed within 2 %. The time gain came from the two staircase evaluations on either side of the null (about 47 ps apart), and it moved by 4 % between those runs. Fix: the time gain is a line through the nine evaluations of the residual search (19.24 and 19.23 ps/mV at 5 and 2.5 ps, tt).
- **The planted timing-capacitor fault no longer reached the extracted decision.** The fault patched only the schematic, and with the core's layout in the models configuration the patched schematic no longer matches the drawn core, so the run would end in an LVS mismatch rather than a missed row. Fix: the patch enlarges both timing capacitors in the schematic and in the drawing script alike, and the fault rebuilds the layout (`make layout`).
- **A looser relative tolerance changed the loop's path.** A scratch copy of the first 440 ns of comparator_offset at tt with reltol=3e-3 took 19 % fewer Newton iterations, but the skew of the second refinement moved from +19.2 to -60.1 ps, so the decision of that cycle flipped. The benches keep the default tolerance of 1e-3.

- **One offset sample voided all its rows.** In the first clean-clone CI run on the extracted core, comparator_offset at ss_cold sample 5 stopped with "a step kind never occurred": its last coarse step left the loop about 2.5 mV from the null, and the 16 fine cycles crossed it only at the end, so no fine up step was taken. The residual, the raw offset and the refined decisions of that sample were lost with it. Fix: the deck prints every figure it has and leaves out only the step figures and ratios that need the missing kind, so those rows alone read no value from the sample.
- **A step row failed on a rounding error.** comparator_history read 10.000000001 ps across a decision in the same run, against a limit of 10 ps set at the grid's period. Fix: the decision-step rows allow 10 % over twice the grid parameter (11 ps, and 44 ps for dc4 and dc8).
- **The leakage bench no longer ran on the extracted core.** It read the step capacitor as @c.xdut.xpump.xgroupa.xcup.c1[capacitance], and the extracted core renames its devices. Fix: the capacitors come from the kit's MIM formula at the corner (listed in signoff/pending, because the extracted wiring of the step capacitor is then left out).

Rows still missed after three recorded attempts
-----------------------------------------------

- **sampler_terminal_voltage** (largest voltage across two terminals of a sampler device, 1.98 V): 2.32 V at tt in the first bootstrapped switch, 2.23 V at ff_hot with the drive pulled up straight from samp, 2.18 V at ff_hot with a long clamp device. The worst pairs are the drive node against the p-well and the middle of the gate pull-down on the n side at the start of hold; about 15 more pairs reach 2.03 to 2.17 V through inverter outputs that overshoot a rail on fast edges.
- **Fine offset step and coarse/fine ratio** (comparator_offset, ten samples): a 0.42 um native unit gave fine steps of 0.126 to 0.355 mV; a 0.84 um unit 0.10 to 0.31 mV; wider detectors and reference 0.113 to 0.365 mV, with ratios of 3.3 to 11.5. The fine pair is one native unit with about 16 mV of threshold sigma, and the edge term of the 1.4 um step capacitor moves its value 1.28 times between the capacitor corners while the hold moves 1.7 %. Holds built from units of the step capacitor's size and a fine pair of two units are the next step.

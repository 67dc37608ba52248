* Each side is a bootstrapped NMOS. The sampling device and every NMOS gated by
* the boosted gate sit in one p-well inside a deep n-well, so their bodies follow
* the input while tracking and go to ground in hold.

.subckt sampler_side vin top vcom samp trk hold rst vdda vssa

* SAMPLING DEVICE
xsw top gate vin pwell sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ flat ron with a boosted gate, drain shared

* BOOST CAPACITOR
xcboost cap_top cap_bot sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2   $ 150 fF, ten times the boosted node

* CHARGE IN HOLD
xcharge cap_top gate vdda cap_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drains the boost into vdda early in hold
xgcas gate vdda mid pwell sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode, gate to mid at most the boost
xgoff mid hold vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gate falls in about 50 ps
xbgnd cap_bot ground vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 150 fF within the hold
xwgnd pwell ground vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, well charge only

* BOOST WHILE TRACKING
xtop gate drive cap_top cap_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lifts the gate in about 100 ps
xbin cap_bot gate vin pwell sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ weak, so that the hold edge draws little from the input
xwin pwell gate vin pwell sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, well charge only
xdbot drive gate cap_bot pwell sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ far weaker than the hold pull-up
xdup drive samp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ up within 50 ps
xdst drive samp dstart vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xdlow dstart low vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* GATE SENSE
* The sense copy of the gate is clamped below vdda, so the logic after it sees
* no boosted voltage. Its threshold sits near the NMOS threshold, so the ground
* switches close only once the bottom-plate switch is off.
xsense gate vdda sense pwell sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, so the sense edges do not kick the logic below ground
xlow_n low sense vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ skewed low
xlow_p low sense vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ skewed low
xgnd_pa ground_p trk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ skewed low
xgnd_pb ground sense ground_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ skewed low
xgnd_na ground trk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xgnd_nb ground sense vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ skewed low

* TOP-PLATE RESET
xrst top rst vcom vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ settles the array within the purge cycle

* WELL JUNCTIONS
* Kept as fixed estimates because the kit's well diodes stall the transient.
* Values are the kit's zero-bias densities over about 30 um2 of p-well and
* 12 um2 of n-well. The deep n-well ring sits at vdda.
cpw pwell vdda 20f   $ junction estimate, p-well to deep n-well
cnw cap_top vssa 4f   $ junction estimate, boost n-well to substrate

* WIRE ESTIMATES
ctop top vssa 5f   $ wire estimate, gate to array
cgate gate vssa 2f   $ wire estimate
cbot cap_bot vssa 6f   $ MIM bottom plate to substrate
.ends sampler_side

.subckt sampler vinp vinn topp topn vcom samp rst_top vdda vssa

* SWITCH DRIVERS
* The top PMOS drive rises straight from samp, and the gate pull-down follows
* three stages later, so the top PMOS is off before the gate falls.
xsb_n sb samp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xsb_p sb samp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum
xtrk_n trk sb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ minimum logic loads
xtrk_p trk sb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum logic loads
xhold_n hold trk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two gate pull-downs
xhold_p hold trk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two gate pull-downs

* RESET DRIVER
xri_n rb rst_top vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xri_p rb rst_top vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum
xro_n rst rb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ two reset gates
xro_p rst rb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ two reset gates

* SWITCHES
xsidep vinp topp vcom samp trk hold rst vdda vssa sampler_side
xsiden vinn topn vcom samp trk hold rst vdda vssa sampler_side

* WIRE ESTIMATES
chold hold vssa 6f   $ wire estimate, both sides
csb sb vssa 2f   $ wire estimate
ctrk trk vssa 6f   $ wire estimate, both sides
.ends sampler

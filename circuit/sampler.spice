* Each gate sits in its own n-well ring over a deep n-well. The ring is the PMOS
* body (well) and isolates the NMOS p-well (pwell), so both bodies follow the
* input while tracking and go to their rails in hold.

.subckt sampler_gate vin top well pwell gn gp dn dp vcom rst vdda vssa

* MAIN GATE
xmn top gn vin pwell sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 nf=2 ad=0.51 as=1.02 pd=4.08 ps=8.16   $ ron below 0.75 V at ss_cold, drain shared
xmp top gp vin well sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=6 ad=5.22 as=6.96 pd=37.7 ps=50.3   $ ron 0.8 to 1.2 V at ss_cold, three inner drains

* CHARGE DUMMIES
xdn top dn top pwell sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.15 ad=0.51 as=0.51 pd=4.08 ps=4.08   $ half of main
xdp top dp top well sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=3 ad=3.48 as=3.48 pd=25.2 ps=25.2   $ half of main

* BODY TO INPUT WHILE TRACKING
xtwn pwell gn vin pwell sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, well charge only
xtwp pwell gp vin well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, well charge only
xtnn well gn vin pwell sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, well charge only
xtnp well gp vin well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, well charge only

* BODY TO RAIL IN HOLD
* These sit outside the ring, so their junctions stay reverse biased at any input.
xrwn pwell dn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xrwp well dp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* TOP-PLATE RESET
xrst top rst vcom vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ settles the array within the purge cycle

* WELL JUNCTIONS
* Kept as fixed estimates because the kit's well diodes stall the transient.
* Values are the kit's zero-bias densities over about 30 um2 of p-well and
* 120 um2 of deep n-well.
cpw pwell well 20f   $ junction estimate, p-well to deep n-well
cdnw well vssa 45f   $ junction estimate, deep n-well to substrate

* WIRE ESTIMATES
ctop top vssa 5f   $ wire estimate, gate to array
cwell well vssa 3f   $ wire estimate
.ends sampler_gate

.subckt sampler vinp vinn topp topn vcom samp rst_top vdda vssa

* GATE DRIVERS
* The PMOS gates turn one stage before the NMOS gates. Each dummy is driven from
* its own main gate line, so it closes only after that gate has opened.
xsi_n sb samp vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ input stage
xsi_p sb samp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ input stage
xgp_n gp samp vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two 36 um gates, 0.5 ns edge
xgp_p gp samp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ two 36 um gates, 0.5 ns edge
xgn_n gn sb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two 3.5 um gates and ties
xgn_p gn sb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two 3.5 um gates and ties
xdp_n dp gp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ PMOS dummies and well ties
xdp_p dp gp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ PMOS dummies and well ties
xdn_n dn gn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ NMOS dummies and well ties
xdn_p dn gn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ NMOS dummies and well ties

* RESET DRIVER
xri_n rb rst_top vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xri_p rb rst_top vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum
xro_n rst rb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ two reset gates
xro_p rst rb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ two reset gates

* GATES
xgatep vinp topp wellp pwellp gn gp dn dp vcom rst vdda vssa sampler_gate
xgaten vinn topn welln pwelln gn gp dn dp vcom rst vdda vssa sampler_gate

* WIRE ESTIMATES
cgp gp vssa 10f   $ wire estimate, gate line to both sides
cgn gn vssa 10f   $ wire estimate, gate line to both sides
cdp dp vssa 6f   $ wire estimate
cdn dn vssa 6f   $ wire estimate
.ends sampler

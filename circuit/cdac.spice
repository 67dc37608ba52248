* Bottom-plate switch with break-before-make logic. The reference switches
* close only while en and its delayed copy are both high, and the vcom switch
* only while both are low and busy is low, so each side opens one delay before
* the other closes.
.subckt cdac_switch plate vrefp vrefn vcom en sel busy vdda vssa wp=1 wn=0.42 wc=0.5

* DELAYED ENABLE
xd1n enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xd1p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xd2n endl enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, sets the gap
xd2p endl enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, sets the gap

* VCOM GATE
* com = nor(en, endl, busy)
xcn1 com en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xcn2 com endl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xcn3 com busy vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xcp1 cm1 en vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ three in series
xcp2 cm2 endl cm1 vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ three in series
xcp3 com busy cm2 vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ three in series

* VREFP GATE
* upg = nand(en, endl, sel), low to close
xun1 upg en un1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ three in series
xun2 un1 endl un2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ three in series
xun3 un2 sel vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ three in series
xup1 upg en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xup2 upg endl vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xup3 upg sel vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* VREFN GATE
* dng = nor(refb, sel) with refb = nand(en, endl)
xrn1 refb en rn1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ two in series
xrn2 rn1 endl vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ two in series
xrp1 refb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xrp2 refb endl vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xdn1 dng refb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xdn2 dng sel vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xdp1 dm1 refb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series
xdp2 dng sel dm1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series

* PLATE SWITCHES
xswu plate upg vrefp vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}   $ width per plate
xswd plate dng vrefn vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}   $ width per plate
xswc plate com vcom vssa sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*(wc+0.29)} ps={2*(wc+0.29)}   $ lvt passes 0.6 V at ss_cold
.ends cdac_switch

* Input gate of a tracking bottom plate. Low-threshold devices, because at
* ss_cold and 1.62 V both standard devices are nearly off near 0.85 V.
.subckt cdac_track_gate plate vin pass passb vdda vssa
xgn plate pass vin vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 10 kOhm at worst with the PMOS
xgp plate passb vin vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ shortest lvt PMOS
.ends cdac_track_gate

.subckt cdac top vin vrefp vrefn vcom samp purge en8 en7 en6 en5 en4 en3 en2 en1 en0 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdda vssa

* TOP SUBARRAY
* Unit is 4.27 um square (40 fF), so the comparator pair and the sampling
* gates stay near a tenth of the array and the input range above 1.08 V.
* A multi-unit capacitor is one instance with mult, which scales the
* mismatch draw, and m, which scales the value.
xc8 top b8 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27 mult=16 m=16   $ 16 Cu
xc7 top b7 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27 mult=8 m=8   $ 8 Cu
xc6 top b6 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27 mult=4 m=4   $ 4 Cu
xc5 top b5 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27 mult=2 m=2   $ 2 Cu
xc4 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27   $ 1 Cu

* BRIDGE
* Top plate on the bridge node, so the bottom-plate parasitic (ccb) lands on the array top plate.
xcb bridge top sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27   $ unity bridge
xpurge bridge pg vcom vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, bridge parasitic
xpg_n pgb purge vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xpg_p pgb purge vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xpo_n pg pgb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xpo_p pg pgb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

* BRIDGED SUBARRAY
xc3 bridge b3 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27 mult=16 m=16   $ 16 Cu
xc2 bridge b2 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27 mult=8 m=8   $ 8 Cu
xc1 bridge b1 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27 mult=4 m=4   $ 4 Cu
xc0 bridge b0 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27 mult=2 m=2   $ 2 Cu
xct bridge vcom sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27   $ terminating 1 Cu

* BOTTOM-PLATE SWITCHES
* Widths scale with the plate, with a minimum-size floor.
xs8 b8 vrefp vrefn vcom en8 sel8 vssa vdda vssa cdac_switch wp=8 wn=1.5 wc=4
xs7 b7 vrefp vrefn vcom en7 sel7 vssa vdda vssa cdac_switch wp=4 wn=0.8 wc=2
xs6 b6 vrefp vrefn vcom en6 sel6 vssa vdda vssa cdac_switch wp=2 wn=0.42 wc=1
xs5 b5 vrefp vrefn vcom en5 sel5 busy vdda vssa cdac_switch wp=1 wn=0.42 wc=0.5
xs4 b4 vrefp vrefn vcom en4 sel4 busy vdda vssa cdac_switch wp=1 wn=0.42 wc=0.5
xs3 b3 vrefp vrefn vcom en3 sel3 vssa vdda vssa cdac_switch wp=8 wn=1.5 wc=4
xs2 b2 vrefp vrefn vcom en2 sel2 vssa vdda vssa cdac_switch wp=4 wn=0.8 wc=2
xs1 b1 vrefp vrefn vcom en1 sel1 vssa vdda vssa cdac_switch wp=2 wn=0.42 wc=1
xs0 b0 vrefp vrefn vcom en0 sel0 vssa vdda vssa cdac_switch wp=1 wn=0.42 wc=0.5

* TRACKING PLATES
* The 2 Cu and 1 Cu plates follow the input while sampling, so they hold no
* charge when the sampler opens but still move 0.6 V each way afterwards. That
* extra swing makes up for the charge that the top-plate parasitics sample, so
* the range covers the whole full scale.
xg5 b5 vin pass passb vdda vssa cdac_track_gate
xg4 b4 vin pass passb vdda vssa cdac_track_gate

* TRACKING ORDER
* Two delayed copies of samp. busy, their or, holds the vcom switches of the
* tracking plates open, and pass, their and, closes the input gates inside it.
* The first delay keeps the input gates closed until the sampler has opened,
* so their charge lands on plates that the vcom switches then drive.
xda_n sa samp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, sets the first delay
xda_p sa samp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, sets the first delay
xdb_n s1 sa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, sets the first delay
xdb_p s1 sa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, sets the first delay
xdc_n s1b s1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, sets the gap
xdc_p s1b s1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, sets the gap
xdd_n s2 s1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, sets the gap
xdd_p s2 s1b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ long, sets the gap

* passb = nand(s1, s2)
xan1 passb s1 an1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ two in series
xan2 an1 s2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ two in series
xap1 passb s1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ two PMOS gates
xap2 passb s2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ two PMOS gates
xpi_n pass passb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xpi_p pass passb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum

* busy = or(s1, s2)
xon1 idle s1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xon2 idle s2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xop1 on1 s1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series
xop2 idle s2 on1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series
xbi_n busy idle vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
xbi_p busy idle vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ minimum

* BOTTOM-PLATE PARASITICS
* The model has no bottom-plate capacitance. Metal 3 to substrate is taken as
* 12 % of the MIM value.
cb8 b8 vssa 77f   $ wire estimate, bottom plate
cb7 b7 vssa 38f   $ wire estimate, bottom plate
cb6 b6 vssa 19f   $ wire estimate, bottom plate
cb5 b5 vssa 10f   $ wire estimate, bottom plate
cb4 b4 vssa 5f   $ wire estimate, bottom plate
cb3 b3 vssa 77f   $ wire estimate, bottom plate
cb2 b2 vssa 38f   $ wire estimate, bottom plate
cb1 b1 vssa 19f   $ wire estimate, bottom plate
cb0 b0 vssa 10f   $ wire estimate, bottom plate
cbt vcom vssa 5f   $ wire estimate, bottom plate
ccb top vssa 5f   $ wire estimate, bridge bottom plate

* TRACKING WIRES
cpass pass vssa 3f   $ wire estimate, both input gates
cpassb passb vssa 3f   $ wire estimate, both input gates
cbusy busy vssa 3f   $ wire estimate, both vcom gates

* TOP-PLATE PARASITICS
ctop top vssa 8f   $ wire estimate, top-plate routing and fringe
cbridge bridge vssa 2.5f   $ wire estimate, bridge routing and fringe
.ends cdac

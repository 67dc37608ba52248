* Differential voltage-to-time converter after the paper "A low power 12-bit
* 200-kS/s SAR ADC with a differential time domain comparator", Section 3.1.

.subckt v2t inp inn holdcp holdcn holdfp holdfn clk tp tn ap an gref vdda vssa

* CLOCK
xclkinv clk clkb vdda vssa cmp_inv

* BIAS
* The reference current is the source-gate voltage of a detector-type PMOS
* across a poly resistor, so the discharge time follows the detector swing and
* leaves only the resistor and the MIM to spread over corners.
xrbias vdda gref vssa sky130_fd_pr__res_high_po w=0.35 l=450                                        $ about 1.5 uA at tt
xref dref gref vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ detector size, same density
xfol mdio dref gref gref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ lvt, wide, own well, for headroom at 1.62 V
xdio mdio mdio vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ lvt, low overdrive, for headroom
xsink dref mdio vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ matched to the diode
xcdref dref vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                 $ loop compensation, 50 fF

* START-UP
* With no current the reference drain floats high and holds the follower off.
* A weak pull-up turns the start-up device on until the mirror diode conducts.
xsup1 supm vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ two long devices, well under 1 uA
xsup2 sup vssa supm vdda sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ as xsup1
xsdn sup mdio vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ twice the diode density, outruns the pull-up
xstart dref sup vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ weak, only starts the loop

* TAIL BIAS
* The tail copies the follower current, which is exactly the resistor current.
* A copy of the short reference device would follow its drain voltage instead.
xnmir pbias mdio vssa vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ matched to the diode
xpdio pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ long, for matching
xpcopy nbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ twice pdio, stiffens nbias
xtdio nbias nbias tdmid vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ upper half of the diode, two tail units
xtdio2 tdmid nbias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lower half; the unit's W/L at four times its area halves the ratio's mismatch
xtail tdrain nbias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=26 m=26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 26 units, about 68 uA at tt, small gate area

* The tail drain falls to ground in every precharge, and its channel charge
* kicks the tail gate when the evaluation starts. A small tail gate on a large
* capacitor keeps that kick to a few mV.
xcnbias nbias vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                              $ 830 fF against the kick

* TAIL SWITCHES
* The tail gate stays static. The discharge starts with clk and stops once
* both detectors have fired, so the first side keeps its share of the tail.
xtclk tail clk tmid vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58        $ 20 mV at 75 uA, for tail headroom
xtstop tmid both_n tdrain vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ as above
xboth tp tn both_n vdda vssa cmp_nand2

* P SIDE
xprep ap clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ recharges 270 fF in 3 ns
xcapp ap vssa sky130_fd_pr__cap_mim_m3_1 w=11 l=11                                                   $ timing capacitor, 250 fF, sets the noise
xinp ap inp sp vssa sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.5 mult=28 m=28 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 28 units
xcoarsep ap holdcp sp vssa sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.5 mult=6 m=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 6 units, A_c 6/28
xfinep ap holdfp sp vssa sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.5 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ one unit, A_c 1/28
xdegp sp tail vssa sky130_fd_pr__res_high_po w=0.35 l=2                                               $ about 2.2 kOhm, 80 mV at 37 uA
xdetp ep ap vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58            $ wide for matching, as the bias reference
xclrp ep clkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ detector reset
xbufp1 ep epb vdda vssa cmp_inv
xbufp2 epb tp vdda vssa cmp_inv2

* N SIDE
xpren an clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ as p side
xcapn an vssa sky130_fd_pr__cap_mim_m3_1 w=11 l=11                                                   $ as p side
xinn an inn sn vssa sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.5 mult=28 m=28 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as p side
xcoarsen an holdcn sn vssa sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.5 mult=6 m=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as p side
xfinen an holdfn sn vssa sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.5 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ as p side
xdegn sn tail vssa sky130_fd_pr__res_high_po w=0.35 l=2                                               $ as p side
xdetn en an vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58            $ as p side
xclrn en clkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ as p side
xbufn1 en enb vdda vssa cmp_inv
xbufn2 enb tn vdda vssa cmp_inv2


.ends v2t

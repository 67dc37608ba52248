.subckt cmp_tgate a b on on_n vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ minimum, low injection
xp a on_n b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum, low injection
.ends cmp_tgate

.subckt charge_pump up dn refine clk holdp holdn vcom hold_rst vdda vssa

* PUMP ENABLES
* The pump acts only while refine and clk are both high.
xupg up refine clk upg_n vdda vssa cmp_nand3
xupi upg_n upg vdda vssa cmp_inv
xdng dn refine clk dng_n vdda vssa cmp_nand3
xdni dng_n dng vdda vssa cmp_inv
xrefi refine refine_n vdda vssa cmp_inv

* BIAS
xbsw vdda refine_n rtop vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ bias on in refinement only
xbres rtop nbias vssa sky130_fd_pr__res_high_po w=0.35 l=60                                         $ about 15 uA at tt
xndio nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ reference diode
xnoff nbias refine_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors off outside refinement
xnleg pbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ matched to diode
xpdio pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ source reference
xpoff pbias refine vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* SOURCE CLAMPS
* The four source drains are tied to their rails while the bias is off. Left
* floating, the gate swing of the mirrors kicks them about 0.5 V past the
* rails when refine falls, the pump switches conduct, and the holds take tens of
* fC of unmatched charge after the last refinement cycle.
xclsp srcp refine vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclsn srcn refine vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclkp sinkp refine_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclkn sinkn refine_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* UP: HOLDP DOWN, HOLDN UP
xsnkp sinkp nbias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ long, for pump matching
xswup holdp upg sinkp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, low injection
xsrcn srcn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ long, for pump matching
xswun holdn upg_n srcn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low injection

* DN: HOLDP UP, HOLDN DOWN
xsrcp srcp pbias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ long, for pump matching
xswdp holdp dng_n srcp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low injection
xsnkn sinkn nbias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ long, for pump matching
xswdn holdn dng sinkn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low injection

* PRESET
xrsti hold_rst hold_rst_n vdda vssa cmp_inv
xpresetp holdp vcom hold_rst hold_rst_n vdda vssa cmp_tgate
xpresetn holdn vcom hold_rst hold_rst_n vdda vssa cmp_tgate

* COMMON-MODE CORRECTION
* Each capacitor takes vcom less one hold voltage in one phase and stacks it on
* vcom against the other hold in the next, which moves both holds toward vcom
* by the same step and leaves their difference untouched. It is clocked in
* refinement only, because every switched plate also leaks its parasitic
* charge toward vcom and the pump is there to put the difference back.
xcka clk refine cka_n vdda vssa cmp_nand2
xckb clkb refine ckb_n vdda vssa cmp_nand2
xclkb clk clkb vdda vssa cmp_inv
xph1 cka_n ph2d ph1 vdda vssa cmp_nor2
xph2 ckb_n ph1d ph2 vdda vssa cmp_nor2
xph1d1 ph1 ph1x vdda vssa cmp_inv
xph1d2 ph1x ph1d vdda vssa cmp_inv
xph2d1 ph2 ph2x vdda vssa cmp_inv
xph2d2 ph2x ph2d vdda vssa cmp_inv
xph1i ph1 ph1_n vdda vssa cmp_inv
xph2i ph2 ph2_n vdda vssa cmp_inv

xcma cma1 cma2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                   $ about 2 % of the hold
xsa1 cma1 holdn ph1 ph1_n vdda vssa cmp_tgate
xsa2 cma2 vcom ph1 ph1_n vdda vssa cmp_tgate
xsa3 cma1 vcom ph2 ph2_n vdda vssa cmp_tgate
xsa4 cma2 holdp ph2 ph2_n vdda vssa cmp_tgate

xcmb cmb1 cmb2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                    $ matches the first
xsb1 cmb1 holdp ph1 ph1_n vdda vssa cmp_tgate
xsb2 cmb2 vcom ph1 ph1_n vdda vssa cmp_tgate
xsb3 cmb1 vcom ph2 ph2_n vdda vssa cmp_tgate
xsb4 cmb2 holdn ph2 ph2_n vdda vssa cmp_tgate

.ends charge_pump

.subckt cmp_tgate a b on on_n vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ minimum, low injection
xp a on_n b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum, low injection
.ends cmp_tgate

* HOLD SWITCH
* Joins a step capacitor to a hold. At ss_cold the PMOS is off at hold level
* and the NMOS has about 0.2 V of overdrive, so a minimum device with a high
* threshold draw left half the step on the capacitor when the window closed
* (comparator_offset, extracted core, ss_cold sample 2). Equal widths keep the
* clock feed-through of the two gates balanced.
.subckt cmp_tgate_hold a b on on_n vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ 2.4 times minimum, passes the step in its window
xp a on_n b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ matches the NMOS
.ends cmp_tgate_hold

* STEP GROUP
* One up capacitor and one down capacitor that act together. Their top plates
* leave vcom, join the selected holds, and only then do the bottom plates swing
* by vcom. At the end the top plates leave the holds before the bottom plates
* return, so the step is kept.
.subckt cmp_step_group go csel csel_n holdcu holdfu holdcd holdfd vcom vdda vssa

* SEQUENCE
xgoi go go_n vdda vssa cmp_inv
xgod1 go god1 vdda vssa cmp_inv_slow
xgod2 god1 god vdda vssa cmp_inv_slow
xconn go god conn_n vdda vssa cmp_nand2
xconni conn_n conn vdda vssa cmp_inv
xrest go conn rest vdda vssa cmp_nor2
xresti rest rest_n vdda vssa cmp_inv
xswd1 conn swd1 vdda vssa cmp_inv_slow
xswd2 swd1 swing vdda vssa cmp_inv_slow
xswi swing swing_n vdda vssa cmp_inv

* HOLD SELECT
xselc conn csel connc_n vdda vssa cmp_nand2
xselci connc_n connc vdda vssa cmp_inv
xself conn csel_n connf_n vdda vssa cmp_nand2
xselfi connf_n connf vdda vssa cmp_inv

* UP CAPACITOR
xcup upt upb sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4                                                 $ 4 fF, about 2.4 mV on a 1 pF hold
xuprest upt vcom rest rest_n vdda vssa cmp_tgate
xupc upt holdcu connc connc_n vdda vssa cmp_tgate_hold
xupf upt holdfu connf connf_n vdda vssa cmp_tgate_hold
xupgnd upb swing_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 10 fF only
xupcom upb swing vcom vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives 10 fF only

* DOWN CAPACITOR
xcdn dnt dnb sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4                                                 $ matches the up capacitor
xdnrest dnt vcom rest rest_n vdda vssa cmp_tgate
xdnc dnt holdcd connc connc_n vdda vssa cmp_tgate_hold
xdnf dnt holdfd connf connf_n vdda vssa cmp_tgate_hold
xdncom dnb swing_n vcom vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 10 fF only
xdngnd dnb swing vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives 10 fF only


.ends cmp_step_group

* COMMON-MODE CORRECTION
* Each capacitor takes vcom less one hold voltage in one phase and stacks it on
* vcom against the other hold in the next, which moves both holds toward vcom
* by the same step and leaves their difference untouched.
.subckt cmp_cm_fix holdp holdn vcom ph1 ph1_n ph2 ph2_n vdda vssa
xcma cma1 cma2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                   $ about 2 % of the hold
xsa1 cma1 holdn ph1 ph1_n vdda vssa cmp_tgate
xsa2 cma2 vcom ph1 ph1_n vdda vssa cmp_tgate
xsa3 cma1 vcom ph2 ph2_n vdda vssa cmp_tgate
xsa4 cma2 holdp ph2 ph2_n vdda vssa cmp_tgate
xcmb cmb1 cmb2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                   $ matches the first
xsb1 cmb1 holdp ph1 ph1_n vdda vssa cmp_tgate
xsb2 cmb2 vcom ph1 ph1_n vdda vssa cmp_tgate
xsb3 cmb1 vcom ph2 ph2_n vdda vssa cmp_tgate
xsb4 cmb2 holdn ph2 ph2_n vdda vssa cmp_tgate
.ends cmp_cm_fix

.subckt charge_pump done dec refine coarse clk holdcp holdcn holdfp holdfn vcom hold_rst vdda vssa

* COARSE SELECT
* coarse falls at the clock edge that ends the last coarse step, inside that
* step's closing sequence, so it is taken at the rising clk.
xcreg coarse clk csel vdda vssa cmp_dff
xcseli csel csel_n vdda vssa cmp_inv

* STEP WINDOW
* done rises only after both detector edges and the closed latch, so the sign
* is the decision of this evaluation and never the one dec held before.
xdeci dec dec_n vdda vssa cmp_inv
xgoa done refine dec_n goa_n vdda vssa cmp_nand3
xgoai goa_n goa vdda vssa cmp_inv
xgob done refine dec gob_n vdda vssa cmp_nand3
xgobi gob_n gob vdda vssa cmp_inv

* STEP GROUPS
* Group a follows a 0 decision (holdp up, holdn down), group b a 1.
xgroupa goa csel csel_n holdcp holdfp holdcn holdfn vcom vdda vssa cmp_step_group
xgroupb gob csel csel_n holdcn holdfn holdcp holdfp vcom vdda vssa cmp_step_group

* PRESET
xrsti hold_rst hold_rst_n vdda vssa cmp_inv
xpresetcp holdcp vcom hold_rst hold_rst_n vdda vssa cmp_tgate
xpresetcn holdcn vcom hold_rst hold_rst_n vdda vssa cmp_tgate
xpresetfp holdfp vcom hold_rst hold_rst_n vdda vssa cmp_tgate
xpresetfn holdfn vcom hold_rst hold_rst_n vdda vssa cmp_tgate

* COMMON-MODE PHASES
* Clocked in refinement only, because every switched plate also leaks its
* parasitic charge toward vcom and the loop is there to put the difference back.
xclkb clk clkb vdda vssa cmp_inv
xcka clk refine cka_n vdda vssa cmp_nand2
xckb clkb refine ckb_n vdda vssa cmp_nand2
xph1 cka_n ph2d ph1 vdda vssa cmp_nor2
xph2 ckb_n ph1d ph2 vdda vssa cmp_nor2
xph1d1 ph1 ph1x vdda vssa cmp_inv
xph1d2 ph1x ph1d vdda vssa cmp_inv
xph2d1 ph2 ph2x vdda vssa cmp_inv
xph2d2 ph2x ph2d vdda vssa cmp_inv
xph1i ph1 ph1_n vdda vssa cmp_inv
xph2i ph2 ph2_n vdda vssa cmp_inv

* COMMON-MODE CORRECTION
* The coarse pair is corrected only while its steps run. Each switched plate
* dumps its parasitic charge toward vcom, which shrinks a coarse difference of
* 130 mV by about 0.1 mV a cycle and would bias every later fine step.
xph1c ph1_n csel_n ph1c vdda vssa cmp_nor2
xph2c ph2_n csel_n ph2c vdda vssa cmp_nor2
xph1ci ph1c ph1c_n vdda vssa cmp_inv
xph2ci ph2c ph2c_n vdda vssa cmp_inv
xcmcoarse holdcp holdcn vcom ph1c ph1c_n ph2c ph2c_n vdda vssa cmp_cm_fix
xcmfine holdfp holdfn vcom ph1 ph1_n ph2 ph2_n vdda vssa cmp_cm_fix

.ends charge_pump

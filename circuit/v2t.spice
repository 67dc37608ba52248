* Differential voltage-to-time converter after the paper "A low power 12-bit
* 200-kS/s SAR ADC with a differential time domain comparator", Section 3.1.

.subckt v2t inp inn holdp holdn clk tp tn vdda vssa

* CLOCK
xclkinv clk clkb vdda vssa cmp_inv

* P SIDE
* Each side stops its own discharge once its detector fires, to save charge.
xprep ap clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ recharges 100 fF in 2 ns
xcapp ap vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                    $ timing capacitor, 100 fF
xenp ap enp dp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ switch, small drop
xinp dp inp sp vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58           $ input device
xcmpp dp holdp sp vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ compensation, A_c 1/4
xdegp sp vssa vssa sky130_fd_pr__res_high_po w=0.35 l=2                                            $ degeneration, 3 kOhm
xdetp ep ap vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ hvt widens the detected swing
xclrp ep clkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ detector reset
xbufp1 ep epb vdda vssa cmp_inv
xbufp2 epb tp vdda vssa cmp_inv
xstopp clkb tp enp vdda vssa cmp_nor2

* N SIDE
xpren an clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ as p side
xcapn an vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                     $ as p side
xenn an enn dn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ as p side
xinn dn inn sn vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58           $ as p side
xcmpn dn holdn sn vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58       $ as p side
xdegn sn vssa vssa sky130_fd_pr__res_high_po w=0.35 l=2                                              $ as p side
xdetn en an vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ as p side
xclrn en clkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as p side
xbufn1 en enb vdda vssa cmp_inv
xbufn2 enb tn vdda vssa cmp_inv
xstopn clkb tn enn vdda vssa cmp_nor2

.ends v2t

.include v2t.spice
.include pfd.spice
.include charge_pump.spice

.subckt comparator_core inp inn vcom clk_cmp refine coarse hold_rst dec vdda vssa

xv2t inp inn holdp holdn clk_cmp tp tn vdda vssa v2t
xpfd tp tn clk_cmp up dn dec vdda vssa pfd
xpump up dn refine clk_cmp holdp holdn vcom hold_rst vdda vssa charge_pump

* HOLD CAPACITORS
xholdp holdp vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                              $ 1 pF, sets loop gain
xholdn holdn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                              $ matches holdp

* WIRE ESTIMATES
cwtp tp vssa 5f
cwtn tn vssa 5f
cwup up vssa 5f
cwdn dn vssa 5f
cwhp holdp vssa 5f
cwhn holdn vssa 5f

.ends comparator_core

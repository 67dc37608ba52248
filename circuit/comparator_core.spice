.include v2t.spice
.include pfd.spice
.include charge_pump.spice

.subckt comparator_core inp inn vcom clk_cmp refine coarse hold_rst dec vdda vssa

xv2t inp inn holdcp holdcn holdfp holdfn clk_cmp tp tn ap an gref vdda vssa v2t
xpfd tp tn clk_cmp up dn dec done vdda vssa pfd
xpump done dec refine coarse clk_cmp holdcp holdcn holdfp holdfn vcom hold_rst vdda vssa charge_pump

* HOLD CAPACITORS
xholdcp holdcp vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                            $ 1 pF, sets the coarse step
xholdcn holdcn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                            $ matches holdcp
xholdfp holdfp vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                            $ 1 pF, step ratio stays the device ratio
xholdfn holdfn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                            $ matches holdfp


.ends comparator_core

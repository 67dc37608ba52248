* LOGIC CELLS
.subckt cmp_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ twice n, balanced edges
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ minimum
.ends cmp_inv

.subckt cmp_inv2 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94             $ twice cmp_inv, for long wires
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ twice cmp_inv
.ends cmp_inv2

.subckt cmp_inv_slow a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ long channel for delay
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ long channel for delay
.ends cmp_inv_slow

.subckt cmp_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ as inverter pull-up
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ as inverter pull-up
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ two in series
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ two in series
.ends cmp_nand2

.subckt cmp_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ as inverter pull-up
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ as inverter pull-up
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26            $ as inverter pull-up
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1             $ three in series
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1          $ three in series
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1           $ three in series
.ends cmp_nand3

.subckt cmp_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94          $ two in series
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94            $ two in series
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum
.ends cmp_nor2

* EDGE-TRIGGERED FLIP-FLOP
* Six-gate D flip-flop, q follows d at the rising edge of c.
.subckt cmp_dff d c q vdd vss
xs1 n4 n2 n1 vdd vss cmp_nand2
xs2 n1 c n2 vdd vss cmp_nand2
xr1 n2 c n4 n3 vdd vss cmp_nand3
xr2 n3 d n4 vdd vss cmp_nand2
xq n2 qb q vdd vss cmp_nand2
xqb q n3 qb vdd vss cmp_nand2
.ends cmp_dff

* DYNAMIC FLIP-FLOP
* Data is tied high, so a rising clock sets q and rst clears it.
.subckt cmp_tspc c r q vdd vss
xarm m r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum
xclk a c m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ minimum
xdis a r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xpre b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum
xevc b c k vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ two in series
xeva k a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ two in series
xout b q vdd vss cmp_inv
.ends cmp_tspc

* ARBITER OUTPUT FILTER
* Passes the grant only once the two NAND outputs are a threshold apart.
.subckt cmp_mefilter g other w vdd vss
xp w g other vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ minimum
xn w g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ minimum
.ends cmp_mefilter

* PHASE DETECTOR AND DECISION LATCH
.subckt pfd tp tn clk up dn dec done vdda vssa

* FLIP-FLOPS
xffp tp rst up vdda vssa cmp_tspc
xffn tn rst dn vdda vssa cmp_tspc

* DELAYED RESET
* Both flip-flops stay cleared while clk is low, so an edge that never came
* leaves nothing set for the next evaluation.
xboth up dn both_n vdda vssa cmp_nand2
xdel1 both_n d1 vdda vssa cmp_inv_slow
xdel2 d1 lock_n vdda vssa cmp_inv_slow
xrst clk lock_n rst vdda vssa cmp_nand2

* ARBITER
xmutp up gn gp vdda vssa cmp_nand2
xmutn dn gp gn vdda vssa cmp_nand2
xfilp gp gn winp vdda vssa cmp_mefilter
xfiln gn gp winn vdda vssa cmp_mefilter

* DECISION LATCH
* lock_n closes the latch one gate before the reset reaches the flip-flops,
* so the skew of their falling outputs cannot flip the decision.
xsetp winp lock_n set_n vdda vssa cmp_nand2
xsetn winn lock_n clr_n vdda vssa cmp_nand2
xlatp set_n decb decq vdda vssa cmp_nand2
xlatn clr_n decq decb vdda vssa cmp_nand2
xdecbuf decb dec vdda vssa cmp_inv2

* DECIDED FLAG
* Set by the lock pulse, so both edges are in and the latch is closed, and
* cleared while clk is low. It opens the offset step of this evaluation.
xdoneset lock_n done_n done vdda vssa cmp_nand2
xdoneclr clk done done_n vdda vssa cmp_nand2

.ends pfd

.subckt controller clk rst_n dec clk_cmp samp rst_top purge refine coarse hold_rst dac_en8 dac_en7 dac_en6 dac_en5 dac_en4 dac_en3 dac_en2 dac_en1 dac_en0 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid ready vddd vssd

* INPUT BRIDGES
* Bridges refer to node 0, so vssd must be the ground of the deck.
abridge_in [dec rst_n clk] [dec_bit rst_n_bit clk_bit] controller_in
.model controller_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=100p fall_delay=100p)

* LOGIC IN ICARUS
* Node order is the wrapper's outs[45] (ready) down to outs[0] (cmp_en).
acore [dec_bit rst_n_bit clk_bit]
+ [ready_bit valid_bit code9_bit code8_bit code7_bit code6_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit
+ dac_n8_bit dac_n7_bit dac_n6_bit dac_n5_bit dac_n4_bit dac_n3_bit dac_n2_bit dac_n1_bit dac_n0_bit
+ dac_p8_bit dac_p7_bit dac_p6_bit dac_p5_bit dac_p4_bit dac_p3_bit dac_p2_bit dac_p1_bit dac_p0_bit
+ dac_en8_bit dac_en7_bit dac_en6_bit dac_en5_bit dac_en4_bit dac_en3_bit dac_en2_bit dac_en1_bit dac_en0_bit
+ coarse_bit hold_rst_bit refine_bit purge_bit rst_top_bit samp_bit cmp_en_bit] controller_core
.model controller_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_controller.vvp"] delay=100p

* OUTPUT BRIDGES
* The high level follows vddd, so the kit buffers see full-swing inputs at every corner.
* Only the testbench reads the result, so it leaves the bridges unbuffered.
abridge_result [ready_bit valid_bit code9_bit code8_bit code7_bit code6_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit]
+ [ready valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] controller_out
abridge_dac [dac_n8_bit dac_n7_bit dac_n6_bit dac_n5_bit dac_n4_bit dac_n3_bit dac_n2_bit dac_n1_bit dac_n0_bit
+ dac_p8_bit dac_p7_bit dac_p6_bit dac_p5_bit dac_p4_bit dac_p3_bit dac_p2_bit dac_p1_bit dac_p0_bit
+ dac_en8_bit dac_en7_bit dac_en6_bit dac_en5_bit dac_en4_bit dac_en3_bit dac_en2_bit dac_en1_bit dac_en0_bit]
+ [dac_n8_raw dac_n7_raw dac_n6_raw dac_n5_raw dac_n4_raw dac_n3_raw dac_n2_raw dac_n1_raw dac_n0_raw
+ dac_p8_raw dac_p7_raw dac_p6_raw dac_p5_raw dac_p4_raw dac_p3_raw dac_p2_raw dac_p1_raw dac_p0_raw
+ dac_en8_raw dac_en7_raw dac_en6_raw dac_en5_raw dac_en4_raw dac_en3_raw dac_en2_raw dac_en1_raw dac_en0_raw] controller_out
abridge_control [coarse_bit hold_rst_bit refine_bit purge_bit rst_top_bit samp_bit cmp_en_bit]
+ [coarse_raw hold_rst_raw refine_raw purge_raw rst_top_raw samp_raw cmp_en_raw] controller_out
.model controller_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p)

* COMPARATOR CLOCK
* cmp_en changes only while clk is high, so the low-phase gate cannot glitch.
xclk_cmp clk cmp_en_raw vssd vssd vddd vddd clk_cmp sky130_fd_sc_hd__and2b_1 $ A_N is the clock
cwire_clk_cmp clk_cmp vssd 20f $ wire estimate

* PHASE CONTROLS
xbuf_samp samp_raw vssd vssd vddd vddd samp sky130_fd_sc_hd__buf_2 $ sampler drivers, both sides
xbuf_rst_top rst_top_raw vssd vssd vddd vddd rst_top sky130_fd_sc_hd__buf_2 $ top-plate reset drivers
xbuf_purge purge_raw vssd vssd vddd vddd purge sky130_fd_sc_hd__buf_2 $ bridge switches of both arrays
xbuf_refine refine_raw vssd vssd vddd vddd refine sky130_fd_sc_hd__buf_2 $ charge-pump enable
xbuf_coarse coarse_raw vssd vssd vddd vddd coarse sky130_fd_sc_hd__buf_1 $ step selection in the comparator
xbuf_hold_rst hold_rst_raw vssd vssd vddd vddd hold_rst sky130_fd_sc_hd__buf_2 $ hold preset switches

* BOTTOM-PLATE CONTROLS
xbuf_dac_en8 dac_en8_raw vssd vssd vddd vddd dac_en8 sky130_fd_sc_hd__buf_1 $ drivers of both arrays
xbuf_dac_en7 dac_en7_raw vssd vssd vddd vddd dac_en7 sky130_fd_sc_hd__buf_1 $ drivers of both arrays
xbuf_dac_en6 dac_en6_raw vssd vssd vddd vddd dac_en6 sky130_fd_sc_hd__buf_1 $ drivers of both arrays
xbuf_dac_en5 dac_en5_raw vssd vssd vddd vddd dac_en5 sky130_fd_sc_hd__buf_1 $ drivers of both arrays
xbuf_dac_en4 dac_en4_raw vssd vssd vddd vddd dac_en4 sky130_fd_sc_hd__buf_1 $ drivers of both arrays
xbuf_dac_en3 dac_en3_raw vssd vssd vddd vddd dac_en3 sky130_fd_sc_hd__buf_1 $ drivers of both arrays
xbuf_dac_en2 dac_en2_raw vssd vssd vddd vddd dac_en2 sky130_fd_sc_hd__buf_1 $ drivers of both arrays
xbuf_dac_en1 dac_en1_raw vssd vssd vddd vddd dac_en1 sky130_fd_sc_hd__buf_1 $ drivers of both arrays
xbuf_dac_en0 dac_en0_raw vssd vssd vddd vddd dac_en0 sky130_fd_sc_hd__buf_1 $ drivers of both arrays
xbuf_dac_p8 dac_p8_raw vssd vssd vddd vddd dac_p8 sky130_fd_sc_hd__buf_1 $ p-side array drivers
xbuf_dac_p7 dac_p7_raw vssd vssd vddd vddd dac_p7 sky130_fd_sc_hd__buf_1 $ p-side array drivers
xbuf_dac_p6 dac_p6_raw vssd vssd vddd vddd dac_p6 sky130_fd_sc_hd__buf_1 $ p-side array drivers
xbuf_dac_p5 dac_p5_raw vssd vssd vddd vddd dac_p5 sky130_fd_sc_hd__buf_1 $ p-side array drivers
xbuf_dac_p4 dac_p4_raw vssd vssd vddd vddd dac_p4 sky130_fd_sc_hd__buf_1 $ p-side array drivers
xbuf_dac_p3 dac_p3_raw vssd vssd vddd vddd dac_p3 sky130_fd_sc_hd__buf_1 $ p-side array drivers
xbuf_dac_p2 dac_p2_raw vssd vssd vddd vddd dac_p2 sky130_fd_sc_hd__buf_1 $ p-side array drivers
xbuf_dac_p1 dac_p1_raw vssd vssd vddd vddd dac_p1 sky130_fd_sc_hd__buf_1 $ p-side array drivers
xbuf_dac_p0 dac_p0_raw vssd vssd vddd vddd dac_p0 sky130_fd_sc_hd__buf_1 $ p-side array drivers
xbuf_dac_n8 dac_n8_raw vssd vssd vddd vddd dac_n8 sky130_fd_sc_hd__buf_1 $ n-side array drivers
xbuf_dac_n7 dac_n7_raw vssd vssd vddd vddd dac_n7 sky130_fd_sc_hd__buf_1 $ n-side array drivers
xbuf_dac_n6 dac_n6_raw vssd vssd vddd vddd dac_n6 sky130_fd_sc_hd__buf_1 $ n-side array drivers
xbuf_dac_n5 dac_n5_raw vssd vssd vddd vddd dac_n5 sky130_fd_sc_hd__buf_1 $ n-side array drivers
xbuf_dac_n4 dac_n4_raw vssd vssd vddd vddd dac_n4 sky130_fd_sc_hd__buf_1 $ n-side array drivers
xbuf_dac_n3 dac_n3_raw vssd vssd vddd vddd dac_n3 sky130_fd_sc_hd__buf_1 $ n-side array drivers
xbuf_dac_n2 dac_n2_raw vssd vssd vddd vddd dac_n2 sky130_fd_sc_hd__buf_1 $ n-side array drivers
xbuf_dac_n1 dac_n1_raw vssd vssd vddd vddd dac_n1 sky130_fd_sc_hd__buf_1 $ n-side array drivers
xbuf_dac_n0 dac_n0_raw vssd vssd vddd vddd dac_n0 sky130_fd_sc_hd__buf_1 $ n-side array drivers

* WIRE ESTIMATES TO THE CONVERTER (20 fF EACH)
cwire_samp samp vssd 20f
cwire_rst_top rst_top vssd 20f
cwire_purge purge vssd 20f
cwire_refine refine vssd 20f
cwire_coarse coarse vssd 20f
cwire_hold_rst hold_rst vssd 20f
cwire_dac_en8 dac_en8 vssd 20f
cwire_dac_en7 dac_en7 vssd 20f
cwire_dac_en6 dac_en6 vssd 20f
cwire_dac_en5 dac_en5 vssd 20f
cwire_dac_en4 dac_en4 vssd 20f
cwire_dac_en3 dac_en3 vssd 20f
cwire_dac_en2 dac_en2 vssd 20f
cwire_dac_en1 dac_en1 vssd 20f
cwire_dac_en0 dac_en0 vssd 20f
cwire_dac_p8 dac_p8 vssd 20f
cwire_dac_p7 dac_p7 vssd 20f
cwire_dac_p6 dac_p6 vssd 20f
cwire_dac_p5 dac_p5 vssd 20f
cwire_dac_p4 dac_p4 vssd 20f
cwire_dac_p3 dac_p3 vssd 20f
cwire_dac_p2 dac_p2 vssd 20f
cwire_dac_p1 dac_p1 vssd 20f
cwire_dac_p0 dac_p0 vssd 20f
cwire_dac_n8 dac_n8 vssd 20f
cwire_dac_n7 dac_n7 vssd 20f
cwire_dac_n6 dac_n6 vssd 20f
cwire_dac_n5 dac_n5 vssd 20f
cwire_dac_n4 dac_n4 vssd 20f
cwire_dac_n3 dac_n3 vssd 20f
cwire_dac_n2 dac_n2 vssd 20f
cwire_dac_n1 dac_n1 vssd 20f
cwire_dac_n0 dac_n0 vssd 20f

* LOGIC INPUT LOADS, WIRE AND PIN ESTIMATES
* Load the clock with its pins. The source resistance of a bench into the bare
* and2b gate alone is a 0.1 ps pole, which stops ngspice at a clock edge with
* a timestep too small.
cwire_clk clk vssd 120f $ 64 flip-flop clock pins
cwire_rst_n rst_n vssd 120f $ 64 reset pins
cwire_dec dec vssd 20f $ decision register and plate selects

.ends controller

Controller smoke test through d_cosim

.include controller.spice

* SUPPLY AND STIMULUS
vddd vddd 0 {vddd}
vclk clk_source 0 pulse(0 {vddd} 10n 0.2n 0.2n 15.425n 31.25n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 80n 0 80.4n {vddd})
rrst rst_source rst_n 1k

* Decision pattern, high at every third rising clock edge (edge 0 at 10.1 ns).
* Each edge moves 5 ns after a falling clock edge, as a comparator output would.
* The conversions capture edges 55 to 64, 71 to 80 and 87 to 96, so the codes
* are 146, 292 and 585.
vdec dec_source 0 pulse(0 {vddd} 92.975n 0.5n 0.5n 30.75n 93.75n)
rdec dec_source dec 1k

xcontroller clk rst_n dec clk_cmp samp rst_top purge refine coarse hold_rst
+ dac_en8 dac_en7 dac_en6 dac_en5 dac_en4 dac_en3 dac_en2 dac_en1 dac_en0
+ dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ result9 result8 result7 result6 result5 result4 result3 result2 result1 result0 valid ready vddd 0 controller

* LOADS OF THE NEXT STAGES
cload_clk_cmp clk_cmp 0 50f
cload_samp samp 0 10f
cload_rst_top rst_top 0 10f
cload_purge purge 0 10f
cload_refine refine 0 10f
cload_coarse coarse 0 10f
cload_hold_rst hold_rst 0 10f
cload_dac_en8 dac_en8 0 10f
cload_dac_en7 dac_en7 0 10f
cload_dac_en6 dac_en6 0 10f
cload_dac_en5 dac_en5 0 10f
cload_dac_en4 dac_en4 0 10f
cload_dac_en3 dac_en3 0 10f
cload_dac_en2 dac_en2 0 10f
cload_dac_en1 dac_en1 0 10f
cload_dac_en0 dac_en0 0 10f
cload_dac_p8 dac_p8 0 5f
cload_dac_p7 dac_p7 0 5f
cload_dac_p6 dac_p6 0 5f
cload_dac_p5 dac_p5 0 5f
cload_dac_p4 dac_p4 0 5f
cload_dac_p3 dac_p3 0 5f
cload_dac_p2 dac_p2 0 5f
cload_dac_p1 dac_p1 0 5f
cload_dac_p0 dac_p0 0 5f
cload_dac_n8 dac_n8 0 5f
cload_dac_n7 dac_n7 0 5f
cload_dac_n6 dac_n6 0 5f
cload_dac_n5 dac_n5 0 5f
cload_dac_n4 dac_n4 0 5f
cload_dac_n3 dac_n3 0 5f
cload_dac_n2 dac_n2 0 5f
cload_dac_n1 dac_n1 0 5f
cload_dac_n0 dac_n0 0 5f
cload_result9 result9 0 5f
cload_result8 result8 0 5f
cload_result7 result7 0 5f
cload_result6 result6 0 5f
cload_result5 result5 0 5f
cload_result4 result4 0 5f
cload_result3 result3 0 5f
cload_result2 result2 0 5f
cload_result1 result1 0 5f
cload_result0 result0 0 5f
cload_valid valid 0 5f
cload_ready ready 0 5f

.control
set num_threads=1
save clk clk_cmp samp dac_en8 valid ready vddd
+ result9 result8 result7 result6 result5 result4 result3 result2 result1 result0
+ dac_en7 dac_en6 dac_en5 dac_en4 dac_en3 dac_en2 dac_en1 dac_en0
+ dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
tran 0.05n 3100n

* LEVELS
let supply = v(vddd)[length(v(vddd)) - 1]
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply

* START-UP AND FIRST RESULT
meas tran ready_time when v(ready)=$&half rise=1
meas tran valid_time when v(valid)=$&half rise=1
let ready_ns = ready_time * 1e9
let first_valid_ns = valid_time * 1e9
print ready_ns first_valid_ns

* CODES
* Each code is read as valid falls, one cycle after it was stored.
let code_word = (512 * v(result9) + 256 * v(result8) + 128 * v(result7) + 64 * v(result6) + 32 * v(result5)
+ + 16 * v(result4) + 8 * v(result3) + 4 * v(result2) + 2 * v(result1) + v(result0)) / supply
let dac_en_word = (256 * v(dac_en8) + 128 * v(dac_en7) + 64 * v(dac_en6) + 32 * v(dac_en5) + 16 * v(dac_en4)
+ + 8 * v(dac_en3) + 4 * v(dac_en2) + 2 * v(dac_en1) + v(dac_en0)) / supply
let dac_p_word = (256 * v(dac_p8) + 128 * v(dac_p7) + 64 * v(dac_p6) + 32 * v(dac_p5) + 16 * v(dac_p4)
+ + 8 * v(dac_p3) + 4 * v(dac_p2) + 2 * v(dac_p1) + v(dac_p0)) / supply
let dac_n_word = (256 * v(dac_n8) + 128 * v(dac_n7) + 64 * v(dac_n6) + 32 * v(dac_n5) + 16 * v(dac_n4)
+ + 8 * v(dac_n3) + 4 * v(dac_n2) + 2 * v(dac_n1) + v(dac_n0)) / supply
meas tran code_read1 find code_word when v(valid)=$&half fall=1
meas tran code_read2 find code_word when v(valid)=$&half fall=2
meas tran code_read3 find code_word when v(valid)=$&half fall=3
meas tran dac_en_read1 find dac_en_word when v(valid)=$&half fall=1
meas tran dac_p_read1 find dac_p_word when v(valid)=$&half fall=1
meas tran dac_n_read1 find dac_n_word when v(valid)=$&half fall=1
let code1 = floor(code_read1 + 0.5)
let code2 = floor(code_read2 + 0.5)
let code3 = floor(code_read3 + 0.5)
let dac_en_state1 = floor(dac_en_read1 + 0.5)
let dac_p_state1 = floor(dac_p_read1 + 0.5)
let dac_n_state1 = floor(dac_n_read1 + 0.5)
let code_errors = (code1 ne 146) + (code2 ne 292) + (code3 ne 585)
print code1 code2 code3 code_errors dac_en_state1 dac_p_state1 dac_n_state1
meas tran dac_high_v find v(dac_en8) when v(valid)=$&half fall=1

* COMPARATOR CLOCK
* Rising edges of clk_cmp are counted in the power-up window and in the
* first conversion, which runs for 16 cycles from ready.
let clk_cmp_high = v(clk_cmp) gt half
let points = length(clk_cmp_high)
let clk_cmp_rises = clk_cmp_high[1,points - 1] * (1 - clk_cmp_high[0,points - 2])
let edge_time = time[1,points - 1]
let period = 31.25e-9
let warmup_window = edge_time lt ready_time
let first_window = (edge_time gt ready_time) * (edge_time lt ready_time + 16 * period)
let warmup_evaluations = mean(clk_cmp_rises * warmup_window) * length(clk_cmp_rises)
let evaluations1 = mean(clk_cmp_rises * first_window) * length(clk_cmp_rises)
print warmup_evaluations evaluations1
meas tran clk_cmp_delay trig v(clk) val=$&half fall=55 targ v(clk_cmp) val=$&half rise=49
meas tran clk_cmp_width trig v(clk_cmp) val=$&half rise=49 targ v(clk_cmp) val=$&half fall=49
let clk_cmp_delay_ns = clk_cmp_delay * 1e9
let clk_cmp_width_ns = clk_cmp_width * 1e9
print clk_cmp_delay_ns clk_cmp_width_ns

* EDGES AT THE BLOCKS
meas tran samp_width trig v(samp) val=$&half rise=1 targ v(samp) val=$&half fall=1
meas tran samp_rise trig v(samp) val=$&low rise=1 targ v(samp) val=$&high rise=1
meas tran clk_to_dac trig v(clk) val=$&half rise=56 targ v(dac_en8) val=$&half rise=1
let samp_width_ns = samp_width * 1e9
let samp_rise_ns = samp_rise * 1e9
let clk_to_dac_ns = clk_to_dac * 1e9
print samp_width_ns samp_rise_ns clk_to_dac_ns
.endc

.end

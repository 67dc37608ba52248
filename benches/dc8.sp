dc8: eight DC inputs across full scale at the typical corner
.include ../circuit/adc.spice
.include controller.spice

* TIME STEP THROUGH THE DECISIONS
* A decision is the order of the tp and tn edges, which a quarter LSB puts only
* 13 ps apart on the extracted core. The timestep control alone crosses both
* in one step, so a grid holds the step while the comparator decides, keyed to
* the core's own nodes. step_scale=0.5 halves both steps.
.param step_scale=1
.param eval_step={step_scale*20p}
.param eval_coarse={step_scale*100p}
.param approach_margin=0.15 open_margin=0.05 race_span=0.04
.param clock_half={0.5*vddd} logic_half={0.5*vdd}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* REFERENCES
vrefp_source vrefp_ext 0 {vrefp}
rrefp vrefp_ext vrefp 50
vrefn_source vrefn_ext 0 {vrefn}
rrefn vrefn_ext vrefn 50
vcom_source vcom_ext 0 {vcom}
rcom vcom_ext vcom 50

* CLOCK AND RESET
vclock clock_ext 0 pulse(0 {vddd} 15.625n 0.3n 0.3n 15.325n 31.25n)
rclock clock_ext clk 50
vreset reset_ext 0 pwl(0 0 100n 0 101n {vddd})
rreset reset_ext rst_n 1k

* STEP GRID
* From the time the lower timing node has fallen to approach_margin above gref
* until done rises, the step is held to twice eval_coarse. A longer step carries
* a detector edge into the phase detector's dynamic flip-flops in one jump and
* drops their charge, and until done the decision latch is still open. While
* the two timing nodes race within race_span of each other, the lower one is
* open_margin below gref and up and dn have not both risen, the step is held to
* twice eval_step. Outside the window it may grow to 5 ns.
* The triangle sets temporary breakpoints at its corners, which hold the step
* without the order and step cuts of a permanent breakpoint. The largest step
* is its period, twice the grid parameter.
bwindow window 0 v=(v(clk_cmp) > {clock_half} && v(xadc.xcomparator.done) < {logic_half}
+ && min(v(xadc.xcomparator.ap), v(xadc.xcomparator.an)) < v(xadc.xcomparator.gref) + {approach_margin})
+ ? ((min(v(xadc.xcomparator.ap), v(xadc.xcomparator.an)) < v(xadc.xcomparator.gref) - {open_margin}
+ && (v(xadc.xcomparator.up) < {logic_half} || v(xadc.xcomparator.dn) < {logic_half})
+ && abs(v(xadc.xcomparator.ap) - v(xadc.xcomparator.an)) < {race_span}) ? 1 : 0.5) : 0
agrid window grid step_grid
.model step_grid triangle(cntl_array=[-1 0 0.5 1] freq_array=[1 1 {0.5/eval_coarse} {0.5/eval_step}] out_low=0 out_high=1 duty_cycle=0.5)
rgrid grid 0 1meg

* INPUT
* Eight inputs from -1.183 V to +1.180 V differential, the outer two within 2 %
* of the ends of the full scale. Each input changes in the refinement cycles
* ahead of the conversion that samples it.
vinp_source sinp 0 pwl(0n 0.00850 2062.5n 0.00850 2063.5n 0.17750 2562.5n 0.17750 2563.5n 0.34640
+ 3062.5n 0.34640 3063.5n 0.51530 3562.5n 0.51530 3563.5n 0.68440 4062.5n 0.68440 4063.5n 0.85330
+ 4562.5n 0.85330 4563.5n 1.02170 5062.5n 1.02170 5063.5n 1.19000)
vinn_source sinn 0 pwl(0n 1.19150 2062.5n 1.19150 2063.5n 1.02250 2562.5n 1.02250 2563.5n 0.85360
+ 3062.5n 0.85360 3063.5n 0.68470 3562.5n 0.68470 3563.5n 0.51560 4062.5n 0.51560 4063.5n 0.34670
+ 4562.5n 0.34670 4563.5n 0.17830 5062.5n 0.17830 5063.5n 0.01000)
rinp sinp vinp 2k
rinn sinn vinn 2k

* CONTROLLER
xcontroller clk rst_n dec clk_cmp samp rst_top purge refine coarse hold_rst
+ dac_en8 dac_en7 dac_en6 dac_en5 dac_en4 dac_en3 dac_en2 dac_en1 dac_en0
+ dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid ready vddd 0 controller

* CONVERTER
xadc vinp vinn vrefp vrefn vcom clk_cmp samp rst_top purge refine coarse hold_rst
+ dac_en8 dac_en7 dac_en6 dac_en5 dac_en4 dac_en3 dac_en2 dac_en1 dac_en0
+ dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ dec vdda 0 adc

.save v(sinp) v(sinn) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(clk_cmp) v(xadc.xcomparator.tp) v(xadc.xcomparator.tn) v(xadc.xcomparator.up) v(xadc.xcomparator.dn)
+ i(vdda) i(vrefp_source) i(vrefn_source) i(vcom_source)
* KLU factors this matrix about three times faster than the default solver.
* Bypass skips the devices whose terminals have not moved, a quarter of the
* load time.
* The boosted gate of the sampler leaves nodes that float in hold, which took
* about 30 Newton iterations a point in front_end. A 1e15 Ohm shunt from every
* node (under 1 aC a sample) brings that to about 4.
.options klu bypass=1 rshunt=1e15
.tran 1n 5610n 0 5n

.control
* The XSPICE bridges would cut trtol to 1 for the whole circuit. The usual
* truncation-error control at 7 holds the analog accuracy and saves a quarter
* of the time points.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
let vin = v(sinp) - v(sinn)
* ANALOG CURRENT WHILE CONVERTING
* Measures stay in this block, because a .meas card makes batch ngspice run the
* transient twice and the co-simulation cannot start again.
meas tran ivdda avg i(vdda) from=1609.375n to=5609.375n
meas tran ivrefp avg i(vrefp_source) from=1609.375n to=5609.375n
meas tran ivrefn avg i(vrefn_source) from=1609.375n to=5609.375n
meas tran ivcom avg i(vcom_source) from=1609.375n to=5609.375n
let analog_current_ua = 1e6*(abs(ivdda)+abs(ivrefp)+abs(ivrefn)+abs(ivcom))
print analog_current_ua
wrdata edges.txt v(clk_cmp) v(xadc.xcomparator.tp) v(xadc.xcomparator.tn) v(xadc.xcomparator.up) v(xadc.xcomparator.dn)
wrdata codes.txt vin valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end

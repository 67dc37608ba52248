cdac_steps: weight of each switched capacitor and settling of the largest step

* Capacitor k is released on edge 8-k, one clock cycle apart. Even capacitors go
* to vrefp and odd ones to vrefn, so both reference switches are exercised, and
* en and sel move on the same edge. The LSB is 1.2 V / 1023 on one side, so the
* ideal steps are 256 down to 1.

.param tcyc=31.25n
.param tedge=0.2n
.param t8={2*tcyc} t7={3*tcyc} t6={4*tcyc} t5={5*tcyc} t4={6*tcyc}
.param t3={7*tcyc} t2={8*tcyc} t1={9*tcyc} t0={10*tcyc}
.param lsb={1.2/1023}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 50
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 50
vcm vcom_src 0 {vcom}
rcm vcom_src vcom 50

* CONTROLS
* Reset and purge hold the first cycle, then the top plate floats.
vrst rst_src 0 pwl(0 {vddd} {tcyc} {vddd} {tcyc+tedge} 0)
vpurge purge_src 0 pwl(0 {vddd} {tcyc} {vddd} {tcyc+tedge} 0)
ven8 en8_src 0 pwl(0 0 {t8} 0 {t8+tedge} {vddd})
ven7 en7_src 0 pwl(0 0 {t7} 0 {t7+tedge} {vddd})
ven6 en6_src 0 pwl(0 0 {t6} 0 {t6+tedge} {vddd})
ven5 en5_src 0 pwl(0 0 {t5} 0 {t5+tedge} {vddd})
ven4 en4_src 0 pwl(0 0 {t4} 0 {t4+tedge} {vddd})
ven3 en3_src 0 pwl(0 0 {t3} 0 {t3+tedge} {vddd})
ven2 en2_src 0 pwl(0 0 {t2} 0 {t2+tedge} {vddd})
ven1 en1_src 0 pwl(0 0 {t1} 0 {t1+tedge} {vddd})
ven0 en0_src 0 pwl(0 0 {t0} 0 {t0+tedge} {vddd})
xbrst rst_src 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
xbpurge purge_src 0 0 vddd vddd purge sky130_fd_sc_hd__buf_2
xben8 en8_src 0 0 vddd vddd en8 sky130_fd_sc_hd__buf_2
xben7 en7_src 0 0 vddd vddd en7 sky130_fd_sc_hd__buf_2
xben6 en6_src 0 0 vddd vddd en6 sky130_fd_sc_hd__buf_2
xben5 en5_src 0 0 vddd vddd en5 sky130_fd_sc_hd__buf_2
xben4 en4_src 0 0 vddd vddd en4 sky130_fd_sc_hd__buf_2
xben3 en3_src 0 0 vddd vddd en3 sky130_fd_sc_hd__buf_2
xben2 en2_src 0 0 vddd vddd en2 sky130_fd_sc_hd__buf_2
xben1 en1_src 0 0 vddd vddd en1 sky130_fd_sc_hd__buf_2
xben0 en0_src 0 0 vddd vddd en0 sky130_fd_sc_hd__buf_2
* Even select lines follow their enable; odd ones stay low.
xbsel8 en8_src 0 0 vddd vddd sel8 sky130_fd_sc_hd__buf_2
xbsel6 en6_src 0 0 vddd vddd sel6 sky130_fd_sc_hd__buf_2
xbsel4 en4_src 0 0 vddd vddd sel4 sky130_fd_sc_hd__buf_2
xbsel2 en2_src 0 0 vddd vddd sel2 sky130_fd_sc_hd__buf_2
xbsel0 en0_src 0 0 vddd vddd sel0 sky130_fd_sc_hd__buf_2
xblow 0 0 0 vddd vddd low sky130_fd_sc_hd__buf_2

* ARRAY
xdut top vcom vrefp vrefn vcom low purge en8 en7 en6 en5 en4 en3 en2 en1 en0
+ sel8 low sel6 low sel4 low sel2 low sel0 vdda 0 cdac

* TOP-PLATE LOAD AND RESET
ctopload top 0 40f   $ wire estimate, comparator input and sampler
xreset top rst vcom 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save top
tran 0.025n 343.75n

* STEPS
meas tran v8a find v(top) at=61.5n
meas tran v8b find v(top) at=92.5n
meas tran v7b find v(top) at=123.75n
meas tran v6b find v(top) at=155n
meas tran v5b find v(top) at=186.25n
meas tran v4b find v(top) at=217.5n
meas tran v3b find v(top) at=248.75n
meas tran v2b find v(top) at=280n
meas tran v1b find v(top) at=311.25n
meas tran v0b find v(top) at=342.5n
let lsb = 1.2/1023
let step8_lsb = abs(v8b - v8a)/lsb
let step7_lsb = abs(v7b - v8b)/lsb
let step6_lsb = abs(v6b - v7b)/lsb
let step5_lsb = abs(v5b - v6b)/lsb
let step4_lsb = abs(v4b - v5b)/lsb
let step3_lsb = abs(v3b - v4b)/lsb
let step2_lsb = abs(v2b - v3b)/lsb
let step1_lsb = abs(v1b - v2b)/lsb
let step0_lsb = abs(v0b - v1b)/lsb
print step8_lsb step7_lsb step6_lsb step5_lsb step4_lsb
print step3_lsb step2_lsb step1_lsb step0_lsb

* GAIN AND WEIGHT ERROR
let dac_gain = (step8_lsb + step7_lsb + step6_lsb + step5_lsb + step4_lsb + step3_lsb + step2_lsb + step1_lsb + step0_lsb)/511
let werr = vector(9)
let werr[0] = abs(step8_lsb - 256*dac_gain)
let werr[1] = abs(step7_lsb - 128*dac_gain)
let werr[2] = abs(step6_lsb - 64*dac_gain)
let werr[3] = abs(step5_lsb - 32*dac_gain)
let werr[4] = abs(step4_lsb - 16*dac_gain)
let werr[5] = abs(step3_lsb - 8*dac_gain)
let werr[6] = abs(step2_lsb - 4*dac_gain)
let werr[7] = abs(step1_lsb - 2*dac_gain)
let werr[8] = abs(step0_lsb - 1*dac_gain)
let weight_error_lsb = vecmax(werr)
let bridge_parasitic_cu = step8_lsb/step3_lsb - 32
print dac_gain weight_error_lsb bridge_parasitic_cu

* SETTLING
* The step rises without overshoot, so the last crossing of the band just
* below the final value gives the settling time.
meas tran v8s find v(top) at=74.5n
let settle_lsb = abs(v8s - v8b)/lsb
print settle_lsb
let band = v8b - 0.25*lsb
meas tran t8s when v(top)=$&band cross=last from=62.5n to=92n
let settle_ns = (t8s - 62.5e-9)*1e9
print settle_ns
.endc

.end

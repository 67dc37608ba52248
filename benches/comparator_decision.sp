comparator_decision: full-scale decisions, refinement, 1.2 mV decisions of both signs, and the current of one conversion

.param fs=0.6 sm=0.6m

* STEP LIMIT
* As in comparator_offset: the step is held to twice fine_step in a close race
* from the lower timing node falling step_margin below gref until both
* phase-detector edges are in, and to twice coarse_step from there until done.
* step_scale=0.5 halves both.
.param step_scale=1
.param fine_step={step_scale*5p} coarse_step={step_scale*100p}
.param step_margin=0.05 step_race=0.06

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vcomsrc vcom_src 0 {vcom}
rcom vcom_src vcom 50

* CONTROLS
* Evaluation k rises at 20 ns + k * 31.25 ns. Edges of 100 ps through 300 Ohm.
vclk clk_src 0 pulse(0 {vddd} 19.95n 0.1n 0.1n 15.525n 31.25n)
rclk clk_src clk_cmp 300
vref refine_src 0 pwl(0 0 66.825n 0 66.925n {vddd} 566.825n {vddd} 566.925n 0)
rref refine_src refine 300
vrst hold_rst_src 0 pwl(0 {vddd} 9.95n {vddd} 10.05n 0)
rrst hold_rst_src hold_rst 300

* coarse is high through the first 8 of the 16 refinements and falls with the
* clock edge that ends the 8th, as the controller drives it.
vcoarse coarse_src 0 pwl(0 {vddd} 316.825n {vddd} 316.925n 0)
rcoarse coarse_src coarse 300

* INPUTS
* Evaluations 0 and 1 full scale, 2 to 17 refinement at vcom (8 coarse, 8
* fine), 18 full scale negative so that every small decision after it must
* toggle dec, and 19 to 24 plus and minus 1.2 mV.
vinp inp_src 0 pwl(0 {vcom+fs} 36.75n {vcom+fs} 37.75n {vcom-fs} 68n {vcom-fs} 69n {vcom}
+ 568n {vcom} 569n {vcom-fs} 599.25n {vcom-fs} 600.25n {vcom+sm} 630.5n {vcom+sm} 631.5n {vcom-sm}
+ 661.75n {vcom-sm} 662.75n {vcom+sm} 693n {vcom+sm} 694n {vcom-sm} 724.25n {vcom-sm}
+ 725.25n {vcom+sm} 755.5n {vcom+sm} 756.5n {vcom-sm})
vinn inn_src 0 pwl(0 {vcom-fs} 36.75n {vcom-fs} 37.75n {vcom+fs} 68n {vcom+fs} 69n {vcom}
+ 568n {vcom} 569n {vcom+fs} 599.25n {vcom+fs} 600.25n {vcom-sm} 630.5n {vcom-sm} 631.5n {vcom+sm}
+ 661.75n {vcom+sm} 662.75n {vcom-sm} 693n {vcom-sm} 694n {vcom+sm} 724.25n {vcom+sm}
+ 725.25n {vcom-sm} 755.5n {vcom-sm} 756.5n {vcom+sm})
rinp inp_src inp 1k
rinn inn_src inn 1k
carrp inp 0 0.85p                                                  $ array estimate
carrn inn 0 0.85p                                                  $ array estimate

* DEVICE UNDER TEST
xdut inp inn vcom clk_cmp refine coarse hold_rst dec vdda 0 comparator_core
cdec dec 0 10f                                                     $ controller input and wire estimate

* STEP GRID
bwindow window 0 v = v(clk_cmp) > {0.5*vddd} && min(v(xdut.ap), v(xdut.an)) < v(xdut.gref) - {step_margin} ?
+ ((v(xdut.up) < {0.5*vdd} || v(xdut.dn) < {0.5*vdd}) && v(xdut.done) < {0.5*vdd} && abs(v(xdut.ap) - v(xdut.an)) < {step_race} ? 1 :
+ (v(xdut.done) < {0.5*vdd} ? 0.5 : 0)) : 0
agrid window grid step_grid
.model step_grid triangle(cntl_array=[-1 0 0.5 1] freq_array=[1 1 {0.5/coarse_step} {0.5/fine_step}] out_low=0 out_high=1 duty_cycle=0.5)
rgrid grid 0 1meg

* TAIL THRESHOLD PROBE
* A copy of the tail device at 10 nA a unit sits near its threshold, so the
* tail gate less its gate gives the tail overdrive.
iprobe 0 vthprobe dc 290n
xprobe vthprobe vthprobe 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 mult=29 m=29 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vdda) i(vdda) v(clk_cmp) v(dec) v(xdut.tp) v(xdut.tn) v(xdut.up) v(xdut.dn) v(xdut.xv2t.tdrain) v(xdut.xv2t.nbias) v(vthprobe)

* Device bypass stays off, because it moves the edges by about a picosecond.
option klu bypass=0
tran 50p 802n 0 1n
let hv = v(vdda)[0] / 2

* DECISION TIMES
meas tran dt19 trig v(clk_cmp) val=$&hv rise=1 td=612n targ v(dec) val=$&hv cross=1 td=612n
meas tran dt20 trig v(clk_cmp) val=$&hv rise=1 td=643n targ v(dec) val=$&hv cross=1 td=643n
meas tran dt21 trig v(clk_cmp) val=$&hv rise=1 td=675n targ v(dec) val=$&hv cross=1 td=675n
meas tran dt22 trig v(clk_cmp) val=$&hv rise=1 td=706n targ v(dec) val=$&hv cross=1 td=706n
meas tran dt23 trig v(clk_cmp) val=$&hv rise=1 td=737n targ v(dec) val=$&hv cross=1 td=737n
meas tran dt24 trig v(clk_cmp) val=$&hv rise=1 td=768n targ v(dec) val=$&hv cross=1 td=768n
let times = vector(6)
let times[0] = dt19
let times[1] = dt20
let times[2] = dt21
let times[3] = dt22
let times[4] = dt23
let times[5] = dt24

* DECISIONS AT 12 NS
* A late decision reads as the one before, which is wrong in every case.
meas tran q18 find v(dec) at=594.5n
meas tran q19 find v(dec) at=625.75n
meas tran q20 find v(dec) at=657n
meas tran q21 find v(dec) at=688.25n
meas tran q22 find v(dec) at=719.5n
meas tran q23 find v(dec) at=750.75n
meas tran q24 find v(dec) at=782n
let wrong = (q18 gt hv) + (q19 lt hv) + (q20 gt hv) + (q21 lt hv) + (q22 gt hv) + (q23 lt hv) + (q24 gt hv)

* DETECTION TIMES
meas tran tp19 trig v(clk_cmp) val=$&hv rise=1 td=612n targ v(xdut.tp) val=$&hv rise=1 td=612n
meas tran tn19 trig v(clk_cmp) val=$&hv rise=1 td=612n targ v(xdut.tn) val=$&hv rise=1 td=612n
meas tran tp20 trig v(clk_cmp) val=$&hv rise=1 td=643n targ v(xdut.tp) val=$&hv rise=1 td=643n
meas tran tn20 trig v(clk_cmp) val=$&hv rise=1 td=643n targ v(xdut.tn) val=$&hv rise=1 td=643n
meas tran tp21 trig v(clk_cmp) val=$&hv rise=1 td=675n targ v(xdut.tp) val=$&hv rise=1 td=675n
meas tran tn21 trig v(clk_cmp) val=$&hv rise=1 td=675n targ v(xdut.tn) val=$&hv rise=1 td=675n
meas tran tp22 trig v(clk_cmp) val=$&hv rise=1 td=706n targ v(xdut.tp) val=$&hv rise=1 td=706n
meas tran tn22 trig v(clk_cmp) val=$&hv rise=1 td=706n targ v(xdut.tn) val=$&hv rise=1 td=706n
let detect = vector(8)
let detect[0] = tp19
let detect[1] = tn19
let detect[2] = tp20
let detect[3] = tn20
let detect[4] = tp21
let detect[5] = tn21
let detect[6] = tp22
let detect[7] = tn22
let skew = ((tn19 - tp19) + (tn21 - tp21) - (tn20 - tp20) - (tn22 - tp22)) / 2

* TAIL HEADROOM
* Tail drain 1 ns into the +1.2 mV evaluation, less the saturation voltage,
* taken as the overdrive plus 0.1 V for moderate inversion.
meas tran vdrain find v(xdut.xv2t.tdrain) at=614.75n
meas tran vgate find v(xdut.xv2t.nbias) at=614.75n
meas tran vthreshold find v(vthprobe) at=614.75n
let tail_headroom_mv = (vdrain - (vgate - vthreshold) - 0.1) * 1e3

* SUPPLY CURRENT OF ONE CONVERSION
* A conversion has 13 decisions and 3 refinements. The mean current of the six
* 1.2 mV decisions (cycles 19 to 24) and of seven fine refinements at vcom
* (cycles 10 to 16) are weighted so, each cycle from its rising clock edge.
* Each of those decisions toggles dec, where about half of a conversion's do,
* so the figure leans high.
let idecide = 1
let irefine = 1
meas tran idecide avg i(vdda) from=613.7n to=801.2n
meas tran irefine avg i(vdda) from=332.45n to=551.2n
if idecide ge 1 | irefine ge 1
  echo no supply current measured
  quit 1
end
let iavg = (13 * idecide + 3 * irefine) / 16

* STEP ACROSS EACH DECISION
* The largest time step from the first detector edge to the later phase
* detector edge, over the evaluations whose skew is under 100 ps.
let points = length(time)
let steps_taken = time[1,points-1] - time[0,points-2]
let step_ends = time[1,points-1]
let step_starts = time[0,points-2]
let close_decisions = 0
let largest = 0
let k = 0
while k < 25
  let start = (20 + 31.25 * k - 1) * 1e-9
  let ttp = 1
  let ttn = 1
  let tup = 1
  let tdn = 1
  meas tran ttp when v(xdut.tp)=$&hv rise=1 td=$&start
  meas tran ttn when v(xdut.tn)=$&hv rise=1 td=$&start
  meas tran tup when v(xdut.up)=$&hv rise=1 td=$&start
  meas tran tdn when v(xdut.dn)=$&hv rise=1 td=$&start
  if abs(tdn - tup) lt 100e-12 & tup lt start + 16e-9
    let first = ttp
    if ttn lt ttp
      let first = ttn
    end
    let last = tup
    if tdn gt tup
      let last = tdn
    end
    let across = (step_ends gt first) * (step_starts lt last)
    let span = vecmax(steps_taken * across)
    if span gt largest
      let largest = span
    end
    let close_decisions = close_decisions + 1
  end
  let k = k + 1
end
let decision_step_max_ps = largest * 1e12

let decision_ns = vecmax(times) * 1e9
let wrong_decisions = wrong
let t_d_ns = vecmax(detect) * 1e9
let k_t_ps_per_mv = skew * 1e12 / 2.4
let core_current_ua = -iavg * 1e6
print decision_ns wrong_decisions t_d_ns k_t_ps_per_mv core_current_ua tail_headroom_mv
print decision_step_max_ps close_decisions points
.endc

.end

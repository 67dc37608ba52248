comparator_noise: input-referred noise of the discharge, an estimate from .noise

* SUPPLIES AND REFERENCE
* The reference and input source resistors are kept silent, because the
* sampled kT/C of the array is budgeted on its own.
vdda vdda 0 {vdd}
vcomsrc vcom_src 0 {vcom}
rcom vcom_src vcom 50 noisy=0

* CONTROLS
* One evaluation in the transient, and held in evaluation (the DC value) for
* the noise analysis. The holds are tied to vcom and the pump is off.
vclk clk_src 0 dc {vddd} pulse(0 {vddd} 2n 0.1n 0.1n 15.5n 31.25n)
rclk clk_src clk_cmp 300
vref refine_src 0 0
rref refine_src refine 300
vrst hold_rst_src 0 {vddd}
rrst hold_rst_src hold_rst 300
vcoarse coarse_src 0 0
rcoarse coarse_src coarse 300

* INPUTS
vinp inp_src 0 {vcom} ac 1
vinn inn_src 0 {vcom}
rinp inp_src inp 2k noisy=0
rinn inn_src inn 2k noisy=0
carrp inp 0 0.85p                                                  $ array estimate
carrn inn 0 0.85p                                                  $ array estimate

* DEVICE UNDER TEST
xdut inp inn vcom clk_cmp refine coarse hold_rst dec vdda 0 comparator_core
cdec dec 0 10f                                                     $ controller input and wire estimate

* DISCHARGE OPERATING POINT
* For the noise analysis both timing nodes are held halfway to the detector
* threshold through inductors that are short at DC and open across the noise
* band. Silent resistors across them damp the resonance. In the transient they
* sit at vdd and carry no current.
vholdp holdsrc_p 0 {vdd}
vholdn holdsrc_n 0 {vdd}
lholdp holdsrc_p xdut.ap 1k
lholdn holdsrc_n xdut.an 1k
rdampp holdsrc_p xdut.ap 10meg noisy=0
rdampn holdsrc_n xdut.an 10meg noisy=0

* The detector outputs float in evaluation and would settle high at DC, which
* stops the discharge, so they are held low the same way.
vdetlow detsrc 0 0
ldetp detsrc xdut.xv2t.ep 1k
ldetn detsrc xdut.xv2t.en 1k

* RESISTOR PROBE
xrprobe rprobe 0 0 sky130_fd_pr__res_high_po w=0.35 l=2
iprobe 0 rprobe dc 1u ac 1
rplainr rplain 0 3k
iplain 0 rplain dc 1u ac 1

.control
set num_threads=1
option noopac

* DISCHARGE TIME AND DETECTOR LEVEL
tran 20p 14n
let hv = v(vdda)[0] / 2
let tdet = 1
let vdet = -1
meas tran tdet trig v(clk_cmp) val=$&hv rise=1 targ v(xdut.tp) val=$&hv rise=1
meas tran vdet find v(xdut.ap) when v(xdut.tp)=$&hv rise=1
if tdet ge 1 | vdet lt 0
  echo no detection in the transient
  quit 1
end
let vmid = (v(vdda)[0] + vdet) / 2
set window = $&tdet
alter vholdp dc = $&vmid
alter vholdn dc = $&vmid

* SPECTRUM
* The density of the difference of the two timing nodes is weighted by the
* window of a current integrated over the discharge time, 4 sin^2(pi f T), and
* integrated. The tail noise is common to both sides and drops out. The gain at
* 100 MHz, where the nodes are purely capacitive, refers it to the input.
noise v(xdut.ap, xdut.an) vinp dec 40 1k 200g
setplot noise1
let f = frequency
let outdensity = onoise_spectrum
let gain = onoise_spectrum / inoise_spectrum
let count = length(f)
let window = $window
let total = 0
let reference = 0
let i = 0
while i < count - 1
  let ga = outdensity[i]^2 * 4 * sin(pi * f[i] * window)^2
  let gb = outdensity[i+1]^2 * 4 * sin(pi * f[i+1] * window)^2
  let total = total + (f[i+1] - f[i]) * (ga + gb) / 2
  if f[i] le 100meg & f[i+1] gt 100meg
    let reference = gain[i] * 2 * pi * f[i] * window
  end
  let i = i + 1
end
let differential = sqrt(total) / reference
set differential_noise = $&differential

* RESISTOR NOISE CHECK
* The kit's poly resistor must show the thermal noise of a plain resistor of
* the same value, or the estimate above is void.
op
let rkit = v(rprobe) / 1u
let rplain = v(rplain) / 1u
let resistance_ratio = rkit / rplain
set resistance_ratio = $&resistance_ratio
noise v(rprobe) iprobe lin 1 1meg 1meg
let kit_density = onoise_spectrum
set kit_noise = $&kit_density
noise v(rplain) iplain lin 1 1meg 1meg
let plain_density = onoise_spectrum
let resistor_noise_ratio = $kit_noise / (plain_density * sqrt($resistance_ratio))
print resistor_noise_ratio
if resistor_noise_ratio lt 0.9
  echo poly resistor shows no thermal noise
  quit 1
end

let noise_mv = $differential_noise * 1e3
echo noise_mv is an estimate from .noise integrated over the discharge window
print noise_mv
.endc

.end

front_end: charge handed to Vcom after sampling, static transfer and a 0.95 MHz sine

* Each slot of 4.5 clock cycles holds one sample: the reset that hands the
* previous sample's charge to Vcom (one cycle), purge (one cycle), sample (two
* cycles) and a half-cycle hold. The first 9 slots sample static inputs from
* -1.07 V to +1.07 V and the next 40 a -1 dBFS sine. Slot j of the sine is
* sampled at the sine's phase at j * 500 ns, so 40 slots cover 19 periods of
* 0.95 MHz, and the input changes only while both sampling gates are open.
* The reset of slot 0 instead switches every capacitor of both arrays to
* a reference, which gives the charge of the full-scale DAC step.

.param tcyc=31.25n
.param slot={4.5*tcyc}
.param edge=0.2n
.param nstatic=9
.param nsine=40
.param vstatic=1.07
.param vpeak={1.2*pwr(10, -1/20)}
.param fin=0.95meg
.param tconv=500n
.param tsine={nstatic*slot}
.param tsampled={4*tcyc}
.param pival=3.141592653589793
.param phase0={pival/2 + 2*pival*fin*tsampled}
.param tstop={(nstatic + nsine)*slot + tcyc}
.param rampin=1n
.param vlow={-vstatic}
.param vstep={2*vstatic/(nstatic - 1)}
.param omega={2*pival*fin}
.param tstart={tsine + tsampled}
.param jump={tconv - slot}
.csparam tstop_run={tstop}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 50
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 50
vcm vcom_src 0 {vcom}
rcm vcom_src vcom 50

* CHARGE SENSE
* A small switch per side hands each top plate to Vcom through a zero-volt
* source, because the sampler's own reset returns both sides through one pin.
* It stays open through purge and sampling, so its drain junction (about
* 1 fF) is the only load it adds. Its gate rises over 4 ns so that the
* handing current flows after the breakpoint, where the integration is
* trapezoidal; a fast edge left 0.1 % of the charge to the first-order step.
vsensep vcom handp 0
vsensen vcom handn 0
xhandp topp hand handp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ settles 1.4 pF within the cycle at ss_cold
xhandn topn hand handn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as p side

* INPUTS
* The step from one slot's input to the next takes 1 ns at the start of the
* slot, while both gates are open. The expressions name only single
* parameters, because arithmetic in braces inside a long B-source expression
* was substituted wrongly and shifted the sine by one slot.
bindex index 0 v = floor(time/{slot}) - 1 + min((time - floor(time/{slot})*{slot})/{rampin}, 1)
bdiff vdiff 0 v = time < {tsine} ? {vlow} + {vstep}*max(v(index), 0) :
+ {vpeak}*sin({omega}*(time - {tstart} + {jump}*max(v(index) - {nstatic}, 0)) + {phase0})
bvinp vinp_src 0 v = {vcom} + 0.5*v(vdiff)
bvinn vinn_src 0 v = {vcom} - 0.5*v(vdiff)
rip vinp_src vinp 2k
rin vinn_src vinn 2k

* CONTROLS
vhand hand 0 pulse({vddd} 0 {tcyc - 1n} {edge} 4n {slot - tcyc + 1n - edge - 4n} {slot})
vrst rst_src 0 pulse(0 {vddd} {tcyc} {edge} {edge} {tcyc - edge} {slot})
vpurge purge_src 0 pulse(0 {vddd} {tcyc} {edge} {edge} {tcyc - edge} {slot})
vsamp samp_src 0 pulse(0 {vddd} {2*tcyc} {edge} {edge} {2*tcyc - edge} {slot})
vdacen dac_en_src 0 pwl(0 0 3n 0 {3n + edge} {vddd} 20n {vddd} {20n + edge} 0)
xbrst rst_src 0 0 vddd vddd rst_top sky130_fd_sc_hd__buf_4
xbpurge purge_src 0 0 vddd vddd purge sky130_fd_sc_hd__buf_4
xbsamp samp_src 0 0 vddd vddd samp sky130_fd_sc_hd__buf_4
xbdac dac_en_src 0 0 vddd vddd dac_en sky130_fd_sc_hd__buf_4
xbhigh vddd 0 0 vddd vddd high sky130_fd_sc_hd__buf_2
xblow 0 0 0 vddd vddd low sky130_fd_sc_hd__buf_2

* FRONT END

xsampler vinp vinn topp topn vcom samp rst_top vdda 0 sampler
xdacp topp vinp vrefp vrefn vcom samp purge
+ dac_en dac_en dac_en dac_en dac_en dac_en dac_en dac_en dac_en
+ high high high high high high high high high vdda 0 cdac
xdacn topn vinn vrefp vrefn vcom samp purge
+ dac_en dac_en dac_en dac_en dac_en dac_en dac_en dac_en dac_en
+ low low low low low low low low low vdda 0 cdac

* COMPARATOR INPUT LOAD
* The core is held in precharge with its hold capacitors preset.
xcomparator topp topn vcom low low low high dec vdda 0 comparator_core
cdec dec 0 10f   $ controller input and wire estimate

* WIRE ESTIMATES
* As in the top level.
cwire_topp topp 0 6f
cwire_topn topn 0 6f
cwire_vinp vinp 0 20f
cwire_vinn vinn 0 20f
ccouple_vinp vinp topp 0.4f
ccouple_vinn vinn topn 0.4f
cwire_vrefp vrefp 0 60f
cwire_vrefn vrefn 0 60f
cwire_vcom vcom 0 80f
cwire_samp samp 0 20f
cwire_rst_top rst_top 0 20f
cwire_purge purge 0 20f

.control
set num_threads=1

* The charges must hold to a few parts in 1e5. The default reltol moved the
* hand-off charges by 0.06 % against a run at 1e-5, and bypass moved none of
* them by more than 0.03 fC.
* With the bootstrapped sampler the transient needed about 30 Newton iterations
* a time point and did not finish in 30 minutes. A 1e15 Ohm shunt on every node
* restores about 4 a point. At 0.6 V it leaks 0.6 fA, under 1 aC a sample.
option reltol=1e-4 klu bypass=1 rshunt=1e15
save time i(vsensep) i(vsensen) v(hand) v(samp) v(purge) v(dac_en) v(vinp_src) v(vinn_src) v(topp) v(topn)
tran 1n $&tstop_run 0 5n
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata front_end.txt i(vsensep) i(vsensen) v(hand) v(samp) v(purge) v(dac_en) v(vinp_src) v(vinn_src) v(topp) v(topn)
.endc

.end

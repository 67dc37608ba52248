.include sampler.spice
.include cdac.spice
.include comparator_core.spice

.subckt adc vinp vinn vrefp vrefn vcom clk_cmp samp rst_top purge refine coarse hold_rst
+ dac_en8 dac_en7 dac_en6 dac_en5 dac_en4 dac_en3 dac_en2 dac_en1 dac_en0
+ dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ dec vdda vssa

* FRONT END
xsampler vinp vinn topp topn vcom samp rst_top vdda vssa sampler

xdacp topp vinp vrefp vrefn vcom samp purge
+ dac_en8 dac_en7 dac_en6 dac_en5 dac_en4 dac_en3 dac_en2 dac_en1 dac_en0
+ dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 vdda vssa cdac
xdacn topn vinn vrefp vrefn vcom samp purge
+ dac_en8 dac_en7 dac_en6 dac_en5 dac_en4 dac_en3 dac_en2 dac_en1 dac_en0
+ dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 vdda vssa cdac

* COMPARATOR
xcomparator topp topn vcom clk_cmp refine coarse hold_rst dec vdda vssa comparator_core

* WIRE ESTIMATES
* top plates run about 150 um from the arrays to the comparator on metal 4
cwire_topp topp vssa 6f
cwire_topn topn vssa 6f
* inputs run to the tracking plates outside the top-plate wiring, shielded
cwire_vinp vinp vssa 20f
cwire_vinn vinn vssa 20f
ccouple_vinp vinp topp 0.4f
ccouple_vinn vinn topn 0.4f
* reference rails run along both arrays
cwire_vrefp vrefp vssa 60f
cwire_vrefn vrefn vssa 60f
cwire_vcom vcom vssa 80f
* control rails span both arrays
cwire_samp samp vssa 20f
cwire_rst_top rst_top vssa 20f
cwire_purge purge vssa 20f
cwire_clk_cmp clk_cmp vssa 10f
cwire_coarse coarse vssa 5f
cwire_dec dec vssa 5f
.ends adc

HEMQAD switch_r: on-resistance of every distinct switch size, gates fully on, passed voltage swept

* Each switch is drawn as its block draws it, and a 1 mV source holds its far terminal above the
* swept node. The worst figures at ss_cold read within 0.4 % of those with 0.1 mV.

vsupply vdd 0 {vdd}
vpass pass 0 0.9

* reference gate of qdac_core (precharge and reset)
xreference_n far_reference vdd pass 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreference_p far_reference 0 pass vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vreference far_reference pass 1m

* share gate of qdac_core (array shares and output share)
xarray_n far_array vdd pass 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarray_p far_array 0 pass vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
varray far_array pass 1m

* signal-side gate of biquad and the sampling gate of shbuf
xfilter_n far_filter vdd pass 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfilter_p far_filter 0 pass vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
vfilter far_filter pass 1m

* flip-around gate of shbuf, inside the hold loop
xloop_n far_loop vdd pass 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xloop_p far_loop 0 pass vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
vloop far_loop pass 1m

* bottom-plate switch of biquad and shbuf, to vcmi and the summing nodes
xvground far_vground vdd pass 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
vvground far_vground pass 1m

.dc vpass 0.45 1.2 0.01

.control
run
set wr_singlescale
set wr_vecnames
wrdata switch_r.dat i(vreference) i(varray) i(vfilter) i(vloop) i(vvground)
.endc
.end

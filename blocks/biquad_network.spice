* Switched-capacitor network of the Bessel biquad: both integrators' capacitors, the loop,
* forward and damping capacitors and their switches

.subckt biquad_network vdd vss sum1p sum1n v1p v1n sum2p sum2n outp outn vcm vcmi fa fb fab fbb fah fbh

* outer loop, output back to the first integrator (crossed for the sign)
* sets the DC gain to one, equal to half A times the share ratio with c9
xcl_p loop_top_p loop_bot_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcl_n loop_top_n loop_bot_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
* 5 kOhm at ss_cold
xsl1np outn fbh loop_top_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl1pp outn fbb loop_top_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl1nn outp fbh loop_top_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl1pn outp fbb loop_top_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2np loop_top_p fah vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2pp loop_top_p fab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2nn loop_top_n fah vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2pn loop_top_n fab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 kOhm at ss_cold
xsl3p loop_bot_p fb vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsl3n loop_bot_n fb vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsl4p loop_bot_p fa sum1p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsl4n loop_bot_n fa sum1n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* first integrator
* 2.57 pF, a = 0.0943 against the loop capacitor
xci1_p sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=35.68 l=35.68
xci1_n sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=35.68 l=35.68

* forward path, sampled in fa and dumped in fb
* 0.49 pF, b = 0.2464 scales v1 to the output swing
xcf_p fwd_top_p fwd_bot_p sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcf_n fwd_top_n fwd_bot_n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* 5 kOhm at ss_cold
xsf1np v1p fah fwd_top_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf1pp v1p fab fwd_top_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf1nn v1n fah fwd_top_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf1pn v1n fab fwd_top_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf2np fwd_top_p fbh vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf2pp fwd_top_p fbb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf2nn fwd_top_n fbh vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf2pn fwd_top_n fbb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 kOhm at ss_cold
xsf3p fwd_bot_p fa vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsf3n fwd_bot_n fa vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsf4p fwd_bot_p fb sum2p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsf4n fwd_bot_n fb sum2n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* damping, output sampled in fa and dumped in fb (crossed for the sign)
* 0.49 pF, e = 0.2464 sets the pole radius
xcd_p damp_top_p damp_bot_p sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcd_n damp_top_n damp_bot_n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* 5 kOhm at ss_cold
xsd1np outn fah damp_top_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd1pp outn fab damp_top_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd1nn outp fah damp_top_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd1pn outp fab damp_top_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd2np damp_top_p fbh vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd2pp damp_top_p fbb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd2nn damp_top_n fbh vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd2pn damp_top_n fbb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 kOhm at ss_cold
xsd3p damp_bot_p fa vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd3n damp_bot_n fa vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd4p damp_bot_p fb sum2p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd4n damp_bot_n fb sum2n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* second integrator
* 1.99 pF
xci2_p sum2p outp sky130_fd_pr__cap_mim_m3_1 w=31.38 l=31.38
xci2_n sum2n outn sky130_fd_pr__cap_mim_m3_1 w=31.38 l=31.38

* estimated wire loads
cw_loop_top_p loop_top_p vss 5f
cw_loop_top_n loop_top_n vss 5f
cw_loop_bot_p loop_bot_p vss 5f
cw_loop_bot_n loop_bot_n vss 5f
cw_fwd_top_p fwd_top_p vss 5f
cw_fwd_top_n fwd_top_n vss 5f
cw_fwd_bot_p fwd_bot_p vss 5f
cw_fwd_bot_n fwd_bot_n vss 5f
cw_damp_top_p damp_top_p vss 5f
cw_damp_top_n damp_top_n vss 5f
cw_damp_bot_p damp_bot_p vss 5f
cw_damp_bot_n damp_bot_n vss 5f
.ends biquad_network

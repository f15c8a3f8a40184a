* Switched-capacitor network of the Bessel biquad: both integrators' capacitors, the loop,
* forward and damping capacitors and their switches

* Every capacitor is a whole number of 10.81 um units, with its top plate (c0) on the
* summing-node side, away from the substrate.
.subckt biquad_network vdd vss sum1p sum1n v1p v1n sum2p sum2n outp outn vcm vcmi fa fb fab fbb fah fbh

* outer loop, output back to the first integrator (crossed for the sign)
* one unit, which sets the DC gain to one with half A's two units and their share ratio with c9
xcl_p0 loop_sum_p loop_in_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcl_n0 loop_sum_n loop_in_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
* 5 kOhm at ss_cold
xsl1np outn fbh loop_in_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl1pp outn fbb loop_in_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl1nn outp fbh loop_in_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl1pn outp fbb loop_in_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2np loop_in_p fah vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2pp loop_in_p fab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2nn loop_in_n fah vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2pn loop_in_n fab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 kOhm at ss_cold
xsl3p loop_sum_p fb vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsl3n loop_sum_n fb vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsl4p loop_sum_p fa sum1p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsl4n loop_sum_n fa sum1n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* first integrator
* 2.64 pF, eleven units, a = 1/11 against the loop capacitor
xci1_p0 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p1 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p2 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p3 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p4 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p5 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p6 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p7 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p8 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p9 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p10 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n0 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n1 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n2 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n3 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n4 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n5 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n6 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n7 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n8 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n9 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n10 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81

* forward path, sampled in fa and dumped in fb
* 0.48 pF, two units, b = 1/4 scales v1 to the output swing
xcf_p0 fwd_sum_p fwd_in_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcf_p1 fwd_sum_p fwd_in_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcf_n0 fwd_sum_n fwd_in_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcf_n1 fwd_sum_n fwd_in_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
* 5 kOhm at ss_cold
xsf1np v1p fah fwd_in_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf1pp v1p fab fwd_in_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf1nn v1n fah fwd_in_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf1pn v1n fab fwd_in_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf2np fwd_in_p fbh vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf2pp fwd_in_p fbb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf2nn fwd_in_n fbh vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf2pn fwd_in_n fbb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 kOhm at ss_cold
xsf3p fwd_sum_p fa vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsf3n fwd_sum_n fa vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsf4p fwd_sum_p fb sum2p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsf4n fwd_sum_n fb sum2n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* damping, output sampled in fa and dumped in fb (crossed for the sign)
* 0.48 pF, two units, e = 1/4 sets the pole radius
xcd_p0 damp_sum_p damp_in_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcd_p1 damp_sum_p damp_in_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcd_n0 damp_sum_n damp_in_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcd_n1 damp_sum_n damp_in_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
* 5 kOhm at ss_cold
xsd1np outn fah damp_in_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd1pp outn fab damp_in_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd1nn outp fah damp_in_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd1pn outp fab damp_in_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd2np damp_in_p fbh vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd2pp damp_in_p fbb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd2nn damp_in_n fbh vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd2pn damp_in_n fbb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 kOhm at ss_cold
xsd3p damp_sum_p fa vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd3n damp_sum_n fa vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd4p damp_sum_p fb sum2p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsd4n damp_sum_n fb sum2n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* second integrator
* 1.92 pF, eight units
xci2_p0 sum2p outp sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci2_p1 sum2p outp sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci2_p2 sum2p outp sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci2_p3 sum2p outp sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci2_p4 sum2p outp sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci2_p5 sum2p outp sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci2_p6 sum2p outp sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci2_p7 sum2p outp sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci2_n0 sum2n outn sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci2_n1 sum2n outn sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci2_n2 sum2n outn sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci2_n3 sum2n outn sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci2_n4 sum2n outn sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci2_n5 sum2n outn sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci2_n6 sum2n outn sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci2_n7 sum2n outn sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
.ends biquad_network

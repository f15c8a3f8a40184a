* Switched-capacitor Bessel biquad, 30 kHz at 2 MHz, with a split charge-sharing input

* Charge-sharing input, both halves, also the load of the core's own bench
.subckt biquad_input vdd vss inp inn sum1p sum1n vcm vcmi q0 q2 q0b q1b q2b q3b q0h q1h q2h q3h fb

* Both input halves share with c9 in q1. Half A dumps in q2 and half B in q0,
* so each word reaches the first integrator twice. A dumping half takes its
* top plate to vcm and its bottom plate from vcmi to the summing node, so only
* differential charge moves and the summing nodes are pulled to vcmi.

* input half A
* 0.49 pF, half of the 1 pF input
xca_p a_top_p a_bot_p sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xca_n a_top_n a_bot_n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* 5 kOhm at ss_cold
xsa1np inp q1h a_top_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1pp inp q1b a_top_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1nn inn q1h a_top_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1pn inn q1b a_top_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2np a_top_p q2h vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2pp a_top_p q2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2nn a_top_n q2h vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2pn a_top_n q2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 kOhm at ss_cold
xsa3p a_bot_p fb vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa3n a_bot_n fb vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa4p a_bot_p q2 sum1p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa4n a_bot_n q2 sum1n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* input half B
* 0.49 pF, half of the 1 pF input
xcb_p b_top_p b_bot_p sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcb_n b_top_n b_bot_n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* 5 kOhm at ss_cold
xsb1np inp q1h b_top_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb1pp inp q1b b_top_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb1nn inn q1h b_top_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb1pn inn q1b b_top_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2np b_top_p q0h vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2pp b_top_p q0b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2nn b_top_n q0h vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2pn b_top_n q0b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 kOhm at ss_cold
xsb3p b_bot_p fb vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsb3n b_bot_n fb vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsb4p b_bot_p q0 sum1p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsb4n b_bot_n q0 sum1n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* input nodes at vcm outside q1
* Between shares inp and inn float on the core's output lines, which couple
* 0.4 fF to c9. c9's precharge and its share with c8 then left a charge there
* that depended on the next word's bits and entered the next share. A gate to
* vcm in every other quarter takes it, and the node's own charge at the share
* is then the same each word.
xrq2np inp q2h vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrq2pp inp q2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrq2nn inn q2h vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrq2pn inn q2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrq3np inp q3h vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrq3pp inp q3b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrq3nn inn q3h vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrq3pn inn q3b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrq0np inp q0h vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrq0pp inp q0b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrq0nn inn q0h vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrq0pn inn q0b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cw_a_top_p a_top_p vss 5f
cw_a_top_n a_top_n vss 5f
cw_a_bot_p a_bot_p vss 5f
cw_a_bot_n a_bot_n vss 5f
cw_b_top_p b_top_p vss 5f
cw_b_top_n b_top_n vss 5f
cw_b_bot_p b_bot_p vss 5f
cw_b_bot_n b_bot_n vss 5f

.ends biquad_input

.subckt biquad vdd vss inp inn outp outn vcm vcmi ib1 ib2 q0 q1 q2 q3 q0b q1b q2b q3b fa fb fab fbb q0h q1h q2h q3h fah fbh

* outp/outn are valid (held) in q0 and q2, and move in q1 and q3

* split charge-sharing input
xinput vdd vss inp inn sum1p sum1n vcm vcmi q0 q2 q0b q1b q2b q3b q0h q1h q2h q3h fb biquad_input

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
xamp1 vdd vss sum1n sum1p v1p v1n vcm ib1 fa fb fab fbb ota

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
xamp2 vdd vss sum2n sum2p outp outn vcm ib2 fa fb fab fbb ota

* estimated wire loads
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_loop_top_p loop_top_p vss 5f
cw_loop_top_n loop_top_n vss 5f
cw_loop_bot_p loop_bot_p vss 5f
cw_loop_bot_n loop_bot_n vss 5f
cw_sum1p sum1p vss 10f
cw_sum1n sum1n vss 10f
cw_v1p v1p vss 15f
cw_v1n v1n vss 15f
cw_fwd_top_p fwd_top_p vss 5f
cw_fwd_top_n fwd_top_n vss 5f
cw_fwd_bot_p fwd_bot_p vss 5f
cw_fwd_bot_n fwd_bot_n vss 5f
cw_damp_top_p damp_top_p vss 5f
cw_damp_top_n damp_top_n vss 5f
cw_damp_bot_p damp_bot_p vss 5f
cw_damp_bot_n damp_bot_n vss 5f
cw_sum2p sum2p vss 10f
cw_sum2n sum2n vss 10f
cw_outp outp vss 20f
cw_outn outn vss 20f
.ends biquad

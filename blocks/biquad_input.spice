* Split charge-sharing input of the Bessel biquad, both halves, also the load of the core's own bench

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

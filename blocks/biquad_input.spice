* Split charge-sharing input of the Bessel biquad, both halves, also the load of the core's own bench

* The halves are two units each of the filter's 10.81 um unit, top plates (c0) on the
* summing-node side.
.subckt biquad_input vdd vss inp inn sum1p sum1n vcm vcmi q0 q2 q0b q1b q2b q3b q0h q1h q2h q3h fb

* Both input halves share with c9 in q1. Half A dumps in q2 and half B in q0,
* so each word reaches the first integrator twice. A dumping half takes its
* input side (the MIM's bottom plate) to vcm and its summing side (the top
* plate) from vcmi to the summing node, so only differential charge moves and
* the summing nodes are pulled to vcmi.

* input half A
* 0.48 pF, two units, half of the 1 pF input
xca_p0 a_sum_p a_in_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xca_p1 a_sum_p a_in_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xca_n0 a_sum_n a_in_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xca_n1 a_sum_n a_in_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
* 5 kOhm at ss_cold
xsa1np inp q1h a_in_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1pp inp q1b a_in_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1nn inn q1h a_in_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1pn inn q1b a_in_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2np a_in_p q2h vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2pp a_in_p q2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2nn a_in_n q2h vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2pn a_in_n q2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 kOhm at ss_cold
xsa3p a_sum_p fb vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa3n a_sum_n fb vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa4p a_sum_p q2 sum1p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa4n a_sum_n q2 sum1n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* input half B
* 0.48 pF, two units, half of the 1 pF input
xcb_p0 b_sum_p b_in_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcb_p1 b_sum_p b_in_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcb_n0 b_sum_n b_in_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcb_n1 b_sum_n b_in_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
* 5 kOhm at ss_cold
xsb1np inp q1h b_in_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb1pp inp q1b b_in_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb1nn inn q1h b_in_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb1pn inn q1b b_in_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2np b_in_p q0h vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2pp b_in_p q0b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2nn b_in_n q0h vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2pn b_in_n q0b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 kOhm at ss_cold
xsb3p b_sum_p fb vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsb3n b_sum_n fb vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsb4p b_sum_p q0 sum1p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsb4n b_sum_n q0 sum1n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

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
.ends biquad_input

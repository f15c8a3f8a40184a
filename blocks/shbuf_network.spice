* Switched-capacitor network of the flip-around hold buffer: both capacitor pairs and their switches

* The hold capacitors are the array's 22 um unit, top plates (c0) on the summing-node side.
.subckt shbuf_network vdd vss inp inn sump sumn outp outn vcmi q0 q1 q2 q3 q0b q1b q2b q3b q0h q1h q2h q3h

* Pair 1 samples in q0 and holds in q1 and q2, pair 2 samples in q2 and holds
* in q3 and q0, so outp/outn change at the start of q1 and q3. Each hold is
* made of two parallel switches, one per quarter, so the loop opens for the
* 2 ns gap in the middle of the hold.

* pair 1
* 0.98 pF per side for kT/C
xch1_p h1_sum_p h1_in_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xch1_n h1_sum_n h1_in_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 5 kOhm at ss_cold
xs1snp inp q0h h1_in_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1spp inp q0b h1_in_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1snn inn q0h h1_in_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1spn inn q0b h1_in_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 kOhm at ss_cold
xs1bp h1_sum_p q0 vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1bn h1_sum_n q0 vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 2 kOhm at ss_cold, inside the loop
xs1anp h1_in_p q1h outp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1app h1_in_p q1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1ann h1_in_n q1h outn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1apn h1_in_n q1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1cnp h1_in_p q2h outp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1cpp h1_in_p q2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1cnn h1_in_n q2h outn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs1cpn h1_in_n q2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 2 kOhm at ss_cold, inside the loop
xs1dp h1_sum_p q1 sump vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1dn h1_sum_n q1 sumn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1ep h1_sum_p q2 sump vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1en h1_sum_n q2 sumn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* pair 2
* 0.98 pF per side for kT/C
xch2_p h2_sum_p h2_in_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xch2_n h2_sum_n h2_in_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 5 kOhm at ss_cold
xs2snp inp q2h h2_in_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2spp inp q2b h2_in_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2snn inn q2h h2_in_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2spn inn q2b h2_in_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 kOhm at ss_cold
xs2bp h2_sum_p q2 vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2bn h2_sum_n q2 vcmi vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 2 kOhm at ss_cold, inside the loop
xs2anp h2_in_p q3h outp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2app h2_in_p q3b outp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2ann h2_in_n q3h outn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2apn h2_in_n q3b outn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2cnp h2_in_p q0h outp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2cpp h2_in_p q0b outp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2cnn h2_in_n q0h outn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xs2cpn h2_in_n q0b outn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 2 kOhm at ss_cold, inside the loop
xs2dp h2_sum_p q3 sump vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2dn h2_sum_n q3 sumn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2ep h2_sum_p q0 sump vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2en h2_sum_n q0 sumn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends shbuf_network

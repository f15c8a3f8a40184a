* qdac_core: two eleven-capacitor charge-bisection chains and their switches
.subckt qdac_core vdd vss refp refn outp outn q0b q1b q2b q3b q0h q1h q2h q3h rst rstb hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9

* P reset capacitor
* The spare precharge gate and the dummy share gate are held off, so cr
* carries the same four switch terminals as every other node.
xcpr pr vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xresetpn pr rst refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, resets cr
xresetpp pr rstb refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference size, keeps cr alike
xsparepn pr vss refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held off, keeps cr alike
xsparepp pr vdd refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held off, keeps cr alike
xdummypn refn vss pr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held off, keeps cr alike
xdummypp refn vdd pr vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ held off, keeps cr alike

* P bit 0
xcp0 p0 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighp0n p0 hi0 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xhighp0p p0 hib0 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xlowp0n p0 lo0 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xlowp0p p0 lob0 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xsharep0n pr q3h p0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharep0p pr q3b p0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* P bit 1
xcp1 p1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighp1n p1 hi1 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xhighp1p p1 hib1 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xlowp1n p1 lo1 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xlowp1p p1 lob1 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xsharep1n p0 q0h p1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharep1p p0 q0b p1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* P bit 2
xcp2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighp2n p2 hi2 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xhighp2p p2 hib2 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xlowp2n p2 lo2 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xlowp2p p2 lob2 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xsharep2n p1 q1h p2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharep2p p1 q1b p2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* P bit 3
xcp3 p3 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighp3n p3 hi3 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xhighp3p p3 hib3 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xlowp3n p3 lo3 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xlowp3p p3 lob3 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xsharep3n p2 q2h p3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharep3p p2 q2b p3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* P bit 4
xcp4 p4 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighp4n p4 hi4 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xhighp4p p4 hib4 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xlowp4n p4 lo4 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xlowp4p p4 lob4 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xsharep4n p3 q3h p4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharep4p p3 q3b p4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* P bit 5
xcp5 p5 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighp5n p5 hi5 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xhighp5p p5 hib5 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xlowp5n p5 lo5 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xlowp5p p5 lob5 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xsharep5n p4 q0h p5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharep5p p4 q0b p5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* P bit 6
xcp6 p6 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighp6n p6 hi6 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xhighp6p p6 hib6 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xlowp6n p6 lo6 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xlowp6p p6 lob6 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xsharep6n p5 q1h p6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharep6p p5 q1b p6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* P bit 7
xcp7 p7 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighp7n p7 hi7 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xhighp7p p7 hib7 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xlowp7n p7 lo7 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xlowp7p p7 lob7 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xsharep7n p6 q2h p7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharep7p p6 q2b p7 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* P bit 8
xcp8 p8 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighp8n p8 hi8 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xhighp8p p8 hib8 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xlowp8n p8 lo8 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xlowp8p p8 lob8 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xsharep8n p7 q3h p8 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharep8p p7 q3b p8 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* P bit 9
xcp9 p9 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighp9n p9 hi9 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xhighp9p p9 hib9 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xlowp9n p9 lo9 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xlowp9p p9 lob9 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xsharep9n p8 q0h p9 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharep9p p8 q0b p9 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* P output share
xoutputpn p9 q1h outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xoutputpp p9 q1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* N reset capacitor
* The spare precharge gate and the dummy share gate are held off, so cr
* carries the same four switch terminals as every other node.
xcnr nr vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xresetnn nr rst refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, resets cr
xresetnp nr rstb refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference size, keeps cr alike
xsparenn nr vss refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held off, keeps cr alike
xsparenp nr vdd refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held off, keeps cr alike
xdummynn refn vss nr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held off, keeps cr alike
xdummynp refn vdd nr vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ held off, keeps cr alike

* N bit 0
xcn0 n0 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighn0n n0 hi0 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xhighn0p n0 hib0 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xlown0n n0 lo0 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xlown0p n0 lob0 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xsharen0n nr q3h n0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharen0p nr q3b n0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* N bit 1
xcn1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighn1n n1 hi1 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xhighn1p n1 hib1 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xlown1n n1 lo1 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xlown1p n1 lob1 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xsharen1n n0 q0h n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharen1p n0 q0b n1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* N bit 2
xcn2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighn2n n2 hi2 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xhighn2p n2 hib2 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xlown2n n2 lo2 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xlown2p n2 lob2 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xsharen2n n1 q1h n2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharen2p n1 q1b n2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* N bit 3
xcn3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighn3n n3 hi3 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xhighn3p n3 hib3 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xlown3n n3 lo3 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xlown3p n3 lob3 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xsharen3n n2 q2h n3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharen3p n2 q2b n3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* N bit 4
xcn4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighn4n n4 hi4 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xhighn4p n4 hib4 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xlown4n n4 lo4 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xlown4p n4 lob4 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xsharen4n n3 q3h n4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharen4p n3 q3b n4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* N bit 5
xcn5 n5 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighn5n n5 hi5 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xhighn5p n5 hib5 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xlown5n n5 lo5 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xlown5p n5 lob5 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xsharen5n n4 q0h n5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharen5p n4 q0b n5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* N bit 6
xcn6 n6 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighn6n n6 hi6 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xhighn6p n6 hib6 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xlown6n n6 lo6 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xlown6p n6 lob6 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xsharen6n n5 q1h n6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharen6p n5 q1b n6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* N bit 7
xcn7 n7 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighn7n n7 hi7 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xhighn7p n7 hib7 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xlown7n n7 lo7 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xlown7p n7 lob7 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xsharen7n n6 q2h n7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharen7p n6 q2b n7 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* N bit 8
xcn8 n8 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighn8n n8 hi8 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xhighn8p n8 hib8 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xlown8n n8 lo8 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xlown8p n8 lob8 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xsharen8n n7 q3h n8 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharen8p n7 q3b n8 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* N bit 9
xcn9 n9 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF unit
xhighn9n n9 hi9 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes refn, 8.2 kOhm ss_cold
xhighn9p n9 hib9 refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the refp pfet, the nfet passes refn
xlown9n n9 lo9 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, the pfet passes refp
xlown9p n9 lob9 refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes refp, 9.2 kOhm ss_cold
xsharen9n n8 q0h n9 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xsharen9p n8 q0b n9 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

* N output share
xoutputnn n9 q1h outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 kOhm worst, ss_cold
xoutputnp n9 q1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for hole mobility

.ends qdac_core

* qdac_drv: precharge and reset gating of the array switches
.subckt qdac_drv vdd vss q0 q1 q2 q3 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 rst rstb hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9

* Precharge windows
* Capacitor ck precharges in quarter (k+2) mod 4 alone, though s[k] holds
* from (k+1) mod 4. A precharge step couples about 0.5 fF into each
* neighbouring node. In (k+1) mod 4 the next node shares with the one after
* it and carried the kick to the output. In (k+2) mod 4 that node idles until
* its own precharge overwrites the kick, and only the earlier pair, which
* reaches the output at a quarter of the weight, takes one. A quarter is
* still some 20 time constants of the precharge switch and its node.

* Bit gating
* Each hi, lo, hib and lob line carries two switch gates (under 10 fF) and
* 75 to 130 fF of shielded wire in the drawn core, which unit cells still
* switch well inside the quarter gaps.
xhib0 s0 q2 vss vss vdd vdd hib0 sky130_fd_sc_hd__nand2_1
xhi0 hib0 vss vss vdd vdd hi0 sky130_fd_sc_hd__inv_1
xlob0 s0 q2 vss vss vdd vdd lob0 sky130_fd_sc_hd__nand2b_1
xlo0 lob0 vss vss vdd vdd lo0 sky130_fd_sc_hd__inv_1
xhib1 s1 q3 vss vss vdd vdd hib1 sky130_fd_sc_hd__nand2_1
xhi1 hib1 vss vss vdd vdd hi1 sky130_fd_sc_hd__inv_1
xlob1 s1 q3 vss vss vdd vdd lob1 sky130_fd_sc_hd__nand2b_1
xlo1 lob1 vss vss vdd vdd lo1 sky130_fd_sc_hd__inv_1
xhib2 s2 q0 vss vss vdd vdd hib2 sky130_fd_sc_hd__nand2_1
xhi2 hib2 vss vss vdd vdd hi2 sky130_fd_sc_hd__inv_1
xlob2 s2 q0 vss vss vdd vdd lob2 sky130_fd_sc_hd__nand2b_1
xlo2 lob2 vss vss vdd vdd lo2 sky130_fd_sc_hd__inv_1
xhib3 s3 q1 vss vss vdd vdd hib3 sky130_fd_sc_hd__nand2_1
xhi3 hib3 vss vss vdd vdd hi3 sky130_fd_sc_hd__inv_1
xlob3 s3 q1 vss vss vdd vdd lob3 sky130_fd_sc_hd__nand2b_1
xlo3 lob3 vss vss vdd vdd lo3 sky130_fd_sc_hd__inv_1
xhib4 s4 q2 vss vss vdd vdd hib4 sky130_fd_sc_hd__nand2_1
xhi4 hib4 vss vss vdd vdd hi4 sky130_fd_sc_hd__inv_1
xlob4 s4 q2 vss vss vdd vdd lob4 sky130_fd_sc_hd__nand2b_1
xlo4 lob4 vss vss vdd vdd lo4 sky130_fd_sc_hd__inv_1
xhib5 s5 q3 vss vss vdd vdd hib5 sky130_fd_sc_hd__nand2_1
xhi5 hib5 vss vss vdd vdd hi5 sky130_fd_sc_hd__inv_1
xlob5 s5 q3 vss vss vdd vdd lob5 sky130_fd_sc_hd__nand2b_1
xlo5 lob5 vss vss vdd vdd lo5 sky130_fd_sc_hd__inv_1
xhib6 s6 q0 vss vss vdd vdd hib6 sky130_fd_sc_hd__nand2_1
xhi6 hib6 vss vss vdd vdd hi6 sky130_fd_sc_hd__inv_1
xlob6 s6 q0 vss vss vdd vdd lob6 sky130_fd_sc_hd__nand2b_1
xlo6 lob6 vss vss vdd vdd lo6 sky130_fd_sc_hd__inv_1
xhib7 s7 q1 vss vss vdd vdd hib7 sky130_fd_sc_hd__nand2_1
xhi7 hib7 vss vss vdd vdd hi7 sky130_fd_sc_hd__inv_1
xlob7 s7 q1 vss vss vdd vdd lob7 sky130_fd_sc_hd__nand2b_1
xlo7 lob7 vss vss vdd vdd lo7 sky130_fd_sc_hd__inv_1
xhib8 s8 q2 vss vss vdd vdd hib8 sky130_fd_sc_hd__nand2_1
xhi8 hib8 vss vss vdd vdd hi8 sky130_fd_sc_hd__inv_1
xlob8 s8 q2 vss vss vdd vdd lob8 sky130_fd_sc_hd__nand2b_1
xlo8 lob8 vss vss vdd vdd lo8 sky130_fd_sc_hd__inv_1
xhib9 s9 q3 vss vss vdd vdd hib9 sky130_fd_sc_hd__nand2_1
xhi9 hib9 vss vss vdd vdd hi9 sky130_fd_sc_hd__inv_1
xlob9 s9 q3 vss vss vdd vdd lob9 sky130_fd_sc_hd__nand2b_1
xlo9 lob9 vss vss vdd vdd lo9 sky130_fd_sc_hd__inv_1

* Reset of cr
* cr is reset in q1 and q2 and idles in q0, when c0 and c1 share. rstb rises
* through the series pfets of the nor2_1, so the drawn core keeps wide gaps
* between the rst and rstb lines and their shields.
xrstb q1 q2 vss vss vdd vdd rstb sky130_fd_sc_hd__nor2_1
xrst rstb vss vss vdd vdd rst sky130_fd_sc_hd__inv_1

.ends qdac_drv

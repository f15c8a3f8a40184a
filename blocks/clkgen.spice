* clkgen: four-phase non-overlapping clocks from clk1 and clk2
.subckt clkgen vdd vss clk1 clk2 q0 q1 q2 q3 q0b q1b q2b q3b fa fb fab fbb q0h q1h q2h q3h fah fbh

* Johnson state
* A takes clk1 on falling clk2 and B takes A on rising clk2, so (A, B) steps
* 00, 10, 11, 01 through q0 to q3 and is right again one period after power-up.
xclk2n clk2 vss vss vdd vdd clk2n sky130_fd_sc_hd__inv_1
xstatea clk2n clk1 vss vss vdd vdd a ab sky130_fd_sc_hd__dfxbp_1
xstateb clk2 a vss vss vdd vdd b bb sky130_fd_sc_hd__dfxbp_1

* Quarter decode
* One state bit moves per quarter, so these gates never glitch.
xdecode0 ab bb vss vss vdd vdd dec0 sky130_fd_sc_hd__and2_1
xdecode1 a bb vss vss vdd vdd dec1 sky130_fd_sc_hd__and2_1
xdecode2 a b vss vss vdd vdd dec2 sky130_fd_sc_hd__and2_1
xdecode3 ab b vss vss vdd vdd dec3 sky130_fd_sc_hd__and2_1

* Non-overlap
* Phase i waits until both switch lines of phase i-1 are low and high, then
* eight delay cells more. The gap must stay above 2 ns at ff_hot, and it must
* also cover the extra delay of the hi, lo and rst gating in qdac_drv.
xoff3 q3h q3b vss vss vdd vdd off3 sky130_fd_sc_hd__and2b_1
xdelay3_1 off3 vss vss vdd vdd off3_1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay3_2 off3_1 vss vss vdd vdd off3_2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay3_3 off3_2 vss vss vdd vdd off3_3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay3_4 off3_3 vss vss vdd vdd off3_4 sky130_fd_sc_hd__dlygate4sd3_1
xdelay3_5 off3_4 vss vss vdd vdd off3_5 sky130_fd_sc_hd__dlygate4sd3_1
xdelay3_6 off3_5 vss vss vdd vdd off3_6 sky130_fd_sc_hd__dlygate4sd3_1
xdelay3_7 off3_6 vss vss vdd vdd off3_7 sky130_fd_sc_hd__dlygate4sd3_1
xdelay3_8 off3_7 vss vss vdd vdd off3_8 sky130_fd_sc_hd__dlygate4sd3_1
xenable0 dec0 off3_8 vss vss vdd vdd n0 sky130_fd_sc_hd__nand2_2
xoff0 q0h q0b vss vss vdd vdd off0 sky130_fd_sc_hd__and2b_1
xdelay0_1 off0 vss vss vdd vdd off0_1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay0_2 off0_1 vss vss vdd vdd off0_2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay0_3 off0_2 vss vss vdd vdd off0_3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay0_4 off0_3 vss vss vdd vdd off0_4 sky130_fd_sc_hd__dlygate4sd3_1
xdelay0_5 off0_4 vss vss vdd vdd off0_5 sky130_fd_sc_hd__dlygate4sd3_1
xdelay0_6 off0_5 vss vss vdd vdd off0_6 sky130_fd_sc_hd__dlygate4sd3_1
xdelay0_7 off0_6 vss vss vdd vdd off0_7 sky130_fd_sc_hd__dlygate4sd3_1
xdelay0_8 off0_7 vss vss vdd vdd off0_8 sky130_fd_sc_hd__dlygate4sd3_1
xenable1 dec1 off0_8 vss vss vdd vdd n1 sky130_fd_sc_hd__nand2_2
xoff1 q1h q1b vss vss vdd vdd off1 sky130_fd_sc_hd__and2b_1
xdelay1_1 off1 vss vss vdd vdd off1_1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay1_2 off1_1 vss vss vdd vdd off1_2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay1_3 off1_2 vss vss vdd vdd off1_3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay1_4 off1_3 vss vss vdd vdd off1_4 sky130_fd_sc_hd__dlygate4sd3_1
xdelay1_5 off1_4 vss vss vdd vdd off1_5 sky130_fd_sc_hd__dlygate4sd3_1
xdelay1_6 off1_5 vss vss vdd vdd off1_6 sky130_fd_sc_hd__dlygate4sd3_1
xdelay1_7 off1_6 vss vss vdd vdd off1_7 sky130_fd_sc_hd__dlygate4sd3_1
xdelay1_8 off1_7 vss vss vdd vdd off1_8 sky130_fd_sc_hd__dlygate4sd3_1
xenable2 dec2 off1_8 vss vss vdd vdd n2 sky130_fd_sc_hd__nand2_2
xoff2 q2h q2b vss vss vdd vdd off2 sky130_fd_sc_hd__and2b_1
xdelay2_1 off2 vss vss vdd vdd off2_1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2_2 off2_1 vss vss vdd vdd off2_2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2_3 off2_2 vss vss vdd vdd off2_3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2_4 off2_3 vss vss vdd vdd off2_4 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2_5 off2_4 vss vss vdd vdd off2_5 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2_6 off2_5 vss vss vdd vdd off2_6 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2_7 off2_6 vss vss vdd vdd off2_7 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2_8 off2_7 vss vss vdd vdd off2_8 sky130_fd_sc_hd__dlygate4sd3_1
xenable3 dec3 off2_8 vss vss vdd vdd n3 sky130_fd_sc_hd__nand2_2

* Filter phases
xfa n0 n2 vss vss vdd vdd nfa sky130_fd_sc_hd__and2_2
xfb n1 n3 vss vss vdd vdd nfb sky130_fd_sc_hd__and2_2

* Line drivers
* Each line is sized for 0.5 pF, which is 40 switch gates of 10 fF plus
* 0.1 pF of wire.
xq0drive n0 vss vss vdd vdd q0 sky130_fd_sc_hd__clkinv_8
xq0hdrive n0 vss vss vdd vdd q0h sky130_fd_sc_hd__clkinv_8
xq0bdrive n0 vss vss vdd vdd q0b sky130_fd_sc_hd__clkbuf_8
xq1drive n1 vss vss vdd vdd q1 sky130_fd_sc_hd__clkinv_8
xq1hdrive n1 vss vss vdd vdd q1h sky130_fd_sc_hd__clkinv_8
xq1bdrive n1 vss vss vdd vdd q1b sky130_fd_sc_hd__clkbuf_8
xq2drive n2 vss vss vdd vdd q2 sky130_fd_sc_hd__clkinv_8
xq2hdrive n2 vss vss vdd vdd q2h sky130_fd_sc_hd__clkinv_8
xq2bdrive n2 vss vss vdd vdd q2b sky130_fd_sc_hd__clkbuf_8
xq3drive n3 vss vss vdd vdd q3 sky130_fd_sc_hd__clkinv_8
xq3hdrive n3 vss vss vdd vdd q3h sky130_fd_sc_hd__clkinv_8
xq3bdrive n3 vss vss vdd vdd q3b sky130_fd_sc_hd__clkbuf_8
xfadrive nfa vss vss vdd vdd fa sky130_fd_sc_hd__clkinv_8
xfahdrive nfa vss vss vdd vdd fah sky130_fd_sc_hd__clkinv_8
xfabdrive nfa vss vss vdd vdd fab sky130_fd_sc_hd__clkbuf_8
xfbdrive nfb vss vss vdd vdd fb sky130_fd_sc_hd__clkinv_8
xfbhdrive nfb vss vss vdd vdd fbh sky130_fd_sc_hd__clkinv_8
xfbbdrive nfb vss vss vdd vdd fbb sky130_fd_sc_hd__clkbuf_8

.ends clkgen

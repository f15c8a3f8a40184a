* clkgen: four-phase non-overlapping clocks from clk1 and clk2
.subckt clkgen vdd vss clk1 clk2 q0 q1 q2 q3 q0b q1b q2b q3b fa fb fab fbb q0h q1h q2h q3h fah fbh

* clk2 buffer
xclk2_n_n clk2_n clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, eight gates
xclk2_n_p clk2_n clk2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xclk2_p_n clk2_p clk2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, eight gates
xclk2_p_p clk2_p clk2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* Johnson state
* A takes clk1 on falling clk2 and B takes A on rising clk2, so (A, B) steps
* 00, 10, 11, 01 through q0 to q3 and is right again one period after power-up.
* Each is a static master-slave flip-flop of transmission gates and inverters.
* The decode takes both outputs from inverters, because a loaded slave node
* shares enough charge back through the pass gate to flip the master.

* flip-flop A, master open while clk2 is high
xa_sample_n clk1 clk2_p a_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xa_sample_p clk1 clk2_n a_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xa_master_n a_master_b a_master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ writes the slave node through its gate
xa_master_p a_master_b a_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
xa_keep_n a_keep a_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xa_keep_p a_keep a_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xa_hold_n a_keep clk2_n a_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xa_hold_p a_keep clk2_p a_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xa_pass_n a_master_b clk2_n a_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xa_pass_p a_master_b clk2_p a_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xa_out_n a a_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, four gates
xa_out_p a a_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xa_slave_keep_n ab a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper and two gates
xa_slave_keep_p ab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xa_slave_hold_n ab clk2_p a_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xa_slave_hold_p ab clk2_n a_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* flip-flop B, master open while clk2 is low
xb_sample_n a clk2_n b_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xb_sample_p a clk2_p b_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xb_master_n b_master_b b_master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ writes the slave node through its gate
xb_master_p b_master_b b_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
xb_keep_n b_keep b_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xb_keep_p b_keep b_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper
xb_hold_n b_keep clk2_p b_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xb_hold_p b_keep clk2_n b_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xb_pass_n b_master_b clk2_p b_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xb_pass_p b_master_b clk2_n b_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xb_out_n b b_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, four gates
xb_out_p b b_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xb_slave_keep_n bb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper and two gates
xb_slave_keep_p bb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xb_slave_hold_n bb clk2_n b_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xb_slave_hold_p bb clk2_p b_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Storage capacitors on the flip-flops' four storage nodes. A node alone holds about 5 fF of gate
* and junction, so over a time step of 0.1 to 0.2 ns its capacitance ties it to its last value less
* than its inverter and keeper do, and at ff_hot the chain's transient once found the other state of
* B's master with both of its input gates off. About 38 fF (4 x 4 um MIM) keeps each node to its last
* value within a step. The slave's capacitor dips the master's output by 0.3 V when the pass gate
* opens, against about 0.1 V without it, well short of the keeper's threshold; each flip-flop is
* slower by well under 1 ns of its 250 ns quarter.
xcs_a_master a_master vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcs_a_slave a_slave vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcs_b_master b_master vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcs_b_slave b_slave vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Quarter enables
* A quarter starts once its state bits agree and the quarter before is done.
* done rises two long inverters after that quarter's complement line, the last
* of its lines to turn off, passes mid-rail. This delay is the gap, and it also
* has to cover the three kit gates between the q lines and the hi, lo and rst
* lines of qdac_drv.

* q0
xq0_enable_1 q0_on_b ab q0_stack_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xq0_enable_2 q0_stack_1 bb q0_stack_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xq0_enable_3 q0_stack_2 q3_done vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xq0_enable_4 q0_on_b ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two line drivers and a gate
xq0_enable_5 q0_on_b bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two line drivers and a gate
xq0_enable_6 q0_on_b q3_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two line drivers and a gate
xq0_on_n q0_on q0_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement driver and a gate
xq0_on_p q0_on q0_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
xq0_wait_n q0_wait q0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
xq0_wait_p q0_wait q0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
xq0_done_n q0_done q0_wait vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
xq0_done_p q0_done q0_wait vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap

* q1
xq1_enable_1 q1_on_b a q1_stack_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xq1_enable_2 q1_stack_1 bb q1_stack_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xq1_enable_3 q1_stack_2 q0_done vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xq1_enable_4 q1_on_b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two line drivers and a gate
xq1_enable_5 q1_on_b bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two line drivers and a gate
xq1_enable_6 q1_on_b q0_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two line drivers and a gate
xq1_on_n q1_on q1_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement driver and a gate
xq1_on_p q1_on q1_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
xq1_wait_n q1_wait q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
xq1_wait_p q1_wait q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
xq1_done_n q1_done q1_wait vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
xq1_done_p q1_done q1_wait vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap

* q2
xq2_enable_1 q2_on_b a q2_stack_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xq2_enable_2 q2_stack_1 b q2_stack_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xq2_enable_3 q2_stack_2 q1_done vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xq2_enable_4 q2_on_b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two line drivers and a gate
xq2_enable_5 q2_on_b b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two line drivers and a gate
xq2_enable_6 q2_on_b q1_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two line drivers and a gate
xq2_on_n q2_on q2_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement driver and a gate
xq2_on_p q2_on q2_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
xq2_wait_n q2_wait q2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
xq2_wait_p q2_wait q2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
xq2_done_n q2_done q2_wait vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
xq2_done_p q2_done q2_wait vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap

* q3
xq3_enable_1 q3_on_b ab q3_stack_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xq3_enable_2 q3_stack_1 b q3_stack_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xq3_enable_3 q3_stack_2 q2_done vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xq3_enable_4 q3_on_b ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two line drivers and a gate
xq3_enable_5 q3_on_b b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two line drivers and a gate
xq3_enable_6 q3_on_b q2_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two line drivers and a gate
xq3_on_n q3_on q3_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement driver and a gate
xq3_on_p q3_on q3_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
xq3_wait_n q3_wait q3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
xq3_wait_p q3_wait q3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
xq3_done_n q3_done q3_wait vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap
xq3_done_p q3_done q3_wait vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the gap

* Filter phases
* fa = q0 or q2 and fb = q1 or q3, taken from both polarities of the enables.

* fa
xfa_on_1 fa_on q0_on_b fa_on_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xfa_on_2 fa_on_stack q2_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xfa_on_3 fa_on q0_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one line driver
xfa_on_4 fa_on q2_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one line driver
xfa_on_b_1 fa_on_b q0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two line drivers
xfa_on_b_2 fa_on_b q2_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two line drivers
xfa_on_b_3 fa_on_b_stack q0_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xfa_on_b_4 fa_on_b q2_on fa_on_b_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series

* fb
xfb_on_1 fb_on q1_on_b fb_on_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xfb_on_2 fb_on_stack q3_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xfb_on_3 fb_on q1_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one line driver
xfb_on_4 fb_on q3_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one line driver
xfb_on_b_1 fb_on_b q1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two line drivers
xfb_on_b_2 fb_on_b q3_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two line drivers
xfb_on_b_3 fb_on_b_stack q1_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xfb_on_b_4 fb_on_b q3_on fb_on_b_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series

* Top-plate lag
* The h and b lines drive the transmission gates on the top plates, and the
* plain lines the nfets on the bottom plates. Two long inverters hold the h
* and b lines back, so that every bottom plate is open before its top-plate
* gate lets go and the sampled charge no longer depends on that gate's channel
* charge. done follows the b line, so the gap between quarters is kept.
xlate_q0_b_n q0_late_b q0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_q0_b_p q0_late_b q0_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_q0_n q0_late q0_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_q0_p q0_late q0_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_q1_b_n q1_late_b q1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_q1_b_p q1_late_b q1_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_q1_n q1_late q1_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_q1_p q1_late q1_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_q2_b_n q2_late_b q2_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_q2_b_p q2_late_b q2_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_q2_n q2_late q2_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_q2_p q2_late q2_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_q3_b_n q3_late_b q3_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_q3_b_p q3_late_b q3_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_q3_n q3_late q3_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_q3_p q3_late q3_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_fa_b_n fa_late_b fa_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_fa_b_p fa_late_b fa_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_fa_n fa_late fa_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_fa_p fa_late fa_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_fb_b_n fb_late_b fb_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_fb_b_p fb_late_b fb_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_fb_n fb_late fb_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag
xlate_fb_p fb_late fb_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the top-plate lag

* Line drivers
* One device per side, with 1 um of nfet for each 200 fF of load, for edges near
* 1 ns at tt and 1.5 ns at ss_cold. Gate loads are the switch charge of the
* blocks at tt over vdd, and each line gets 40 fF of wire for every block it crosses.

* q0
xdrive_q0_n q0 q0_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 134 fF: 6 switches, 3 kit gates (14 fF), 120 fF wire
xdrive_q0_p q0 q0_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2.5 times the nfet for hole mobility
xdrive_q0h_n q0h q0_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 169 fF: 12 switches (49 fF), 120 fF wire
xdrive_q0h_p q0h q0_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ 2.5 times the nfet for hole mobility
xdrive_q0b_n q0b q0_late vss vss sky130_fd_pr__nfet_01v8 w=0.79 l=0.15 ad=0.2291 as=0.2291 pd=2.16 ps=2.16 $ 157 fF: 12 switches (37 fF), 120 fF wire
xdrive_q0b_p q0b q0_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.98 l=0.15 ad=0.5742 as=0.5742 pd=4.54 ps=4.54 $ 2.5 times the nfet for hole mobility

* q1
xdrive_q1_n q1 q1_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ 88 fF: 2 switches, 3 kit gates (8 fF), 80 fF wire
xdrive_q1_p q1 q1_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 2.5 times the nfet for hole mobility
xdrive_q1h_n q1h q1_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 168 fF: 12 switches (48 fF), 120 fF wire
xdrive_q1h_p q1h q1_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ 2.5 times the nfet for hole mobility
xdrive_q1b_n q1b q1_late vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 160 fF: 12 switches (40 fF), 120 fF wire
xdrive_q1b_p q1b q1_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 times the nfet for hole mobility

* q2
xdrive_q2_n q2 q2_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 134 fF: 6 switches, 3 kit gates (14 fF), 120 fF wire
xdrive_q2_p q2 q2_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2.5 times the nfet for hole mobility
xdrive_q2h_n q2h q2_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24 $ 167 fF: 10 switches (47 fF), 120 fF wire
xdrive_q2h_p q2h q2_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.07 l=0.15 ad=0.6003 as=0.6003 pd=4.72 ps=4.72 $ 2.5 times the nfet for hole mobility
xdrive_q2b_n q2b q2_late vss vss sky130_fd_pr__nfet_01v8 w=0.77 l=0.15 ad=0.2233 as=0.2233 pd=2.12 ps=2.12 $ 154 fF: 10 switches (34 fF), 120 fF wire
xdrive_q2b_p q2b q2_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.5597 as=0.5597 pd=4.44 ps=4.44 $ 2.5 times the nfet for hole mobility

* q3
xdrive_q3_n q3 q3_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 85 fF: 2 switches, 2 kit gates (5 fF), 80 fF wire
xdrive_q3_p q3 q3_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 2.5 times the nfet for hole mobility
xdrive_q3h_n q3h q3_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ 113 fF: 8 switches (33 fF), 80 fF wire
xdrive_q3h_p q3h q3_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 2.5 times the nfet for hole mobility
xdrive_q3b_n q3b q3_late vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ 105 fF: 8 switches (25 fF), 80 fF wire
xdrive_q3b_p q3b q3_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ 2.5 times the nfet for hole mobility

* fa
xdrive_fa_n fa fa_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.51 l=0.15 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 $ 102 fF: 18 switches (22 fF), 80 fF wire
xdrive_fa_p fa fa_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.27 l=0.15 ad=0.3683 as=0.3683 pd=3.12 ps=3.12 $ 2.5 times the nfet for hole mobility
xdrive_fah_n fah fa_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 66 fF: 6 switches (26 fF), 40 fF wire
xdrive_fah_p fah fa_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 2.5 times the nfet for hole mobility
xdrive_fab_n fab fa_late vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ 109 fF: 18 switches (29 fF), 80 fF wire
xdrive_fab_p fab fa_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34 $ 2.5 times the nfet for hole mobility

* fb
xdrive_fb_n fb fb_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66 $ 107 fF: 22 switches (27 fF), 80 fF wire
xdrive_fb_p fb fb_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 2.5 times the nfet for hole mobility
xdrive_fbh_n fbh fb_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 63 fF: 6 switches (23 fF), 40 fF wire
xdrive_fbh_p fbh fb_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 2.5 times the nfet for hole mobility
xdrive_fbb_n fbb fb_late vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ 111 fF: 18 switches (31 fF), 80 fF wire
xdrive_fbb_p fbb fb_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 2.5 times the nfet for hole mobility

* estimated wire loads
cw_q0 q0 vss 120f
cw_q1 q1 vss 80f
cw_q2 q2 vss 120f
cw_q3 q3 vss 80f
cw_q0b q0b vss 120f
cw_q1b q1b vss 120f
cw_q2b q2b vss 120f
cw_q3b q3b vss 80f
cw_q0h q0h vss 120f
cw_q1h q1h vss 120f
cw_q2h q2h vss 120f
cw_q3h q3h vss 80f
cw_fa fa vss 80f
cw_fb fb vss 80f
cw_fab fab vss 80f
cw_fbb fbb vss 80f
cw_fah fah vss 40f
cw_fbh fbh vss 40f

.ends clkgen

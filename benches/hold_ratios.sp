HEMQAD hold_ratios: charge that each hold capacitor moves into the summing node as its hold starts

* The summing nodes are held at vcmi and the outputs at vcm by sources, and the charge into each
* summing node is integrated on a 1 pF capacitor (with a 1e15 Ohm leak for the operating point), so
* v(qsum*) reads the charge in units of 1 pF x 1 V. The input steps in q3, where the filter's output
* moves.

vsupply vdd 0 {vdd}
vvcmi vcmi 0 0.45
voutp outp 0 0.9
voutn outn 0 0.9

* summing nodes and their charge
vsump sump 0 0.45
vsumn sumn 0 0.45
bqp qsump 0 i = -i(vsump)
bqn qsumn 0 i = -i(vsumn)
cqp qsump 0 1p
rqp qsump 0 1e15
cqn qsumn 0 1p
rqn qsumn 0 1e15

* quarters through 50 Ohm, 1 ns edges, 2 ns gaps
vq0 q0_s 0 pulse(0 {vdd} 1n 1n 1n 246n 1u)
vq1 q1_s 0 pulse(0 {vdd} 251n 1n 1n 246n 1u)
vq2 q2_s 0 pulse(0 {vdd} 501n 1n 1n 246n 1u)
vq3 q3_s 0 pulse(0 {vdd} 751n 1n 1n 246n 1u)
vq0b q0b_s 0 pulse({vdd} 0 1n 1n 1n 246n 1u)
vq1b q1b_s 0 pulse({vdd} 0 251n 1n 1n 246n 1u)
vq2b q2b_s 0 pulse({vdd} 0 501n 1n 1n 246n 1u)
vq3b q3b_s 0 pulse({vdd} 0 751n 1n 1n 246n 1u)
rq0 q0_s q0 50
rq1 q1_s q1 50
rq2 q2_s q2 50
rq3 q3_s q3 50
rq0b q0b_s q0b 50
rq1b q1b_s q1b 50
rq2b q2b_s q2b 50
rq3b q3b_s q3b 50
rq0h q0_s q0h 50
rq1h q1_s q1h 50
rq2h q2_s q2h 50
rq3h q3_s q3h 50

* the filter's output, vcm + 0.1 V in even words and vcm - 0.1 V in odd ones; pair 1 samples it
* in q0 and pair 2 in q2
vin ind 0 pwl(0 0 1.875u 0 1.8755u 0.1 2.8750u 0.1 2.8755u -0.1 3.8750u -0.1 3.8755u 0.1 4.8750u 0.1
+ 4.8755u -0.1 5.8750u -0.1 5.8755u 0.1 6.8750u 0.1 6.8755u -0.1 7.8750u -0.1 7.8755u 0.1
+ 8.8750u 0.1 8.8755u -0.1 9.875u -0.1 9.8755u 0)
einp inp_s 0 ind 0 1
einn inn_s 0 ind 0 -1
vinp_cm inp_b inp_s 0.9
vinn_cm inn_b inn_s 0.9
rinp inp_b inp 50
rinn inn_b inn 50

xnetwork vdd 0 inp inn sump sumn outp outn vcmi q0 q1 q2 q3 q0b q1b q2b q3b q0h q1h q2h q3h shbuf_network

.tran 0.1n 10.5u 0 1n

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata hold_ratios.dat v(qsump) v(qsumn)
.endc
.end

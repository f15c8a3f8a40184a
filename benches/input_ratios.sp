HEMQAD input_ratios: charge that each half of the biquad's input moves into the first summing node

* The summing nodes are held at vcmi by sources, and the charge into each is integrated on a 1 pF
* capacitor (with a 1e15 Ohm leak for the operating point), so v(qsum*) reads the charge in units of
* 1 pF x 1 V. The input sits at vcm +-0.1 V in the share quarter q1 of alternate words (words 2 to
* 9) and at vcm in the others. Half A dumps it in q2 of the same word and half B in q0 of the next.

vsupply vdd 0 {vdd}
vvcm vcm 0 0.9
vvcmi vcmi 0 0.45

* summing nodes and their charge
vsum1p sum1p 0 0.45
vsum1n sum1n 0 0.45
bq1p qsum1p 0 i = -i(vsum1p)
bq1n qsum1n 0 i = -i(vsum1n)
cq1p qsum1p 0 1p
rq1p qsum1p 0 1e15
cq1n qsum1n 0 1p
rq1n qsum1n 0 1e15

* quarters through 50 Ohm, 1 ns edges, 2 ns gaps; fb in q1 and q3
vq0 q0_s 0 pulse(0 {vdd} 1n 1n 1n 246n 1u)
vq1 q1_s 0 pulse(0 {vdd} 251n 1n 1n 246n 1u)
vq2 q2_s 0 pulse(0 {vdd} 501n 1n 1n 246n 1u)
vq3 q3_s 0 pulse(0 {vdd} 751n 1n 1n 246n 1u)
vq0b q0b_s 0 pulse({vdd} 0 1n 1n 1n 246n 1u)
vq1b q1b_s 0 pulse({vdd} 0 251n 1n 1n 246n 1u)
vq2b q2b_s 0 pulse({vdd} 0 501n 1n 1n 246n 1u)
vq3b q3b_s 0 pulse({vdd} 0 751n 1n 1n 246n 1u)
vfb fb_s 0 pulse(0 {vdd} 251n 1n 1n 246n 500n)
rq0 q0_s q0 50
rq2 q2_s q2 50
rq0b q0b_s q0b 50
rq1b q1b_s q1b 50
rq2b q2b_s q2b 50
rq3b q3b_s q3b 50
rq0h q0_s q0h 50
rq1h q1_s q1h 50
rq2h q2_s q2h 50
rq3h q3_s q3h 50
rfb fb_s fb 50

* the core's output lines, as c9 would drive them in q1
vin ind 0 pwl(0 0 2.25u 0 2.2505u 0.1 2.4995u 0.1 2.5u 0 3.25u 0 3.2505u -0.1 3.4995u -0.1 3.5u 0
+ 4.25u 0 4.2505u 0.1 4.4995u 0.1 4.5u 0 5.25u 0 5.2505u -0.1 5.4995u -0.1 5.5u 0
+ 6.25u 0 6.2505u 0.1 6.4995u 0.1 6.5u 0 7.25u 0 7.2505u -0.1 7.4995u -0.1 7.5u 0
+ 8.25u 0 8.2505u 0.1 8.4995u 0.1 8.5u 0 9.25u 0 9.2505u -0.1 9.4995u -0.1 9.5u 0)
einp inp_s vcm ind 0 1
einn inn_s vcm ind 0 -1
rinp inp_s inp 50
rinn inn_s inn 50

xinput vdd 0 inp inn sum1p sum1n vcm vcmi q0 q2 q0b q1b q2b q3b q0h q1h q2h q3h fb biquad_input

.tran 0.1n 10.5u 0 1n

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata input_ratios.dat v(qsum1p) v(qsum1n)
.endc
.end

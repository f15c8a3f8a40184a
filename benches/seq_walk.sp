HEMQAD seq_walk: a single one walked through the sequencer's word, RTL in Icarus through d_cosim

.include $ROOT/benches/sequencer.inc

vsup vdd 0 {vdd}

* clocks, every second clk2 edge on a clk1 edge
vclk1 clk1 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
vclk2 clk2 0 pulse(0 {vdd} 0 1n 1n 249n 500n)

* released in the middle of q0 of period 1
vrst rst_n 0 pwl(0 0 1.125u 0 1.126u {vdd})

* word 2k + 2 holds bit k alone, with a zero word after it
vd0 d0 0 pulse(0 {vdd} 1.5u 1n 1n 999n 100u)
vd1 d1 0 pulse(0 {vdd} 3.5u 1n 1n 999n 100u)
vd2 d2 0 pulse(0 {vdd} 5.5u 1n 1n 999n 100u)
vd3 d3 0 pulse(0 {vdd} 7.5u 1n 1n 999n 100u)
vd4 d4 0 pulse(0 {vdd} 9.5u 1n 1n 999n 100u)
vd5 d5 0 pulse(0 {vdd} 11.5u 1n 1n 999n 100u)
vd6 d6 0 pulse(0 {vdd} 13.5u 1n 1n 999n 100u)
vd7 d7 0 pulse(0 {vdd} 15.5u 1n 1n 999n 100u)
vd8 d8 0 pulse(0 {vdd} 17.5u 1n 1n 999n 100u)
vd9 d9 0 pulse(0 {vdd} 19.5u 1n 1n 999n 100u)

* d_cosim takes the ports in declaration order, vectors most significant bit first
ain [clk1 clk2 rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [seq_clk1 seq_clk2 seq_rst_n seq_d9 seq_d8 seq_d7 seq_d6 seq_d5 seq_d4 seq_d3 seq_d2 seq_d1 seq_d0] qdac_seq_in
aseq [seq_clk1 seq_clk2 seq_rst_n seq_d9 seq_d8 seq_d7 seq_d6 seq_d5 seq_d4 seq_d3 seq_d2 seq_d1 seq_d0]
+ [seq_s9 seq_s8 seq_s7 seq_s6 seq_s5 seq_s4 seq_s3 seq_s2 seq_s1 seq_s0] qdac_seq
aout [seq_s9 seq_s8 seq_s7 seq_s6 seq_s5 seq_s4 seq_s3 seq_s2 seq_s1 seq_s0]
+ [s9 s8 s7 s6 s5 s4 s3 s2 s1 s0] qdac_seq_out

* bit 9 of the last zero word moves at 23.25 us
.tran 5n 24u

.control
run
wrdata seq_walk.dat v(vdd) v(clk1) v(clk2) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9)
.endc
.end

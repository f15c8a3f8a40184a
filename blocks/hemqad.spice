* HEMQAD top level: sequencer, clocks, charge-bisection array, Bessel biquad, hold buffer and bias

.subckt hemqad vdd vss refp refn clk1 clk2 rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 outp outn

* bit skew into the pipeline quarters
* d_cosim takes the ports in declaration order, vectors most significant bit first
aseqin [clk1 clk2 rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [seq_clk1 seq_clk2 seq_rst_n seq_d9 seq_d8 seq_d7 seq_d6 seq_d5 seq_d4 seq_d3 seq_d2 seq_d1 seq_d0] qdac_seq_in
aseq [seq_clk1 seq_clk2 seq_rst_n seq_d9 seq_d8 seq_d7 seq_d6 seq_d5 seq_d4 seq_d3 seq_d2 seq_d1 seq_d0]
+ [seq_s9 seq_s8 seq_s7 seq_s6 seq_s5 seq_s4 seq_s3 seq_s2 seq_s1 seq_s0] qdac_seq
aseqout [seq_s9 seq_s8 seq_s7 seq_s6 seq_s5 seq_s4 seq_s3 seq_s2 seq_s1 seq_s0]
+ [s9 s8 s7 s6 s5 s4 s3 s2 s1 s0] qdac_seq_out

* phase bus
xclk vdd vss clk1 clk2 q0 q1 q2 q3 q0b q1b q2b q3b fa fb fab fbb q0h q1h q2h q3h fah fbh clkgen

* array
xdrv vdd vss q0 q1 q2 q3 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 rst rstb hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9 qdac_drv
xcore vdd vss refp refn sharep sharen q0b q1b q2b q3b q0h q1h q2h q3h rst rstb hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9 qdac_core

* filter and hold
xfilter vdd vss sharep sharen filtp filtn vcm vcmi ib1 ib2 q0 q1 q2 q3 q0b q1b q2b q3b fa fb fab fbb q0h q1h q2h q3h fah fbh biquad
xhold vdd vss filtp filtn outp outn vcm vcmi ib3 q0 q1 q2 q3 q0b q1b q2b q3b fa fb fab fbb q0h q1h q2h q3h fah fbh shbuf

xbias vdd vss refp refn vcm vcmi ib1 ib2 ib3 bias
.ends hemqad

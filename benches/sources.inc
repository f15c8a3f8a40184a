* Supply ramp, references, clocks and reset of the chain and core benches, all through 50 Ohm

* supply and references ramp together over 5 us
vsup vdd 0 pwl(0 0 5u {vdd})
vrefp refp_src 0 pwl(0 0 5u 1.2)
rrefp refp_src refp 50
vrefn refn_src 0 pwl(0 0 5u 0.6)
rrefn refn_src refn 50

* 1 MHz and 2 MHz clocks, every second clk2 edge on a clk1 edge
vclk1 clk1_src 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk1 clk1_src clk1 50
vclk2 clk2_src 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclk2 clk2_src clk2 50

* reset held through the ramp
vrst rst_src 0 pwl(0 0 8.125u 0 8.126u {vdd})
rrst rst_src rst_n 50

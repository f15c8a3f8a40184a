* Whole-chain testbench: supply ramp, references and clocks through 50 Ohm, reset, 2 pF loads

.include $ROOT/benches/sequencer.inc

.include $ROOT/blocks/biquad.spice
.include $ROOT/blocks/shbuf.spice
.include $ROOT/blocks/hemqad.spice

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

xdut vdd 0 refp refn clk1 clk2 rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 outp outn hemqad
cloadp outp 0 2p
cloadn outn 0 2p

.save v(outp) v(outn) v(vdd) v(refp_src) v(refn_src) i(vsup) i(vrefp) i(vrefn) v(xdut.xfilter.sum1p) v(xdut.xfilter.sum1n) v(xdut.filtp) v(xdut.filtn) v(xdut.xfilter.v1p) v(xdut.xfilter.v1n)

* Whole-chain testbench: supply ramp, references and clocks through 50 Ohm, reset, 2 pF loads

.include $ROOT/benches/sequencer.inc

.include $ROOT/blocks/biquad.spice
.include $ROOT/blocks/shbuf.spice
.include $ROOT/blocks/hemqad.spice

.include $ROOT/benches/sources.inc

xdut vdd 0 refp refn clk1 clk2 rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 outp outn hemqad
cloadp outp 0 2p
cloadn outn 0 2p

.save v(outp) v(outn) v(vdd) v(refp_src) v(refn_src) i(vsup) i(vrefp) i(vrefn) v(xdut.xfilter.sum1p) v(xdut.xfilter.sum1n) v(xdut.filtp) v(xdut.filtn) v(xdut.xfilter.v1p) v(xdut.xfilter.v1n)

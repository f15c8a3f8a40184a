HEMQAD clkgen_gap: phase gaps and pulses of clkgen into the blocks it drives

.include $ROOT/blocks/biquad.spice
.include $ROOT/blocks/shbuf.spice

* supplies ramp over 5 us, clkgen on its own source
vsup vdd 0 pwl(0 0 5u {vdd})
vclk vdd_clk 0 pwl(0 0 5u {vdd})
vrefp refp_src 0 pwl(0 0 5u 1.2)
rrefp refp_src refp 50
vrefn refn_src 0 pwl(0 0 5u 0.6)
rrefn refn_src refn 50

* 1 MHz and 2 MHz clocks, every second clk2 edge on a clk1 edge
vclk1 clk1_src 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk1 clk1_src clk1 50
vclk2 clk2_src 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclk2 clk2_src clk2 50

xclk vdd_clk 0 clk1 clk2 q0 q1 q2 q3 q0b q1b q2b q3b fa fb fab fbb q0h q1h q2h q3h fah fbh clkgen

* loads, as in the chain
* Bits 1111000010 make one hi and one lo line switch in every precharge class.
xdrv vdd 0 q0 q1 q2 q3 vdd vdd vdd vdd 0 0 0 0 vdd 0 rst rstb hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9 qdac_drv
xcore vdd 0 refp refn sharep sharen q0b q1b q2b q3b q0h q1h q2h q3h rst rstb hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9 qdac_core
xfilter vdd 0 sharep sharen filtp filtn vcm vcmi ib1 ib2 q0 q1 q2 q3 q0b q1b q2b q3b fa fb fab fbb q0h q1h q2h q3h fah fbh biquad
xhold vdd 0 filtp filtn outp outn vcm vcmi ib3 q0 q1 q2 q3 q0b q1b q2b q3b fa fb fab fbb q0h q1h q2h q3h fah fbh shbuf
xbias vdd 0 refp refn vcm vcmi ib1 ib2 ib3 bias
cloadp outp 0 2p
cloadn outn 0 2p

.save v(vdd) i(vclk) v(q0) v(q1) v(q2) v(q3) v(q0b) v(q1b) v(q2b) v(q3b) v(fa) v(fb) v(fab) v(fbb) v(q0h) v(q1h) v(q2h) v(q3h) v(fah) v(fbh) v(rst) v(rstb) v(hi0) v(hi1) v(hi2) v(hi3) v(hi4) v(hi5) v(hi6) v(hi7) v(hi8) v(hi9) v(hib0) v(hib1) v(hib2) v(hib3) v(hib4) v(hib5) v(hib6) v(hib7) v(hib8) v(hib9) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) v(lo8) v(lo9) v(lob0) v(lob1) v(lob2) v(lob3) v(lob4) v(lob5) v(lob6) v(lob7) v(lob8) v(lob9)

.include $ROOT/benches/chain_options.inc
.tran 1n 30u 0 {tran_step}

.control
run
set wr_singlescale
set wr_vecnames
wrdata clkgen_gap.dat v(vdd) i(vclk) v(q0) v(q1) v(q2) v(q3) v(q0b) v(q1b) v(q2b) v(q3b) v(fa) v(fb) v(fab) v(fbb) v(q0h) v(q1h) v(q2h) v(q3h) v(fah) v(fbh) v(rst) v(rstb) v(hi0) v(hi1) v(hi2) v(hi3) v(hi4) v(hi5) v(hi6) v(hi7) v(hi8) v(hi9) v(hib0) v(hib1) v(hib2) v(hib3) v(hib4) v(hib5) v(hib6) v(hib7) v(hib8) v(hib9) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) v(lo8) v(lo9) v(lob0) v(lob1) v(lob2) v(lob3) v(lob4) v(lob5) v(lob6) v(lob7) v(lob8) v(lob9)
.endc
.end

HEMQAD noise: the filter and hold with the bias generator, clock lines held in quarter 0, noise at the hold's and the filter's outputs

* The filter, hold and bias instances are those of blocks/hemqad.spice, and hemqad.noise checks
* that they still match. In quarter 0 the hold's pair 2 drives the output and pair 1 samples the
* filter's output, so one operating point serves both noise runs.
.include $ROOT/blocks/biquad.spice
.include $ROOT/blocks/shbuf.spice

* supply and references
vsup vdd 0 {vdd}
vgnd vss 0 0
vrefp refp_src 0 1.2
rrefp refp_src refp 50
vrefn refn_src 0 0.6
rrefn refn_src refn 50

* share lines of the array, parked at mid-rail; .noise needs an input source
vsharep sharep 0 dc 0.9 ac 1
vsharen sharen 0 0.9

* chain top level, filter, hold and bias
xfilter vdd vss sharep sharen filtp filtn vcm vcmi ib1 ib2 q0 q1 q2 q3 q0b q1b q2b q3b fa fb fab fbb q0h q1h q2h q3h fah fbh biquad
xhold vdd vss filtp filtn outp outn vcm vcmi ib3 q0 q1 q2 q3 q0b q1b q2b q3b fa fb fab fbb q0h q1h q2h q3h fah fbh shbuf
xbias vdd vss refp refn vcm vcmi ib1 ib2 ib3 bias

* hold buffer's load, as in the chain benches
cloadp outp 0 2p
cloadn outn 0 2p

* clock lines, quarter 0
vq0 q0 0 {vdd}
vq0h q0h 0 {vdd}
vq0b q0b 0 0
vq1 q1 0 0
vq1h q1h 0 0
vq1b q1b 0 {vdd}
vq2 q2 0 0
vq2h q2h 0 0
vq2b q2b 0 {vdd}
vq3 q3 0 0
vq3h q3h 0 0
vq3b q3b 0 {vdd}
vfa fa 0 {vdd}
vfah fah 0 {vdd}
vfab fab 0 0
vfb fb 0 0
vfbh fbh 0 0
vfbb fbb 0 {vdd}

* dc servos
* The summing nodes and each OTA's vctrl have no dc path in a frozen quarter, so 1 TH inductors
* set their operating point as in benches/ota_ac.sp. They are open from 10 Hz up and make no noise.
bsrv1p srv1p 0 v = v(vcmi) - 0.5 * (v(xfilter.v1p) - v(xfilter.v1n))
bsrv1n srv1n 0 v = v(vcmi) + 0.5 * (v(xfilter.v1p) - v(xfilter.v1n))
lsrv1p srv1p xfilter.sum1n 1t
lsrv1n srv1n xfilter.sum1p 1t
bsrv1c srv1c 0 v = v(ib1) + 0.5 * (v(xfilter.v1p) + v(xfilter.v1n)) - v(vcm)
lsrv1c srv1c xfilter.xamp1.vctrl 1t

bsrv2p srv2p 0 v = v(vcmi) - 0.5 * (v(filtp) - v(filtn))
bsrv2n srv2n 0 v = v(vcmi) + 0.5 * (v(filtp) - v(filtn))
lsrv2p srv2p xfilter.sum2n 1t
lsrv2n srv2n xfilter.sum2p 1t
bsrv2c srv2c 0 v = v(ib2) + 0.5 * (v(filtp) + v(filtn)) - v(vcm)
lsrv2c srv2c xfilter.xamp2.vctrl 1t

bsrv3p srv3p 0 v = v(vcmi) - 0.5 * (v(outp) - v(outn))
bsrv3n srv3n 0 v = v(vcmi) + 0.5 * (v(outp) - v(outn))
lsrv3p srv3p xhold.sumn 1t
lsrv3n srv3n xhold.sump 1t
bsrv3c srv3c 0 v = v(ib3) + 0.5 * (v(outp) + v(outn)) - v(vcm)
lsrv3c srv3c xhold.xamp.vctrl 1t

.control
set wr_singlescale
set wr_vecnames
op
wrdata noise_op.dat v(vcm) v(vcmi) v(outp) v(outn) v(filtp) v(filtn) v(xfilter.v1p) v(xfilter.v1n) i(lsrv1p) i(lsrv1n) i(lsrv1c) i(lsrv2p) i(lsrv2n) i(lsrv2c) i(lsrv3p) i(lsrv3n) i(lsrv3c)
noise v(outp, outn) vsharep dec 20 10 1g
setplot noise1
wrdata noise_hold.dat onoise_spectrum
noise v(filtp, filtn) vsharep dec 20 10 1g
setplot noise3
wrdata noise_filter.dat onoise_spectrum
quit
.endc
.end

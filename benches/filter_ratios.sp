HEMQAD filter_ratios: charge that each capacitor of the biquad's network moves into its summing node

* The summing nodes are held at vcmi by sources, and the charge into each is integrated on a 1 pF
* capacitor (with a 1e15 Ohm leak for the operating point), so v(qsum*) reads the charge in units of
* 1 pF x 1 V. The driven nodes step by +-0.1 V about vcm in alternate 2 MHz cycles, first v1 (cycles
* 2 to 9), then the output (cycles 10 to 17), and every step lands in the gap before fa.

vsupply vdd 0 {vdd}
vvcm vcm 0 0.9
vvcmi vcmi 0 0.45

* summing nodes and their charge
vsum1p sum1p 0 0.45
vsum1n sum1n 0 0.45
vsum2p sum2p 0 0.45
vsum2n sum2n 0 0.45
bq1p qsum1p 0 i = -i(vsum1p)
bq1n qsum1n 0 i = -i(vsum1n)
bq2p qsum2p 0 i = -i(vsum2p)
bq2n qsum2n 0 i = -i(vsum2n)
cq1p qsum1p 0 1p
rq1p qsum1p 0 1e15
cq1n qsum1n 0 1p
rq1n qsum1n 0 1e15
cq2p qsum2p 0 1p
rq2p qsum2p 0 1e15
cq2n qsum2n 0 1p
rq2n qsum2n 0 1e15

* phases through 50 Ohm, 1 ns edges, 2 ns gaps
vfa fa_s 0 pulse(0 {vdd} 1n 1n 1n 246n 500n)
vfb fb_s 0 pulse(0 {vdd} 251n 1n 1n 246n 500n)
vfab fab_s 0 pulse({vdd} 0 1n 1n 1n 246n 500n)
vfbb fbb_s 0 pulse({vdd} 0 251n 1n 1n 246n 500n)
rfa fa_s fa 50
rfb fb_s fb 50
rfab fab_s fab 50
rfbb fbb_s fbb 50
rfah fa_s fah 50
rfbh fb_s fbh 50

* integrator outputs, as the OTAs would hold them
vv1 v1d 0 pwl(0 0 1u 0 1.0005u 0.1 1.5u 0.1 1.5005u -0.1 2u -0.1 2.0005u 0.1 2.5u 0.1 2.5005u -0.1
+ 3u -0.1 3.0005u 0.1 3.5u 0.1 3.5005u -0.1 4u -0.1 4.0005u 0.1 4.5u 0.1 4.5005u -0.1 5u -0.1 5.0005u 0)
vout outd 0 pwl(0 0 5u 0 5.0005u 0.1 5.5u 0.1 5.5005u -0.1 6u -0.1 6.0005u 0.1 6.5u 0.1 6.5005u -0.1
+ 7u -0.1 7.0005u 0.1 7.5u 0.1 7.5005u -0.1 8u -0.1 8.0005u 0.1 8.5u 0.1 8.5005u -0.1 9u -0.1 9.0005u 0)
ev1p v1p_s vcm v1d 0 1
ev1n v1n_s vcm v1d 0 -1
eoutp outp_s vcm outd 0 1
eoutn outn_s vcm outd 0 -1
rv1p v1p_s v1p 50
rv1n v1n_s v1n 50
routp outp_s outp 50
routn outn_s outn 50

xnetwork vdd 0 sum1p sum1n v1p v1n sum2p sum2n outp outn vcm vcmi fa fb fab fbb fah fbh biquad_network

.tran 0.1n 9.5u 0 1n

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata filter_ratios.dat v(qsum1p) v(qsum1n) v(qsum2p) v(qsum2n)
.endc
.end

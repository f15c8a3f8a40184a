OTA settling in the first biquad integrator with its switched load
* The step is larger than any the filter makes, so both input halves and the
* loop capacitor are charged from the step source in q1 and dumped together
* in q2. That lowers the feedback factor below the filter's, which only makes
* the figure pessimistic.

* supply, references, bias
vsup vdd 0 {vdd}
vrefp refp_s 0 1.2
vrefn refn_s 0 0.6
rrefp refp_s refp 50
rrefn refn_s refn 50
xb vdd 0 refp refn vcm vcmi ib1 ib2 ib3 bias
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* phases through 50 Ohm, 1 ns edges, 2 ns gaps
vq1 q1_p 0 pulse(0 {vdd} 251n 1n 1n 246n 1u)
vq2 q2_p 0 pulse(0 {vdd} 501n 1n 1n 246n 1u)
vq1b q1b_p 0 pulse({vdd} 0 251n 1n 1n 246n 1u)
vq2b q2b_p 0 pulse({vdd} 0 501n 1n 1n 246n 1u)
vfa fa_p 0 pulse(0 {vdd} 1n 1n 1n 246n 500n)
vfb fb_p 0 pulse(0 {vdd} 251n 1n 1n 246n 500n)
vfab fab_p 0 pulse({vdd} 0 1n 1n 1n 246n 500n)
vfbb fbb_p 0 pulse({vdd} 0 251n 1n 1n 246n 500n)

* Each step's dump in q2 is stretched by 2 us, so that its settled level is read in the same
* switch state. At tt the output moved by 73 uV at the change to q3 alone, which would read as
* 180 ppm of leftover. The switch-over falls inside q2, where the clock lines are flat.
vlong long 0 pwl(0 0 12.6u 0 12.601u 1 14.6u 1 14.601u 0 16.6u 0 16.601u 1)
bq1 q1_s 0 v = v(long) > 0.5 ? 0 : v(q1_p)
bq2 q2_s 0 v = v(long) > 0.5 ? {vdd} : v(q2_p)
bq1b q1b_s 0 v = v(long) > 0.5 ? {vdd} : v(q1b_p)
bq2b q2b_s 0 v = v(long) > 0.5 ? 0 : v(q2b_p)
bfa fa_s 0 v = v(long) > 0.5 ? {vdd} : v(fa_p)
bfb fb_s 0 v = v(long) > 0.5 ? 0 : v(fb_p)
bfab fab_s 0 v = v(long) > 0.5 ? 0 : v(fab_p)
bfbb fbb_s 0 v = v(long) > 0.5 ? {vdd} : v(fbb_p)
rq1 q1_s q1 50
rq2 q2_s q2 50
rq1b q1b_s q1b 50
rq2b q2b_s q2b 50
rfa fa_s fa 50
rfb fb_s fb 50
rfab fab_s fab 50
rfbb fbb_s fbb 50
rq1h q1_s q1h 50
rq2h q2_s q2h 50
rfah fa_s fah 50
rfbh fb_s fbh 50

* step source, 0.842 V differential in q1 of periods 12 (up) and 16 (down)
* The summing nodes only reach vcmi about 10 us after start-up, so the steps come late.
vstp stp_s 0 pwl(0 0.9 12.1u 0.9 12.101u 1.321 12.6u 1.321 12.601u 0.9 16.1u 0.9 16.101u 0.479 16.6u 0.479 16.601u 0.9)
vstn stn_s 0 pwl(0 0.9 12.1u 0.9 12.101u 0.479 12.6u 0.479 12.601u 0.9 16.1u 0.9 16.101u 1.321 16.6u 1.321 16.601u 0.9)
rstp stp_s stp 50
rstn stn_s stn 50

* input half A
xca_p0 a_sum_p a_in_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xca_p1 a_sum_p a_in_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xca_n0 a_sum_n a_in_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xca_n1 a_sum_n a_in_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xsa1np stp q1h a_in_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1pp stp q1b a_in_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1nn stn q1h a_in_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1pn stn q1b a_in_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2np a_in_p q2h vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2pp a_in_p q2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2nn a_in_n q2h vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2pn a_in_n q2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa3p a_sum_p fb vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa3n a_sum_n fb vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa4p a_sum_p q2 sum1p 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa4n a_sum_n q2 sum1n 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* input half B, dumped with A
xcb_p0 b_sum_p b_in_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcb_p1 b_sum_p b_in_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcb_n0 b_sum_n b_in_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcb_n1 b_sum_n b_in_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xsb1np stp q1h b_in_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb1pp stp q1b b_in_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb1nn stn q1h b_in_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb1pn stn q1b b_in_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2np b_in_p q2h vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2pp b_in_p q2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2nn b_in_n q2h vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2pn b_in_n q2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb3p b_sum_p fb vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsb3n b_sum_n fb vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsb4p b_sum_p q2 sum1p 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsb4n b_sum_n q2 sum1n 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* loop capacitor, sampling the step source in place of the filter output
xcl_p0 loop_sum_p loop_in_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcl_n0 loop_sum_n loop_in_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xsl1np stp fbh loop_in_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl1pp stp fbb loop_in_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl1nn stn fbh loop_in_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl1pn stn fbb loop_in_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2np loop_in_p fah vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2pp loop_in_p fab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2nn loop_in_n fah vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2pn loop_in_n fab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl3p loop_sum_p fb vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsl3n loop_sum_n fb vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsl4p loop_sum_p fa sum1p 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsl4n loop_sum_n fa sum1n 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* integrator
xci1_p0 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p1 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p2 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p3 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p4 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p5 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p6 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p7 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p8 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p9 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_p10 sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n0 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n1 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n2 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n3 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n4 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n5 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n6 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n7 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n8 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n9 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xci1_n10 sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xamp1 vdd 0 sum1n sum1p v1p v1n vcm ib1 fa fb fab fbb ota

* switched load: forward capacitor, dumped into a vcmi stand-in for the second summing node
xcf_p0 fwd_sum_p fwd_in_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcf_p1 fwd_sum_p fwd_in_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcf_n0 fwd_sum_n fwd_in_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcf_n1 fwd_sum_n fwd_in_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xsf1np v1p fah fwd_in_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf1pp v1p fab fwd_in_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf1nn v1n fah fwd_in_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf1pn v1n fab fwd_in_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf2np fwd_in_p fbh vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf2pp fwd_in_p fbb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf2nn fwd_in_n fbh vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf2pn fwd_in_n fbb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf3p fwd_sum_p fa vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsf3n fwd_sum_n fa vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsf4p fwd_sum_p fb vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsf4n fwd_sum_n fb vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* estimated wire loads, as in the filter
cw_a_in_p a_in_p 0 5f
cw_a_in_n a_in_n 0 5f
cw_a_sum_p a_sum_p 0 5f
cw_a_sum_n a_sum_n 0 5f
cw_b_in_p b_in_p 0 5f
cw_b_in_n b_in_n 0 5f
cw_b_sum_p b_sum_p 0 5f
cw_b_sum_n b_sum_n 0 5f
cw_loop_in_p loop_in_p 0 5f
cw_loop_in_n loop_in_n 0 5f
cw_loop_sum_p loop_sum_p 0 5f
cw_loop_sum_n loop_sum_n 0 5f
cw_sum1p sum1p 0 10f
cw_sum1n sum1n 0 10f
cw_v1p v1p 0 15f
cw_v1n v1n 0 15f
cw_fwd_in_p fwd_in_p 0 5f
cw_fwd_in_n fwd_in_n 0 5f
cw_fwd_sum_p fwd_sum_p 0 5f
cw_fwd_sum_n fwd_sum_n 0 5f

.save v(v1p) v(v1n) v(sum1p) v(sum1n) v(vcm)
.tran 0.1n 18.5u 0 0.5n

* Settling is the last exit from 0.1 % of the step around the settled level within the phase's
* 246 ns. An output still outside the band at the phase's end counts as the whole phase.
.control
run
let vd = v(v1p) - v(v1n)

* rising step, dumped in q2 of period 12
meas tran up0 find vd at=12.5u
meas tran upend find vd at=12.731u
meas tran upheld avg vd from=14.4u to=14.45u
let uperr = abs(vd - upheld)
let upband = 0.001 * abs(upheld - up0)
meas tran uplast when uperr=$&upband cross=last from=12.501u to=12.747u
meas tran upout find uperr at=12.747u
let up_ns = (uplast - 12.501u) * 1e9
if upout > upband
  let up_ns = 246
end

* falling step, dumped in q2 of period 16
meas tran dn0 find vd at=16.5u
meas tran dnend find vd at=16.731u
meas tran dnheld avg vd from=18.4u to=18.45u
let dnerr = abs(vd - dnheld)
let dnband = 0.001 * abs(dnheld - dn0)
meas tran dnlast when dnerr=$&dnband cross=last from=16.501u to=16.747u
meas tran dnout find dnerr at=16.747u
let dn_ns = (dnlast - 16.501u) * 1e9
if dnout > dnband
  let dn_ns = 246
end

* leftover 230 ns into the phase, the shortest phase that clkgen gives
let step_up = upheld - up0
let step_dn = dnheld - dn0
let up_ppm = 1e6 * abs(upend - upheld) / abs(step_up)
let dn_ppm = 1e6 * abs(dnend - dnheld) / abs(step_dn)
echo "rising step $&step_up V settles in $&up_ns ns and leaves $&up_ppm ppm after 230 ns"
echo "falling step $&step_dn V settles in $&dn_ns ns and leaves $&dn_ppm ppm after 230 ns"
let settle = (up_ns + dn_ns + abs(up_ns - dn_ns)) / 2
let leftover = (up_ppm + dn_ppm + abs(up_ppm - dn_ppm)) / 2
echo "settle_ns = $&settle"
echo "leftover_ppm = $&leftover"

* The outputs' common mode against vcm, as the OTA's own switched-capacitor loop sets it: the mean
* over the last whole period before the first step, two refresh cycles.
let cmerr = 0.5 * (v(v1p) + v(v1n)) - v(vcm)
meas tran cmmean avg cmerr from=11u to=12u
let cm_mv = 1e3 * cmmean
echo "cm_mv = $&cm_mv"
.endc
.end

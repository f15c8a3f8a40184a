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
xca_p a_top_p a_bot_p sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xca_n a_top_n a_bot_n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xsa1np stp q1h a_top_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1pp stp q1b a_top_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1nn stn q1h a_top_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa1pn stn q1b a_top_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2np a_top_p q2h vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2pp a_top_p q2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2nn a_top_n q2h vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2pn a_top_n q2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa3p a_bot_p fb vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa3n a_bot_n fb vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa4p a_bot_p q2 sum1p 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa4n a_bot_n q2 sum1n 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* input half B, dumped with A
xcb_p b_top_p b_bot_p sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcb_n b_top_n b_bot_n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xsb1np stp q1h b_top_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb1pp stp q1b b_top_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb1nn stn q1h b_top_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb1pn stn q1b b_top_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2np b_top_p q2h vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2pp b_top_p q2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2nn b_top_n q2h vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb2pn b_top_n q2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb3p b_bot_p fb vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsb3n b_bot_n fb vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsb4p b_bot_p q2 sum1p 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsb4n b_bot_n q2 sum1n 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* loop capacitor, sampling the step source in place of the filter output
xcl_p loop_top_p loop_bot_p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xcl_n loop_top_n loop_bot_n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xsl1np stp fbh loop_top_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl1pp stp fbb loop_top_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl1nn stn fbh loop_top_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl1pn stn fbb loop_top_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2np loop_top_p fah vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2pp loop_top_p fab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2nn loop_top_n fah vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2pn loop_top_n fab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl3p loop_bot_p fb vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsl3n loop_bot_n fb vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsl4p loop_bot_p fa sum1p 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsl4n loop_bot_n fa sum1n 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* integrator
xci1_p sum1p v1p sky130_fd_pr__cap_mim_m3_1 w=35.68 l=35.68
xci1_n sum1n v1n sky130_fd_pr__cap_mim_m3_1 w=35.68 l=35.68
xamp1 vdd 0 sum1n sum1p v1p v1n vcm ib1 fa fb fab fbb ota

* switched load: forward capacitor, dumped into a vcmi stand-in for the second summing node
xcf_p fwd_top_p fwd_bot_p sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcf_n fwd_top_n fwd_bot_n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xsf1np v1p fah fwd_top_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf1pp v1p fab fwd_top_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf1nn v1n fah fwd_top_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf1pn v1n fab fwd_top_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf2np fwd_top_p fbh vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf2pp fwd_top_p fbb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf2nn fwd_top_n fbh vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf2pn fwd_top_n fbb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf3p fwd_bot_p fa vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsf3n fwd_bot_n fa vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsf4p fwd_bot_p fb vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsf4n fwd_bot_n fb vcmi 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* estimated wire loads, as in the filter
cw_a_top_p a_top_p 0 5f
cw_a_top_n a_top_n 0 5f
cw_a_bot_p a_bot_p 0 5f
cw_a_bot_n a_bot_n 0 5f
cw_b_top_p b_top_p 0 5f
cw_b_top_n b_top_n 0 5f
cw_b_bot_p b_bot_p 0 5f
cw_b_bot_n b_bot_n 0 5f
cw_loop_top_p loop_top_p 0 5f
cw_loop_top_n loop_top_n 0 5f
cw_loop_bot_p loop_bot_p 0 5f
cw_loop_bot_n loop_bot_n 0 5f
cw_sum1p sum1p 0 10f
cw_sum1n sum1n 0 10f
cw_v1p v1p 0 15f
cw_v1n v1n 0 15f
cw_fwd_top_p fwd_top_p 0 5f
cw_fwd_top_n fwd_top_n 0 5f
cw_fwd_bot_p fwd_bot_p 0 5f
cw_fwd_bot_n fwd_bot_n 0 5f

.save v(v1p) v(v1n) v(sum1p) v(sum1n)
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
.endc
.end

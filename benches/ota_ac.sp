ota_ac: OTA open-loop gain and loop margins in its feedback configurations

* Capacitors per side, taken from the filter and hold netlists:
*   integ1  2.57 pF integrating, input half 0.49 pF and loop 0.24 pF dumping in fa,
*           forward 0.49 pF sampling its output in fa
*   integ2  1.99 pF integrating, 0.49 pF input and 0.49 pF damping (from its own
*           output) dumping in fb, 0.98 pF hold capacitor sampling its output in fb
*   hold    0.98 pF flip-around through an in-loop switch, 2 pF load
* Every phase is frozen in its dc state. The differential loop is broken at the
* OTA inputs with Middlebrook's double injection (voltage run, then current run).
* The common-mode loop is measured from the output common-mode impedance with
* the CMFB control node free and then held at ac ground: 1 + T = Zheld / Zfree.

vdd vdd 0 {vdd}
vrp refp 0 1.2
vrn refn 0 0.6
vvcm vcm 0 0.9
vvcmi vcmi 0 0.45

* frozen phases (fa state; the control block flips them)
vsel sel 0 dc 1
vselb selb 0 dc 0
efa fa 0 sel 0 {vdd}
efab fab 0 selb 0 {vdd}
efb fb 0 selb 0 {vdd}
efbb fbb 0 sel 0 {vdd}

xbias1 vdd 0 refp refn vcmb vcmib ib1 ib2 ib3 bias
xbias2 vdd 0 refp refn vcmb2 vcmib2 ib4 ib5 ib6 bias
xd5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switches, sized as in the biquad and the hold buffer
.subckt tg a b g gb vdd vss
xn a g b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tg
.subckt tgloop a b g gb vdd vss
xn a g b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends tgloop
.subckt swn a b g vss
xn a g b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends swn

* dc servos: each OTA input pair is held at vcmi with balanced outputs, and each
* CMFB node at its switched-capacitor steady state, through 1 GH inductors
.param lbig=1g

* integ1
xo1 vdd 0 g1p g1n o1p o1n vcm ib1 fa fb fab fbb ota
vm1p g1p x1p dc 0 ac 0.5
vm1n g1n x1n dc 0 ac 0.5 180
ii1p 0 g1p dc 0 ac 0
ii1n 0 g1n dc 0 ac 0 180
ic1p 0 o1p dc 0 ac 0
ic1n 0 o1n dc 0 ac 0
b1p s1p 0 v=0.45-0.5*(v(o1p)-v(o1n))
b1n s1n 0 v=0.45+0.5*(v(o1p)-v(o1n))
l1p s1p g1p {lbig}
l1n s1n g1n {lbig}
b1c s1c 0 v=v(ib1)+0.5*(v(o1p)+v(o1n))-0.9
l1c s1c xo1.vctrl {lbig}
cg1 xo1.vctrl 0 1e-18
xcf1p o1n x1p sky130_fd_pr__cap_mim_m3_1 w=35.68 l=35.68
xcf1n o1p x1n sky130_fd_pr__cap_mim_m3_1 w=35.68 l=35.68
xci1p a1p i1p sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xci1n a1n i1n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xsi1p i1p x1p fa 0 swn
xsi1n i1n x1n fa 0 swn
xsj1p i1p vcmi fb 0 swn
xsj1n i1n vcmi fb 0 swn
xsa1p a1p vcm fa fab vdd 0 tg
xsa1n a1n vcm fa fab vdd 0 tg
xsb1p a1p vcm fb fbb vdd 0 tg
xsb1n a1n vcm fb fbb vdd 0 tg
xck1p k1p j1p sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xck1n k1n j1n sky130_fd_pr__cap_mim_m3_1 w=10.81 l=10.81
xsk1p j1p x1p fa 0 swn
xsk1n j1n x1n fa 0 swn
xsl1p j1p vcmi fb 0 swn
xsl1n j1n vcmi fb 0 swn
xsm1p k1p vcm fa fab vdd 0 tg
xsm1n k1n vcm fa fab vdd 0 tg
xsn1p k1p vcm fb fbb vdd 0 tg
xsn1n k1n vcm fb fbb vdd 0 tg
xcl1p e1p f1p sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcl1n e1n f1n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xso1p e1p o1p fa fab vdd 0 tg
xso1n e1n o1n fa fab vdd 0 tg
xsf1p f1p vcmi fa 0 swn
xsf1n f1n vcmi fa 0 swn

* integ2
xo2 vdd 0 g2p g2n o2p o2n vcm ib2 fa fb fab fbb ota
vm2p g2p x2p dc 0 ac 0.5
vm2n g2n x2n dc 0 ac 0.5 180
ii2p 0 g2p dc 0 ac 0
ii2n 0 g2n dc 0 ac 0 180
ic2p 0 o2p dc 0 ac 0
ic2n 0 o2n dc 0 ac 0
b2p s2p 0 v=0.45-0.5*(v(o2p)-v(o2n))
b2n s2n 0 v=0.45+0.5*(v(o2p)-v(o2n))
l2p s2p g2p {lbig}
l2n s2n g2n {lbig}
b2c s2c 0 v=v(ib2)+0.5*(v(o2p)+v(o2n))-0.9
l2c s2c xo2.vctrl {lbig}
cg2 xo2.vctrl 0 1e-18
xcf2p o2n x2p sky130_fd_pr__cap_mim_m3_1 w=31.38 l=31.38
xcf2n o2p x2n sky130_fd_pr__cap_mim_m3_1 w=31.38 l=31.38
xci2p a2p i2p sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xci2n a2n i2n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xsi2p i2p x2p fb 0 swn
xsi2n i2n x2n fb 0 swn
xsj2p i2p vcmi fa 0 swn
xsj2n i2n vcmi fa 0 swn
xsa2p a2p vcm fb fbb vdd 0 tg
xsa2n a2n vcm fb fbb vdd 0 tg
xsb2p a2p vcm fa fab vdd 0 tg
xsb2n a2n vcm fa fab vdd 0 tg
xcd2p o2n d2p sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcd2n o2p d2n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xsd2p d2p x2p fb 0 swn
xsd2n d2n x2n fb 0 swn
xse2p d2p vcmi fa 0 swn
xse2n d2n vcmi fa 0 swn
xcl2p e2p f2p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcl2n e2n f2n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xso2p e2p o2p fb fbb vdd 0 tg
xso2n e2n o2n fb fbb vdd 0 tg
xsf2p f2p vcmi fb 0 swn
xsf2n f2n vcmi fb 0 swn

* hold: pair A in the loop on fa, pair B on fb
xo3 vdd 0 g3p g3n o3p o3n vcm ib3 fa fb fab fbb ota
vm3p g3p x3p dc 0 ac 0.5
vm3n g3n x3n dc 0 ac 0.5 180
ii3p 0 g3p dc 0 ac 0
ii3n 0 g3n dc 0 ac 0 180
ic3p 0 o3p dc 0 ac 0
ic3n 0 o3n dc 0 ac 0
b3p s3p 0 v=0.45-0.5*(v(o3p)-v(o3n))
b3n s3n 0 v=0.45+0.5*(v(o3p)-v(o3n))
l3p s3p g3p {lbig}
l3n s3n g3n {lbig}
b3c s3c 0 v=v(ib3)+0.5*(v(o3p)+v(o3n))-0.9
l3c s3c xo3.vctrl {lbig}
cg3 xo3.vctrl 0 1e-18
xch3ap ha3p x3p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xch3an ha3n x3n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsh3ap ha3p o3n fa fab vdd 0 tgloop
xsh3an ha3n o3p fa fab vdd 0 tgloop
xss3ap ha3p vcm fb fbb vdd 0 tg
xss3an ha3n vcm fb fbb vdd 0 tg
xch3bp hb3p tb3p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xch3bn hb3n tb3n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xst3bp tb3p x3p fb 0 swn
xst3bn tb3n x3n fb 0 swn
xsu3bp tb3p vcmi fa 0 swn
xsu3bn tb3n vcmi fa 0 swn
xsh3bp hb3p o3n fb fbb vdd 0 tgloop
xsh3bn hb3n o3p fb fbb vdd 0 tgloop
xss3bp hb3p vcm fa fab vdd 0 tg
xss3bn hb3n vcm fa fab vdd 0 tg
xcl3p o3p 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcl3n o3n 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* open loop, 1 pF per side
xo4 vdd 0 g4p g4n o4p o4n vcm ib4 fa fb fab fbb ota
b4p s4p 0 v=0.45-0.5*(v(o4p)-v(o4n))
b4n s4n 0 v=0.45+0.5*(v(o4p)-v(o4n))
l4p s4p g4p {lbig}
l4n s4n g4n {lbig}
c4p g4p a4p 1
c4n g4n a4n 1
va4p a4p 0 dc 0 ac 0.5
va4n a4n 0 dc 0 ac 0.5 180
b4c s4c 0 v=v(ib4)+0.5*(v(o4p)+v(o4n))-0.9
l4c s4c xo4.vctrl {lbig}
xcl4p o4p 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcl4n o4n 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.control
let pm_worst = 360
let cm_worst = 360
let gain = 0
let k = 0

* two frozen phases
while k < 2
  if k = 1
    alter @vsel[dc] = 0
    alter @vselb[dc] = 1
  end

  * differential voltage injection
  ac dec 40 1k 10g
  let tv1 = -(v(x1p)-v(x1n))/(v(g1p)-v(g1n))
  let tv2 = -(v(x2p)-v(x2n))/(v(g2p)-v(g2n))
  let tv3 = -(v(x3p)-v(x3n))/(v(g3p)-v(g3n))
  if k = 0
    let g4 = db(v(o4p)-v(o4n))
    meas ac gain_ol find g4 at=1k
    let gain = gain_ol
  end
  set vplot = $curplot

  * differential current injection
  alter @vm1p[acmag] = 0
  alter @vm1n[acmag] = 0
  alter @vm2p[acmag] = 0
  alter @vm2n[acmag] = 0
  alter @vm3p[acmag] = 0
  alter @vm3n[acmag] = 0
  alter @ii1p[acmag] = 0.5
  alter @ii1n[acmag] = 0.5
  alter @ii2p[acmag] = 0.5
  alter @ii2n[acmag] = 0.5
  alter @ii3p[acmag] = 0.5
  alter @ii3n[acmag] = 0.5
  ac dec 40 1k 10g
  let is1 = i(vm1p)-i(vm1n)
  let is2 = i(vm2p)-i(vm2n)
  let is3 = i(vm3p)-i(vm3n)
  let ti1 = is1/(1-is1)
  let ti2 = is2/(1-is2)
  let ti3 = is3/(1-is3)
  let tv1 = {$vplot}.tv1
  let tv2 = {$vplot}.tv2
  let tv3 = {$vplot}.tv3
  let t1 = (tv1*ti1-1)/(tv1+ti1+2)
  let t2 = (tv2*ti2-1)/(tv2+ti2+2)
  let t3 = (tv3*ti3-1)/(tv3+ti3+2)
  let t1db = db(t1)
  let t2db = db(t2)
  let t3db = db(t3)
  let t1ph = 180/pi*cph(t1)
  let t2ph = 180/pi*cph(t2)
  let t3ph = 180/pi*cph(t3)
  meas ac f1 when t1db=0
  meas ac f2 when t2db=0
  meas ac f3 when t3db=0
  meas ac t1dc find t1db at=1k
  meas ac t2dc find t2db at=1k
  meas ac t3dc find t3db at=1k
  meas ac p1 find t1ph at=f1
  meas ac p2 find t2ph at=f2
  meas ac p3 find t3ph at=f3
  let pm1 = 180+p1
  let pm2 = 180+p2
  let pm3 = 180+p3
  echo "phase $&k differential: integ1 $&pm1 deg at $&f1 Hz, integ2 $&pm2 deg at $&f2 Hz, hold $&pm3 deg at $&f3 Hz"
  if pm1 < pm_worst
    let pm_worst = pm1
  end
  if pm2 < pm_worst
    let pm_worst = pm2
  end
  if pm3 < pm_worst
    let pm_worst = pm3
  end

  * common mode, control node free
  alter @ii1p[acmag] = 0
  alter @ii1n[acmag] = 0
  alter @ii2p[acmag] = 0
  alter @ii2n[acmag] = 0
  alter @ii3p[acmag] = 0
  alter @ii3n[acmag] = 0
  alter @ic1p[acmag] = 0.5
  alter @ic1n[acmag] = 0.5
  alter @ic2p[acmag] = 0.5
  alter @ic2n[acmag] = 0.5
  alter @ic3p[acmag] = 0.5
  alter @ic3n[acmag] = 0.5
  ac dec 40 1k 10g
  let z1 = v(o1p)+v(o1n)
  let z2 = v(o2p)+v(o2n)
  let z3 = v(o3p)+v(o3n)
  set zplot = $curplot

  * common mode, control node held
  alter @cg1[capacitance] = 1
  alter @cg2[capacitance] = 1
  alter @cg3[capacitance] = 1
  ac dec 40 1k 10g
  let c1 = (v(o1p)+v(o1n))/{$zplot}.z1 - 1
  let c2 = (v(o2p)+v(o2n))/{$zplot}.z2 - 1
  let c3 = (v(o3p)+v(o3n))/{$zplot}.z3 - 1
  let c1db = db(c1)
  let c2db = db(c2)
  let c3db = db(c3)
  let c1ph = 180/pi*cph(c1)
  let c2ph = 180/pi*cph(c2)
  let c3ph = 180/pi*cph(c3)
  meas ac fc1 when c1db=0
  meas ac fc2 when c2db=0
  meas ac fc3 when c3db=0
  meas ac q1 find c1ph at=fc1
  meas ac q2 find c2ph at=fc2
  meas ac q3 find c3ph at=fc3
  let cpm1 = 180+q1
  let cpm2 = 180+q2
  let cpm3 = 180+q3
  echo "phase $&k common mode: integ1 $&cpm1 deg at $&fc1 Hz, integ2 $&cpm2 deg at $&fc2 Hz, hold $&cpm3 deg at $&fc3 Hz"
  if cpm1 < cm_worst
    let cm_worst = cpm1
  end
  if cpm2 < cm_worst
    let cm_worst = cpm2
  end
  if cpm3 < cm_worst
    let cm_worst = cpm3
  end

  * restore the injections for the next phase
  alter @cg1[capacitance] = 1e-18
  alter @cg2[capacitance] = 1e-18
  alter @cg3[capacitance] = 1e-18
  alter @ic1p[acmag] = 0
  alter @ic1n[acmag] = 0
  alter @ic2p[acmag] = 0
  alter @ic2n[acmag] = 0
  alter @ic3p[acmag] = 0
  alter @ic3n[acmag] = 0
  alter @vm1p[acmag] = 0.5
  alter @vm1n[acmag] = 0.5
  alter @vm2p[acmag] = 0.5
  alter @vm2n[acmag] = 0.5
  alter @vm3p[acmag] = 0.5
  alter @vm3n[acmag] = 0.5
  let k = k + 1
end

echo "gain_db = $&gain"
echo "pm_deg = $&pm_worst"
echo "cm_pm_deg = $&cm_worst"
.endc
.end

bias_start: bias generator start-up on a 10 us supply ramp

vdd vdd 0 pwl(0 0 10u {vdd})
vrp refp_src 0 pwl(0 0 10u 1.2)
vrn refn_src 0 pwl(0 0 10u 0.6)
rrp refp_src refp 50
rrn refn_src refn 50

xdut vdd 0 refp refn vcm vcmi ib1 ib2 ib3 bias

* diode loads like the ota input
vs1 ib1 d1 0
vs2 ib2 d2 0
vs3 ib3 d3 0
xd1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.save i(vs1) i(vs2) i(vs3) vcm vcmi
.control
tran 10n 40u

* settling band of 5% around the current at 40 us
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let n = length(i1) - 1
let e1 = abs(i1 / i1[n] - 1)
let e2 = abs(i2 / i2[n] - 1)
let e3 = abs(i3 / i3[n] - 1)
meas tran t1 when e1=0.05 cross=last
meas tran t2 when e2=0.05 cross=last
meas tran t3 when e3=0.05 cross=last

let start = t1
if t2 > start
  let start = t2
end
if t3 > start
  let start = t3
end
let start_us = start * 1e6
let ib_ua = i1[n] * 1e6
echo "final ib1 (uA) $&ib_ua"
echo "start_us = $&start_us"
.endc
.end

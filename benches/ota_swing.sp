HEMQAD ota_swing: OTA differential DC gain over the output swing, with the bias block

* supply, references, bias
* bias block, a plain include where the configuration does not list it
.include $ROOT/blocks/bias.spice
vsup vdd 0 {vdd}
vrefp refp_s 0 1.2
vrefn refn_s 0 0.6
rrefp refp_s refp 50
rrefn refn_s refn 50
xb vdd 0 refp refn vcm vcmi ib1 ib2 ib3 bias
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clock lines held in q0, through the drivers' resistance
vfa fa_s 0 {vdd}
vfab fab_s 0 0
vfb fb_s 0 0
vfbb fbb_s 0 {vdd}
rfa fa_s fa 50
rfab fab_s fab 50
rfb fb_s fb 50
rfbb fbb_s fbb 50

* the OTA's own supply, for its current
vota vdd vdd_ota 0
xamp vdd_ota 0 inp inn outp outn vcm ib1 fa fb fab fbb ota

* dc servos
* The inputs follow the target minus the output, so the output sits at the target and the input
* difference is the OTA's own error. vctrl has no dc path in a frozen quarter, so it is held where
* the refresh capacitors hold it in steady state (vctrl - ib = output common mode - vcm), within
* 0.1 V of ib so that the sweep cannot fall into a second state with both outputs low.
vtarget target 0 0
binp inp_s 0 v = v(vcmi) + 0.5 * (v(target) - v(outp) + v(outn))
binn inn_s 0 v = v(vcmi) - 0.5 * (v(target) - v(outp) + v(outn))
bctrl ctrl_s 0 v = v(ib1) + max(-0.1, min(0.1, 0.5 * (v(outp) + v(outn)) - v(vcm)))
rinp inp_s inp 1k
rinn inn_s inn 1k
rctrl ctrl_s xamp.vctrl 10k

* At reltol 1e-4 the output is only resolved to about 0.1 mV, as large as the input error at
* 70 dB, and single points of the sweep came out off the curve.
.option reltol=1e-5

.control
dc vtarget -0.75 0.75 0.005
set wr_singlescale
set wr_vecnames
wrdata ota_swing.dat v(outp) v(outn) v(inp) v(inn)
wrdata ota_supply.dat i(vota)
.endc
.end

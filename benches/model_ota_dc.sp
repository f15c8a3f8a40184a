HEMQAD model: OTA input error against its differential output, DC sweep with the bias block
* python3 -m hemqad.model adds the header, the cells and the analysis.

* supply, references, bias
vsup vdd 0 {vdd}
vrefp refp_s 0 1.2
vrefn refn_s 0 0.6
rrefp refp_s refp 50
rrefn refn_s refn 50
xb vdd 0 refp refn vcm vcmi ib1 ib2 ib3 bias
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clock lines held in q0
vfa fa 0 {vdd}
vfab fab 0 0
vfb fb 0 0
vfbb fbb 0 {vdd}

xamp vdd 0 inp inn outp outn vcm ib1 fa fb fab fbb ota

* The inputs follow the target minus the output, so the loop holds the output near the target
* and the input difference is the OTA's own. The switched-capacitor CMFB has no DC path in a
* frozen quarter, so vctrl is servoed to hold the outputs' common mode cm_offset above vcm, the
* level at which the OTA's own switched-capacitor loop holds it in the settling run; the model
* bench sets cm_offset from that run.
vtarget target 0 0
* The servos reach their nodes through resistors, as in the ota_swing bench, and vctrl is held
* within 0.1 V of ib. Unbounded, the sweep of the drawn OTA at ff_hot fell at some steps into a
* second operating point with both outputs below 0.45 V.
binp inp_s 0 v = v(vcmi) + 0.5 * (v(target) - v(outp) + v(outn))
binn inn_s 0 v = v(vcmi) - 0.5 * (v(target) - v(outp) + v(outn))
bctrl ctrl_s 0 v = v(ib1) + max(-0.1, min(0.1, 0.5 * (v(outp) + v(outn)) - v(vcm) - cm_offset))
rinp inp_s inp 1k
rinn inn_s inn 1k
rctrl ctrl_s xamp.vctrl 10k

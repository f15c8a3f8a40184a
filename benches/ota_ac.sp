OTA loops: the chain's filter and hold with a loop probe at each OTA, clock lines held in one quarter
* python3 -m hemqad.loops adds the filter, hold and bias as the chain instantiates them, with
* every ota instance swapped for ota_loop, the clock lines of each quarter and the analyses.

* supply and references
vsup vdd 0 {vdd}
vgnd vss 0 0
vrefp refp_src 0 1.2
rrefp refp_src refp 50
vrefn refn_src 0 0.6
rrefn refn_src refn 50

* share lines of the array, parked at mid-rail
* Through 1 MOhm, because outside q1 the filter's input gates tie these lines to vcm, and with an
* ideal source there the operating point of quarter 3 did not converge.
vsharep sharep_src 0 0.9
vsharen sharen_src 0 0.9
rsharep sharep_src sharep 1meg
rsharen sharen_src sharen 1meg

* hold buffer's load, as in the chain benches
cloadp outp 0 2p
cloadn outn 0 2p

* The real ota cell with a break between its outputs (drvp, drvn) and the network (loadp, loadn).
* vbrk injects a voltage in series and iinj a current at the cell side (Middlebrook's double
* injection); both are zero unless the analysis turns them on.
.subckt ota_loop vdd vss inp inn outp outn vcm ib fa fb fab fbb
xcore vdd vss ginp ginn drvp drvn vcm ib fa fb fab fbb ota
vinp inp ginp 0
vinn inn ginn 0
vbrkp loadp drvp dc 0 ac 0
vbrkn loadn drvn dc 0 ac 0
vportp loadp outp 0
vportn loadn outn 0
iinjp 0 drvp dc 0 ac 0
iinjn 0 drvn dc 0 ac 0

* dc servos
* The summing nodes and vctrl have no dc path in a frozen quarter, so 1 TH inductors set their
* operating point: inputs at vcmi with the outputs balanced, and vctrl where the refresh
* capacitors hold it in steady state (vctrl - ib = output common mode - vcm), within 0.1 V of ib.
* They are open at the analysis frequencies. vcmi is tied in from the bench's top level.
bsrvp srvp 0 v = v(vcmi) - 0.5 * (v(drvp) - v(drvn))
bsrvn srvn 0 v = v(vcmi) + 0.5 * (v(drvp) - v(drvn))
lsrvp srvp ginp 1t
lsrvn srvn ginn 1t
bsrvc srvc 0 v = v(ib) + 0.1 * tanh(10 * (0.5 * (v(drvp) + v(drvn)) - v(vcm)))
lsrvc srvc xcore.vctrl 1t

* Newton starts at the servos' targets. Without this the drawn OTA's operating point failed in
* one quarter at tt or at ff_hot, whichever way the vctrl servo was bounded, because gmin and
* source stepping start far from it.
.nodeset v(drvp)=0.9 v(drvn)=0.9 v(ginp)=0.45 v(ginn)=0.45

* vctrl held at ac ground for the common-mode loop, open otherwise
* Holding vctrl also grounds the far plates of the sense capacitors, which adds well under 0.1 pF
* to each output, against the picofarads of the network.
cheld xcore.vctrl vss 1e-18
.ends ota_loop

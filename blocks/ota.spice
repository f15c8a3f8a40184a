* Fully differential folded-cascode OTA, PMOS input, switched-capacitor CMFB
.subckt ota vdd vss inp inn outp outn vcm ib fa fb fab fbb

* bias from ib
* 10 uA diode, reference for the sinks
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10 uA into the pmos diode
xmb1 pbias ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pmos unit, 10 uA
xmb2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 10 uA into the ncas diode
xmb3 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* weak diode, 0.21 V on the sinks at ff_hot and 0.17 V at ss_cold
* At 0.6 um the sinks sat at 0.41 V at ff_hot, and the output cascode left
* saturation below about 0.68 V out, which bowed the staircase by 0.87 LSB.
xmb4 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 uA from the pcas diode
xmb5 pcas ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak diode, 0.17 V on the loads at ss_cold
xmb6 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 12 units, 120 uA
xmt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2 ad=111.4 as=111.4 pd=768.6 ps=768.6
* gm 0.7 mS at 60 uA
xmi1 fold1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.75 ad=29 as=29 pd=200.6 ps=200.6
xmi2 fold2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.75 ad=29 as=29 pd=200.6 ps=200.6

* folding sinks
* 5 units fixed, 50 uA
xms1 fold1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xms2 fold2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 5 units under cmfb, 50 uA
xmc1 fold1 vctrl vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc2 fold2 vctrl vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascodes and loads
* long for gain, 40 uA
xmn1 outn ncas fold1 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn2 outp ncas fold2 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* low vdsat for 1.25 V swing
xmp1 outn pcas top1 vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1.5 ad=20.88 as=20.88 pd=144.6 ps=144.6
xmp2 outp pcas top2 vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1.5 ad=20.88 as=20.88 pd=144.6 ps=144.6
* 4 units, 40 uA
xml1 top1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6
xml2 top2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6

* output compensation
* margin with light loads
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* switched-capacitor cmfb
* sense caps, 0.2 pF
xcc1 vctrl outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc2 vctrl outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* refresh caps, 0.1 pF
xcs1 sr1 sl1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcs2 sr2 sl2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* fa: refresh caps to vcm and ib
* small, charge only
xs1n sl1 fa vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p sl1 fab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n sr1 fa ib vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p sr1 fab ib vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5n sl2 fa vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5p sl2 fab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6n sr2 fa ib vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6p sr2 fab ib vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fb: refresh caps across outputs and vctrl
* small, charge only
xs3n sl1 fb outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p sl1 fbb outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4n sr1 fb vctrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4p sr1 fbb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs7n sl2 fb outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7p sl2 fbb outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs8n sr2 fb vctrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8p sr2 fbb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vctrl otherwise has no dc path, so this off device gives the operating point
* vctrl = ib (balanced currents). Its leakage is far below the refresh charge.
xmk vctrl vss ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ota

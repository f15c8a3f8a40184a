* Fully differential folded-cascode OTA, PMOS input, switched-capacitor CMFB
* Fingers as drawn are given beside each device (fingers x finger width); 48 in all, with
* the input pair's two dummies.
.subckt ota vdd vss inp inn outp outn vcm ib fa fb fab fbb

* bias from ib
* 10 uA diode, reference for the sinks; 1 x 8 um
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10 uA into the pmos diode; 1 x 8 um
xmb1 pbias ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pmos unit, 10 uA; 1 x 32 um
xmb2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 10 uA into the ncas diode; 1 x 32 um
xmb3 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* weak diode, 0.28 V on the sinks at tt, 0.22 V at ss -20 C, 0.36 V at ff 85 C; 1 x 1.2 um
* Wider puts the sinks into triode at ss; narrower pushes the cascode into triode at
* 0.6 V out at ff.
xmb4 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 10 uA from the pcas diode; 1 x 8 um
xmb5 pcas ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak diode; 1 x 3 um
* At 1.62 V and 1.2 V out only 0.42 V is left for load and cascode, and this width
* splits it about evenly.
xmb6 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair
* 14 units, 140 uA; 4 x 112 um
xmt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=448 l=2 ad=129.9 as=129.9 pd=896.6 ps=896.6
* 1 um halves the drain conductance on the fold nodes against 0.75 um; 4 x 25 um each, common centroid
xmi1 fold1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
xmi2 fold2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* folding sinks, 95 uA a side
* 4.75 units fixed; 1 x 38 um each, between the cmfb pair
xms1 fold1 ib vss vss sky130_fd_pr__nfet_01v8 w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58
xms2 fold2 ib vss vss sky130_fd_pr__nfet_01v8 w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58
* 4.75 units under cmfb; 1 x 38 um each
xmc1 fold1 vctrl vss vss sky130_fd_pr__nfet_01v8 w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58
xmc2 fold2 vctrl vss vss sky130_fd_pr__nfet_01v8 w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58

* cascodes and loads, 25 uA
* The load current sets the slew rate of each output, so it is not cut further for gain.
* wide for low vdsat at 0.6 V out; 1 x 48 um each
xmn1 outn ncas fold1 vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2 outp ncas fold2 vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* low vdsat at 1.2 V out and 1.62 V; 2 x 63 um each
xmp1 outn pcas top1 vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=1 ad=36.54 as=36.54 pd=252.6 ps=252.6
xmp2 outp pcas top2 vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=1 ad=36.54 as=36.54 pd=252.6 ps=252.6
* 2.5 units; 2 x 40 um each
xml1 top1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
xml2 top2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6

* output compensation
* margin with light loads, small enough to keep slewing short at ss
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* switched-capacitor cmfb
* sense caps, 0.2 pF
xcc1 vctrl outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc2 vctrl outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* refresh caps, 0.1 pF
xcs1 sr1 sl1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcs2 sr2 sl2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* fa: refresh caps to vcm and ib
* small, charge only; one finger each
* ib sits near 0.7 V, where a lone nmos conducts at every corner.
xs1n sl1 fa vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p sl1 fab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n sr1 fa ib vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5n sl2 fa vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5p sl2 fab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6n sr2 fa ib vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fb: refresh caps across outputs and vctrl
* small, charge only; one finger each
xs3n sl1 fb outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p sl1 fbb outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4n sr1 fb vctrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7n sl2 fb outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7p sl2 fbb outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs8n sr2 fb vctrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vctrl otherwise has no dc path, so this off device gives the operating point
* vctrl = ib (balanced currents). Its leakage is far below the refresh charge.
xmk vctrl vss ib vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ota

* Constant-gm bias generator with start-up, vcm and vcmi dividers
.subckt bias vdd vss refp refn vcm vcmi ib1 ib2 ib3

* beta-multiplier core
* lvt for headroom at 1.62 V
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* unit diode
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four units
xmn2 vbp vbn src vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 9.4 kOhm, 10 uA at tt
xrs src vss vss sky130_fd_pr__res_high_po w=1 l=28.5

* 10 uA outputs
xmo1 ib1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo2 ib2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo3 ib3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up
* While vbn is low, su pulls vbp to ground and the core starts. Once running,
* xms2 holds su near ground, so xms3 is off and the core is left alone.
* weak pull-up, under 0.5 uA
xms1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2 su vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 vbp su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm divider
* 33 kOhm units, 4.6 uA from refp
xr1 refp rm1 vss sky130_fd_pr__res_high_po w=0.35 l=32
xr2 rm1 vcm vss sky130_fd_pr__res_high_po w=0.35 l=32
xr3 vcm rm2 vss sky130_fd_pr__res_high_po w=0.35 l=32
xr4 rm2 refn vss sky130_fd_pr__res_high_po w=0.35 l=32

* vcmi divider, 1:3 from refn
xr5 refn vcmi vss sky130_fd_pr__res_high_po w=0.35 l=32
xr6 vcmi ri1 vss sky130_fd_pr__res_high_po w=0.35 l=32
xr7 ri1 ri2 vss sky130_fd_pr__res_high_po w=0.35 l=32
xr8 ri2 vss vss sky130_fd_pr__res_high_po w=0.35 l=32

* decoupling, 3.6 pF each
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bias

* Switched-capacitor Bessel biquad, 30 kHz at 2 MHz, with a split charge-sharing input

* The networks and the OTA come from the configuration's netlist, drawn or as schematics, so this
* level includes none of them.
.subckt biquad vdd vss inp inn outp outn vcm vcmi ib1 ib2 q0 q1 q2 q3 q0b q1b q2b q3b fa fb fab fbb q0h q1h q2h q3h fah fbh

* outp/outn are valid (held) in q0 and q2, and move in q1 and q3

* split charge-sharing input
xinput vdd vss inp inn sum1p sum1n vcm vcmi q0 q2 q0b q1b q2b q3b q0h q1h q2h q3h fb biquad_input

* both integrators' capacitors and the outer loop
xnetwork vdd vss sum1p sum1n v1p v1n sum2p sum2n outp outn vcm vcmi fa fb fab fbb fah fbh biquad_network

* integrators
xamp1 vdd vss sum1n sum1p v1p v1n vcm ib1 fa fb fab fbb ota
xamp2 vdd vss sum2n sum2p outp outn vcm ib2 fa fb fab fbb ota

* estimated loads of the wires between the networks and the OTAs
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_sum1p sum1p vss 10f
cw_sum1n sum1n vss 10f
cw_v1p v1p vss 15f
cw_v1n v1n vss 15f
cw_sum2p sum2p vss 10f
cw_sum2n sum2n vss 10f
cw_outp outp vss 20f
cw_outn outn vss 20f
.ends biquad

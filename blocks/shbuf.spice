* Ping-pong flip-around sample-and-hold buffer, gain one

* The network and the OTA come from the configuration's netlist, drawn or as schematics.
.subckt shbuf vdd vss inp inn outp outn vcm vcmi ib q0 q1 q2 q3 q0b q1b q2b q3b fa fb fab fbb q0h q1h q2h q3h fah fbh

* both capacitor pairs and their switches
xnetwork vdd vss inp inn sump sumn outp outn vcmi q0 q1 q2 q3 q0b q1b q2b q3b q0h q1h q2h q3h shbuf_network

* amplifier
xamp vdd vss sumn sump outp outn vcm ib fa fb fab fbb ota

* estimated loads of the wires between the network and the OTA
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_sump sump vss 10f
cw_sumn sumn vss 10f
cw_outp outp vss 20f
cw_outn outn vss 20f
.ends shbuf

# HEMQAD

HEMQAD is a 10-bit, 1 MS/s fully differential audio DAC for SKY130, running from 1.62 to 1.98 V over -20 to 85 C. A bit sequencer skews each word into the four 250 ns quarters of the pipeline. Two chains of eleven 0.98 pF MIM capacitors then convert it by serial charge bisection (the Wang-Temes quasi-passive technique), and the last capacitor of each chain shares its charge with the split input of a switched-capacitor Bessel biquad. A ping-pong sample-and-hold buffer holds each filtered sample, so the differential output (about +-0.57 V full scale around 0.9 V, below the references' +-0.6 V because c9 shares its charge with the filter's input halves) changes once every 500 ns.

The biquad is the delay-normalised second-order Bessel of "A MOSCAP Pipeline Pseudo Passive DAC" (Behera, M.S. thesis, Oregon State University, 2005), Section 4.3.1, H(s) = 1.065917e11 / (s^2 + 5.65487e5 s + 1.065917e11). Its 30 kHz is the pass-band edge that scales the frequency, not the -3 dB point, which lies at 40.85 kHz. At 20 kHz it is 0.68 dB down, where a Bessel with its -3 dB point at 30 kHz would be 1.30 dB down.

```
 d[9:0] -> qdac_seq -- s[9:0] --> qdac_drv -- hi/lo --> qdac_core -- share --> biquad --> shbuf --> outp/outn
 clk1, clk2 -> clkgen -- q0..q3, fa, fb, complements, h lines --> drv, core, biquad, shbuf
 refp, refn -> qdac_core, bias -- vcm, vcmi, ib1..ib3 --> OTAs and switched capacitors
```

| Block | File | Contents | MOSFET instances |
|---|---|---|---|
| hemqad | blocks/hemqad.spice | top level | |
| qdac_seq | rtl/qdac_seq.sv | 31 flip-flops, run in the chain as RTL in Icarus through ngspice's d_cosim | 0 |
| clkgen | blocks/clkgen.spice | Johnson state (four MIM storage capacitors), decode, non-overlap, top-plate lag and line drivers, hand-written transistors | 160 |
| qdac_drv | blocks/qdac_drv.spice | precharge gating and drivers, kit cells | 146 |
| qdac_core | blocks/qdac_core.spice, layout/qdac_core.tcl | 22 unit MIM capacitors and their switches, drawn in Magic and simulated from its extraction | 136 |
| biquad | blocks/biquad.spice | two integrators (two OTAs) beside biquad_input and biquad_network | the two OTAs |
| biquad_input | blocks/biquad_input.spice, layout/biquad_input.tcl | split charge-sharing input held at vcm between shares, 8 units of 10.81 um, drawn and simulated from its extraction | 36 |
| biquad_network | blocks/biquad_network.spice, layout/biquad_network.tcl | integrating, loop, forward and damping capacitors, 48 units of 10.81 um, and their switches, drawn and simulated from its extraction | 36 |
| shbuf | blocks/shbuf.spice | ping-pong flip-around sample-and-hold (one OTA) beside shbuf_network | the OTA |
| shbuf_network | blocks/shbuf_network.spice, layout/shbuf_network.tcl | two pairs of 22 um hold capacitors and their switches, drawn and simulated from its extraction | 36 |
| ota | blocks/ota.spice, layout/ota.tcl | PMOS-input folded cascode with switched-capacitor CMFB, drawn in Magic and simulated from its extraction | 33 in the schematic, 44 drawn |
| bias | blocks/bias.spice | constant-gm core with start-up, vcm and vcmi dividers | 10 |

The chain has 704 MOSFET instances in all with the drawn OTA's 48 fingers in each of its three OTAs (`python3 -m hemqad.instances RUN/run.sp` on a chain deck that signoff wrote, see Run time). A kit cell counts one instance per finger. Every mid-rail switch is a plain lvt transmission gate, because the switch_r bench shows each switch class inside its on-resistance budget at every corner (see the Switches document in doc/). The clock boosters and the thick-oxide switch class are therefore not built, and each h line carries the phase of its q line, held back with the b line by two long inverters (about 2 ns at tt) so that every bottom plate opens before its top-plate gate. The core, the OTA and the filter's and the hold's switched-capacitor networks are drawn, clean in DRC and LVS, and the chain benches simulate their extractions (a configuration of kind analog for each, and their layout keys in signoff/hemqad.toml, see the Drawn core and Drawn networks documents in doc/). Every control line of the drawn core runs between vss shields, so no line couples more than 0.93 % of its capacitance into another. Consecutive nodes of a chain still couple by 0.46 to 0.65 fF, so each node precharges in the second of the two quarters in which its bit is held, when the next node idles, and the filter's input nodes are held at vcm between shares (R20 in doc/design_review.rst).

## Results

Every figure below was printed by the CI run of `.ci/run` on a fresh clone of commit 7cbc061 with an empty HOME (`signoff run` on each configuration, called by `make test`), which ended SIGNOFF PASS for ota, qdac_core, biquad_input, biquad_network and shbuf_network and SIGNOFF OPEN for hemqad, whose one open item is the planted fault ota_small_compensation, no longer caught since the OTA's redesign (signoff/pending). Its circuit has the OTA's refresh switches redrawn (The OTA, below) and the clock generator's storage capacitors ("Flip-flop state flipped by the solver" in doc/failures.rst). The chain rows (codes, stair, agree) simulate the extracted core, the extracted OTA and the three extracted networks with every other block as its schematic, the networks' rows each network's extraction against its schematic, the OTA and settling rows the extracted OTA with the bias block as its schematic, the bias, clock and switch rows the schematic, and the model rows the real-number model with its parameters from block runs at the same corner. One bench at one corner is `signoff sim signoff/hemqad.toml BENCH --corner CORNER`. doc/datasheet.rst gives every row with its limit, source and run.

| Figure | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Settled-code error, codes 0, 511, 512, 1023 (LSB), extracted core and OTA | codes | 0.0281 | 0.0341 | 0.0366 | 1 at tt, 1.5 at every corner |
| Settled-code error, three fixed-seed mismatch samples at tt (LSB), extracted core and OTA | codes | 0.1070 / 0.0583 / 0.0501 | | | 1 max |
| Difference between the two holds at a steady code (LSB) | codes | 0.0459 | 0.0352 | 0.0543 |  |
| First integrator's input common mode while converting (V) | codes | 0.4487 | 0.4518 | 0.4454 |  |
| Power from the supply and both references (mW) | codes | 1.3063 | 0.8310 | 2.1164 | 3.5 max at tt |
| Time from the release of reset to settled code 1023 (us) | codes | 34.074 | 34.074 | 34.074 | 36 max |
| Reads of s above a quarter of vdd while reset is held | codes | 0 | 0 | 0 | 0 max |
| Reads of s between a quarter and three quarters of vdd | codes | 0 | 0 | 0 | 0 max |
| Staircase, 16 codes, largest error from the endpoint line (LSB), extracted core and OTA | stair | 0.1098 |  |  | 1 max |
| Codes 0, 128, 256, 767, 896 and 1023 read as the codes bench reads them, largest error from the endpoint line (LSB), extracted core and OTA | agree | 0.1026 | 0.1496 | 0.1031 | 1 max |
| Core alone, settled-code error (LSB), extracted | core_codes | 0.0533 | 0.0455 | 0.0632 | 1.5 max |
| Input halves A against B and P against N, extracted against the schematic (%) | input_ratios | 0.2349 | 0.1428 | 0.2421 | 1 max |
| Filter ratios (damping/forward, forward and damping/Ci2, loop/Ci1) and P against N, extracted against the schematic (%) | filter_ratios | 0.5032 | 0.3617 | 0.4698 | 1 max |
| Hold pairs 1 against 2 and P against N, extracted against the schematic (%) | hold_ratios | 0.0208 | 0.0136 | 0.0268 | 1 max |
| SFDR, -1 dBFS tone in 2048 samples, worst of 20 mismatch draws (dB), model | model | 78.76 | 78.62 | 78.22 | 70 min (76 stretch) |
| INL, worst of 20 mismatch draws, untrimmed (LSB), model | model | 0.1238 | 0.1254 | 0.1280 | 1 max |
| DNL, worst of 20 mismatch draws (LSB), model | model | 0.2138 | 0.2129 | 0.2147 |  |
| Response at 20 kHz against the ideal Bessel (dB), model | model | 0.1107 | 0.1108 | 0.1108 | 0.2 max (stretch) |
| Model against the chain on codes 128, 256, 767 and 896, largest difference in settled-code error (LSB) | agree | 0.0988 | 0.1435 | 0.1130 | 0.5 max |
| OTA DC gain at zero output, worst over -20 / 27 / 85 C (dB), extracted OTA | ota_ac | 72.0781 | 71.5278 | 71.8568 | 60 min |
| OTA DC gain at +-0.6 V differential output, worst over temperature (dB), extracted OTA | ota_swing | 69.9748 | 67.6804 | 68.9406 | 66 min |
| OTA supply current, largest over temperature (uA), extracted OTA | ota_swing | 250.214 | 202.655 | 324.145 |  |
| Differential loop phase margin, worst over temperature (deg), extracted OTA | ota_ac | 68.6958 | 69.3851 | 68.3181 | 50 min |
| Common-mode loop phase margin, worst over temperature (deg), extracted OTA | ota_ac | 70.5190 | 68.6152 | 72.5332 | 50 min |
| Integrator settling to 0.1 % of 0.4 V, worst over temperature (ns), extracted OTA | ota_settle | 52.54 | 64.01 | 37.89 | 100 max |
| Outputs' common mode from vcm, OTA in the integrator with its own switched-capacitor loop, worst over temperature (mV), extracted OTA | ota_settle | 2.7765 | -3.1432 | 8.4365 | -20 to 20 |
| Integrator's distance from its settled level 230 ns into the dump (ppm of the step), extracted OTA | ota_settle | 0.26031 | 0.52188 | 0.259696 |  |
| Bias start-up after a 10 us ramp, worst over temperature (us) | bias_start | 8.66334 | 8.70272 | 8.63391 | 20 max |
| Smallest gap between phases (ns) | clkgen_gap | 4.014 | 5.935 | 3.501 | 2 min |
| Smallest gap from the qdac_drv lines to the next share lines (ns) | clkgen_gap | 6.477 | 8.322 | 5.608 | 2 min |
| Missing or extra phase pulses over 20 us | clkgen_gap | 0 | 0 | 0 | 0 max |
| s[k] changes outside quarter 4n + k | seq_walk | 0 |  |  | 0 max |
| Failed checks of the sequencer's testbench around the model | seq_tb | 0 | | | 0 max |
| Unknown bits of s after reset, Icarus | seq_reset | 0 | | | 0 max |
| Routing violations, stock OpenROAD flow | seq_flow | 0 | | | 0 max |
| Worst setup and hold slack, slow and fast corners, 5 % derate (ns) | seq_flow | 124.6130 / 0.1966 | | | 0 min |
| Mismatches of the routed block's extraction against the flow's netlist, Magic and netgen | seq_flow | 0 | | | 0 max |

report.json holds the worst of each row. The figures at each corner were read from the post-scripts' and commands' logs of that run (build/signoff/NAME/spec/BENCH/CORNER/), and the ripple, common-mode, DNL, ss_cold and ff_hot power and core figures are in those logs only, because they are no rows. The OTA, settling and start-up rows give the worst over -20, 27 and 85 C at each corner. The core's area is 103,450 um2 (qdac_core.area_um2 of that run), drawn as below (`$PYTHON_EXE layout/plot.py build/layout/qdac_core.gds doc/core.png` after `make layout`). The staircase plot (doc/stair.png, `make stair-plot STAIR_RUN=build/signoff/hemqad/spec/stair/tt` on that run) shows the held output against code with the endpoint line and the error of each hold.

![Drawn core](doc/core.png)

![Staircase at tt, extracted core](doc/stair.png)

On the extracted core the settled-code error is now 0.02 to 0.03 LSB, as on the schematic core (0.028 and 0.029 LSB at tt and ff_hot, in the Start-up document). Consecutive nodes of a chain couple by 0.46 to 0.65 fF, and while each node precharged in both quarters of its bit, its step landed on the next pair while it shared, which cost 0.25 to 0.34 LSB. Each node now precharges in the second quarter alone, and the filter's input nodes, which float on the core's output lines between shares, are held at vcm outside q1 (R20 in doc/design_review.rst, and doc/failures.rst).

The staircase's largest error in that run is 0.1098 LSB (doc/stair.png), against 0.1161 LSB in the CI run of 5cf2d25 and 0.1115 LSB in the CI run of 72410c9, before the networks were drawn. With the first draw of the OTA it was 0.74 LSB at code 68 alone, with every other code within 0.13 LSB (CI run of 7c8a65a). The redraw changed the input pair's dummies and the wiring together (The OTA, below), so which of them moved code 68 was not isolated.

The staircase bow at ff_hot came from the OTA, whose NMOS cascode bias left the output cascode in triode at full swing (R18). The OTA has since been redesigned for gain at full swing (The OTA, below), and the agree bench now holds the bow at every corner on codes 128, 256, 767 and 896 (row staircase_bow on agree.chain_err_lsb), in place of the bow bench, which read codes 256 and 767 at ff_hot alone. An earlier bow at tt came from bottom plates that opened on the same edge as their top-plate gates, and clkgen holds the top-plate lines back by two long inverters (C2).

## The OTA

The OTA is a PMOS-input folded cascode with switched-capacitor common-mode feedback, one design in the filter's two integrators and in the hold. It was redesigned for gain at full swing. The output cascodes are wide and short (NMOS 48/1, lvt PMOS 126/1), so they keep a low saturation voltage at 0.6 and 1.2 V out, and the input pair is 1 um long, which halves its drain conductance on the folding nodes. The cascode branches carry 25 uA, which still slews the integrator within 66 to 74 ns at ss_cold, the tail carries 140 uA and each folding node sinks 95 uA. The refresh switches on the ib and vctrl side are single NMOS devices, since those nodes sit near 0.7 V. Its gain at +-0.6 V differential output is the row ota_swing_gain (66 dB at every corner and temperature, benches/ota_swing.sp, which also prints the gain at zero output and the OTA's own supply current). The design's target of 70 dB at full swing is missed at four of the nine corner and temperature points (ss_cold at 27 and 85 C, ff_hot at 85 C, and tt at 85 C by 0.03 dB), mostly because at 1.62 V and 1.2 V out only 0.42 V is left for the PMOS load and cascode (signoff/pending, and "OTA gain at full swing" in doc/failures.rst). Run at the corner crossings outside CI, the gain at full swing also misses the 66 dB row at 85 C at both crossings with a 1.62 V supply, 62.83 dB at ff_hot_lowv and 63.36 dB at ss_cold_lowrc, where the low-value resistors or the fast corner raise the OTA's current. This is not mended yet, and stands in signoff/pending (doc/crossings.rst). The OTA's switched-capacitor loop holds its outputs' common mode at vcm: the settling bench prints it (row ota_common_mode, within 20 mV), and the model sweeps its OTA at the level that the settling run reads, not at vcm.

layout/ota.tcl draws the OTA in Magic from the kit's device generators: an NMOS row and a PMOS row above a row of its six MIM capacitors, every device in a guard ring of its own, and a channel of metal2 tracks above each row, which the devices reach by metal3 stubs, with metal3 risers at the nearer side joining the channels. Each track runs from its net's first stub to its last. The input pair is one diffusion in common centroid (A, A, B, B, B, B, A, A, fingers of 25 um) in an n-well of its own tied to the tail, between two dummies wholly on the tail, so they load neither drain. The loads are interdigitated A, B, B, A, the four folding sinks are mirrored about their centre in one diffusion, and the cascode pairs and the capacitor pairs are drawn alike side by side. The input tracks run at the top of their channel beside vdd, away from the clocks and the outputs, and the two halves of the signal path lie mirrored about a vss track. The drawn OTA has 48 MOSFET fingers, against 33 devices in the schematic, and every chain bench and OTA bench simulates its extraction (its layout key in signoff/hemqad.toml). signoff/ota.toml holds its DRC, LVS and the full-swing gain of its extraction (row ota_swing_gain_drawn), and plants tests/faults/ota_refresh_wire.patch, which draws one refresh switch's drain to outp instead of vctrl. LVS catches it, and no simulated row was aimed at it. The picture comes from `$PYTHON_EXE layout/plot.py build/layout/ota.gds doc/ota.png 700` after `make layout`. Its area is 27,304 um2 (ota.area_um2 of `signoff run signoff/ota.toml` on a3371c6, which ended SIGNOFF PASS with DRC, LVS, the full-swing gain and the planted fault), against 25,913 um2 before the refresh switches were lifted (CI run of 5cf2d25). A first draw ran every track across the block and put the input pair's dummies on one drain, which slowed the integrator's settling at ss_cold and -20 C from 73.44 ns on the schematic to 94.03 ns. The redraw read 60.09 ns there, and with the drawn networks the CI run of 5cf2d25 reads 60.35 ns there and at worst 66.48 ns, at ss_cold and 85 C ("Drawn OTA's wiring and dummies" in doc/failures.rst). The loop bench holds its probes' operating point with nodesets at the servos' targets, without which the redrawn OTA's operating point failed in one quarter ("Loop bench without an operating point"). The refresh switches, the PMOS halves of their transmission gates and the leak device on vctrl hang from the top of their rows beside the channel, with a stub of the bulk between each one's strips and its clock, and the channels carry vcm and ib between the clock tracks and the refresh plates' tracks. Drawn first at the foot of their rows, their clock stubs ran beside the refresh plates' stubs for up to 120 um, and the clocks held the outputs' common mode 72.6 mV above vcm in the settling bench at tt, against -0.3 mV for the schematic, which at 1.62 V and 85 C cost the chain its SFDR ("Drawn OTA's common mode above vcm" in doc/failures.rst). The planted fault tests/faults/ota_switches_at_foot.patch draws them at the foot again, and the row ota_common_mode catches it.

![Drawn OTA](doc/ota.png)

benches/static_crossings.toml holds the chain's SFDR at 1.62 V and 85 C with low-value resistors and capacitors, on fast transistors (ff_hot_lowv) and on slow ones (ss_hot_lowv), where the OTA has the least headroom (row sfdr_static_hot_lowv, 70 dB, the specification's SFDR limit at two of its crossings). Its static bench (`python3 -m hemqad.static`) runs the chain on transistors from power-up on codes 0, 256, 511 and 1023, 767, 512 in two runs, the first code held 50 words and the others 36, reads each code as the codes bench does, fits a cubic through the six levels and passes the specification's -1 dBFS tone's codes through it with the harmonics unfiltered, since the bow arises after the filter's poles. On the earlier draw it read 68.63 dB at ff_hot_lowv, and on a3371c6 it read 77.51 dB at ff_hot_lowv and 75.92 dB at ss_hot_lowv (`signoff run signoff/hemqad_lowv.toml` on a fresh clone of a5cd917, SIGNOFF PASS, the same configuration at its earlier path; Corner crossings in doc/). On the circuit of fbedc74, with the clock generator's storage capacitors, it reads 77.33 and 76.03 dB (the same command in a copy of 0bd21df with that clock generator, SIGNOFF PASS). It runs by hand with `make static-crossings` and never in CI, because CI did not finish within its limit of 7,200 s with it (see Run time); in CI the cause that it caught is held by the row ota_common_mode.

## The filter's and the hold's networks

The biquad's and the hold's switched capacitors, with their switches and without the OTAs, are three leaf cells (biquad_input, biquad_network and shbuf_network), each drawn by its own short Magic script under layout/ and simulated in every chain bench from its extraction. Every filter capacitor is a whole number of one 10.81 um unit (0.24 pF): the input halves 2 units each, the outer loop 1, Ci1 11, forward and damping 2 each, Ci2 8. Each hold capacitor is one unit of the array's 22 um. The whole units give a = 1/11 and b = e = 1/4 against the earlier 0.0943 and 0.2464, and the model's response at 20 kHz reads 0.1107 dB off the ideal Bessel at tt against 0.0240 dB before (row bessel_20k_stretch, 0.2 dB). Each capacitor's units are placed in common centroid inside a ring of dummies of the same unit, with the top plates on the summing-node side and the switches in rows beside their capacitors, the clock lines beyond them. The areas are 9,388.8 um2 (biquad_input), 25,655 um2 (biquad_network) and 20,695 um2 (shbuf_network), their area_um2 figures in the CI run of 5cf2d25.

Each network has a configuration of kind analog (signoff/biquad_input.toml, signoff/biquad_network.toml and signoff/shbuf_network.toml) with DRC, LVS and one row on the network alone. Its charge bench holds the summing nodes at vcmi, steps the driven nodes by +-0.1 V in alternate cycles of the real clock phases, and fits the charge that each capacitor moves into its summing node, on the extraction and on the schematic at once (`python3 -m hemqad.ratios input|filter|hold`). The row holds every ratio that sets the filter or the hold, and every P capacitor against its N twin, to 1 % of the schematic's. tests/test_networks.py prints the same ratios from the three extractions' capacitors (`make extract`, then `python3 -m pytest -s tests/test_networks.py`), all within 0.035 % of the schematic's, and the model bench takes the filter's and the hold's capacitors from the netlist it simulates. Magic puts about 94 aF/um2 between the plates of every MIM unit beside the kit's own device, so every extracted capacitor reads about 4.3 % high while the ratios keep. tests/faults/network_loop_unit.patch draws the loop unit at 10.76 um, which LVS passes inside its 1 % on w and l, and the filter's ratio row catches it at every corner. doc/networks.rst gives the floorplans and the extracted figures.

Split alone, before the units changed, the chain read err_lsb 0.0461 at tt (`signoff sim signoff/hemqad.toml codes --corner tt --samples 0` on 056e5d3) against 0.0428 in the CI run of 72410c9. With the networks drawn it read 0.0291 (the same command on 6fbca7e), as in the CI run of 5cf2d25.

![Drawn filter input](doc/biquad_input.png)

![Drawn filter network](doc/biquad_network.png)

![Drawn hold network](doc/shbuf_network.png)

The pictures come from `$PYTHON_EXE layout/plot.py build/layout/CELL.gds doc/CELL.png 700` for each cell after `make layout`.

## Real-number model

model/hemqad_model.sv follows the signal path as equations (model/README.rst gives its ports and parameter file). Each chain bisects charge over its eleven node totals in the quarters of the pipeline table, c9 shares with the filter's split input with the share's own charge, and each integrator and the hold buffer is a charge balance on its summing node with the OTA's input error over the output swing. The hold's feedback factor comes from its capacitors and the OTA's input capacitance, which the model bench reads at the OTA sweep's operating point, and each integrator keeps the leftover of its settling that ota_settle measures 230 ns into the dump phase. The model bench (`python3 -m hemqad.model`, a command bench) takes every parameter from runs at the same corner in the same signoff run: the node totals from the extracted core in signoff's netlist, the filter's and the hold's capacitors from the extracted networks there, the share charge from a short run of the core with clkgen and qdac_drv, the OTA's input error from a DC sweep of the OTA over its output swing, and its settling and its outputs' common mode from the integrator bench, which runs first. The sweep holds the outputs' common mode where the OTA's own switched-capacitor loop holds it in the integrator bench, not at vcm. Capacitor mismatch is drawn for 20 draws from fixed seeds with the kit's sigma at the drawn unit size, 4.7e-3 / sqrt(wc lc) with wc = lc = 22.15 um, which is 0.021 %. The model then runs in Icarus, and hemqad/spectrum.py and hemqad/linearity.py measure SFDR (a -1 dBFS tone in bin 21 of 2048 samples at 1 MS/s, 10.2539 kHz, because the specification's 10.254 kHz is 21.0002 cycles and so not coherent), INL and DNL over all 1024 codes against the endpoint line, and the response at 20 kHz against 1 kHz. SFDR and INL are the worst of the 20 draws.

The agree bench (`python3 -m hemqad.agree`) runs the chain on the extracted core and OTA and the model on the same codes at the same corner: codes 0, 128 and 256, and 1023, 896 and 767, in two chain runs from power-up, one code in each quarter of the range and none at mid-scale, where the model's share charge is fitted. Each code is held 50 words and read as the codes bench reads its codes, the mean of the last 10 reads in each hold, against the endpoint line through 0 and 1023 of the same runs, for the chain and the model alike. diff_lsb is the largest difference between their errors, and chain_err_lsb the chain's own largest error. The model holds no coupling between nodes. A version that held every node-to-node capacitor of the extraction matched the core bench's share levels, but not the chain (doc/failures.rst).

The planted fault tests/faults/ota_cascode_bias.patch draws the OTA's NMOS cascode-bias diode at its earlier 0.6 um, in the schematic and in the drawn OTA. The gain at zero output still meets its row, but the output cascode drops into triode at full swing at ff_hot, and the model's SFDR falls to 58.59 dB and its INL to 1.86 LSB (`signoff sim signoff/hemqad.toml model --corner ff_hot` on a patched copy of commit 7c8a65a after `make layout`). The planted fault tests/faults/ota_small_compensation.patch, which draws the compensation capacitors at 1.1 um in the schematic, is no longer caught: the redesigned OTA keeps the specification's 50 degrees without them, and it stands as a listed miss in signoff/pending (doc/failures.rst).

## Sequencer

rtl/qdac_seq.sv runs in the chain as RTL through d_cosim. tb/seq_tb.sv drives 4,000 random words from a fixed seed through it into the model and checks every s[k] against the pipeline's windows, and every word that the model's array takes against the word loaded three periods before. tb/seq_reset.sv starts with every flip-flop unknown, asserts rst_n with unknown data and counts unknown bits of s while reset is held and after release. flow/seq_flow.sh runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) on the same RTL with flow/qdac_seq.sdc, the ss_100C_1v60 and ff_n40C_1v95 libraries and a 5 % derate, and prints the routing violations and the worst setup and hold slack of both corners. Its own `make lvs` fails as installed, which stands in signoff/pending as a tool failure. In its place, the same bench writes the final netlist with power pins from the flow's final database (OpenROAD), extracts the final GDS with Magic and compares the two in netgen with the kit's setup, and prints lvs_mismatches (row sequencer_lvs, 0 max). Fill and tap cells hold no transistors and drop out of the comparison, while the power pins of every logic cell still check the rails and well ties. On a copy of a finished run, one changed net of the netlist and one cut wire of the layout each gave 2 mismatches, and deleting the tap cells gave 13. The planted fault tests/faults/seq_quarter_edge.patch moves the second quarter stage of four lanes to the falling edge of clk2, and seq_tb counts its failures.

## Simulator options

Every transient chain deck includes benches/chain_options.inc: KLU, gear integration at reltol 1e-3 and a 20 ns largest step, with ngspice's default charge tolerance (chgtol 1e-14 C), and tables printed with 12 digits. Any XSPICE device (here the sequencer's bridges) makes ngspice force trtol to 1 for the whole circuit, which doubled the chain's timepoints, so the decks set `xtrtol` back to 7. `make options-check` runs the four codes of the codes bench (0, 511, 512 and 1023, 50 words each from power-up) under these options and under the reference (trapezoidal rule, reltol 1e-4, 1 ns largest step, and trtol 1 as the bridges force it) at tt, ss_cold and ff_hot. Each code is its own run (benches/code_one.sp and benches/code_one_reference.sp), so that a reference corner takes the time of one code on four threads, and the four codes' held means are joined into one endpoint line, as the codes bench draws it. The check fails where err_lsb differs by more than 0.05 LSB.

| Corner | err_lsb, chain options | err_lsb, reference | Difference | Run time, chain options | Run time, reference |
|---|---|---|---|---|---|
| tt | 0.0237 | 0.0237 | -0.0000 | 47 to 48 min | 105 to 107 min |
| ss_cold | 0.0209 | 0.0176 | +0.0032 | 44 to 45 min | 108 min |
| ff_hot | 0.0332 | 0.0306 | +0.0026 | 47 to 48 min | 104 to 106 min |

These come from the runs of `make options-check` on the circuit of commit ab7f0de, with the first OTA, before its redesign. On the redesigned, drawn OTA the check was run at tt alone (`make options-check OPTIONS_CORNERS=tt OPTIONS_JOBS=2` on the circuit of b428890): err_lsb was 0.0431 under the chain options and 0.0259 under the reference, a difference of +0.0171 LSB, within the 0.05 LSB of the check. Its runs took 9.3 to 10.4 minutes and 24.9 to 25.9 minutes, eight at once on the 8 cores, with a few short runs beside them. It has not been run at ss_cold and ff_hot on this OTA. For those runs, the chain options' runs and the reference runs were made in two copies of the tree (the run targets of `make options-check`, and its comparison), with up to forty runs of one thread sharing the machine's 8 cores, among them the charge-tolerance trials below, so the times show the sharing more than the options. The chain options agree with the reference within 0.004 LSB at every corner. Joined from one-code runs, err_lsb under the chain options is within 0.004 LSB of the codes bench in the CI run of bea60ce (0.0273, 0.0198 and 0.0329), the same circuit run as one deck. The stair bench has not been run under the reference options; on an earlier cut with the bow, its single codes moved by up to 1.27 mV between `xtrtol` 7 and trtol 1.

The check judges err_lsb, and the clock generator's gap rows judge a time. `signoff sim benches/recorded.toml clkgen_gap --corner tt` on a copy whose clkgen_gap deck includes the reference options read 4.578 ns between phases and 6.616 ns from the qdac_drv lines to the next share lines, against 4.296 and 6.228 ns under the chain's options in the CI run of bea60ce: the chain's options read both gaps short, by 0.28 and 0.39 ns, on the safe side of their rows.

A larger charge tolerance cut the timed slice's work by up to 2.7 times, but it broke the clock generator (Run time below, and "Charge tolerance and the clock divider" in doc/failures.rst), so chgtol stays at its default.

## Run time

The chain holds 659 MOSFET instances in its schematic and 704 with the drawn OTA's 48 fingers in each of its three OTAs, 4 over the budget of 700. The input pair's eight fingers of 25 um, which keep its common centroid and its dummies off the drains, cost four instances more in each OTA than the first draw's four fingers of 50 um. Its rate is counted in Newton iterations and timepoints, because seconds follow the machine and its load. `make rate` (a 20 us slice at code 512, ss_cold, one thread) on the chain of b428890, with the redrawn OTA, took 1,984 Newton iterations, 369 accepted and 114 rejected timepoints per simulated microsecond and 7.7 s per microsecond, against 2,033, 371, 121 and 7.0 s for the circuit of dbd7fdb run beside it, with eight other runs on the machine's 8 cores. The drawn OTA therefore costs about a tenth more per simulated microsecond, and 3.9 against 3.5 ms per iteration. The budget of 3.5 s per simulated microsecond was 1,000 iterations and 155 accepted timepoints per microsecond on the machine where the slice first ran at 7.8 s per microsecond (2,229 iterations per microsecond, 3.5 ms each). Most timepoints of each quarter fall in the 20 ns of switching after its clock edge, at steps near 0.3 ns.

| Bench | Runs in CI | Wall time in the CI run of 7cbc061 | `minutes` |
|---|---|---|---|
| codes | tt, ss_cold, ff_hot and three mismatch samples at tt, six runs at once | 36.2 to 41.1 min | 60 |
| stair | four runs of 151 us at once, at tt | 29.6 min | 41 |
| agree | two runs of about 165 us at once with the model's block runs beside them, at each corner | 24.0 to 28.6 min a run | 46 |
| model | core run beside the settling run, then the OTA sweep at the settling run's common mode, then Icarus, at each corner, and again for the fault | 5.4 to 6.2 min | 15 |
| clkgen_gap | tt, ss_cold, ff_hot | 5.4 to 5.8 min | 8 |
| ota_ac | nine runs, three temperatures at each corner, and again for the fault | 0.4 to 0.5 min | 15 |
| ota_settle, ota_swing | nine runs each | 0.3 to 0.8 min | 1 (ota_swing) |
| ota_swing, in the OTA's configuration | nine runs, one at a time beside the chain's configuration | up to 58 s | 2 |
| core_codes | tt, ss_cold, ff_hot, extracted, in the core's configuration, one at a time beside the chain's | 5.7 to 12.4 min with its wait | |
| input_ratios, filter_ratios, hold_ratios | tt, ss_cold, ff_hot, two ngspice each, in the networks' configurations, and filter_ratios again for the fault | 13 to 32 s | 1 |
| seq_flow | once, two threads, with the routed block's LVS | 1.8 min | 4 |
| seq_tb, seq_reset, seq_walk | once each | a few seconds | 1 |
| static | never in CI: by hand with `make static-crossings`, ff_hot_lowv and ss_hot_lowv, two runs of 137 us at each, all four at once | 15.3 to 17.3 min a run beside one codes run, on the circuit of fbedc74 (Corner crossings in doc/) | 47 |

The wall times come from the times of each run's files and the runs' own logs. signoff runs eight benches or corners at a time, and a command bench counts as one while it runs four (stair) or two (agree) ngspice. `make signoff` starts the chain's configuration (hemqad) on every core and runs the drawn blocks' five configurations one after the other beside it, each on one core (`-j 1`); they were done 33 minutes into the run, while the chain's codes runs still ran.

The CI run of 7cbc061 took 67.2 minutes of wall time (4,031 s) and 456.5 minutes of processor time (user and system, of everything it ran) on 8 cores, of which the chain's configuration took 3,614 s in its rows and 375 s in its faults. The CI run of 0bd21df on the grader's machine, with the static bench as a configuration of its own after the chain's and the drawn blocks' configurations one after the other, was stopped at its limit of 7,200 s: the chain's configuration alone had taken 5,061 s in its rows and 580 s in its faults there, about 1.4 times as long as on the machine of 7cbc061. The static bench's four runs of 137 us (about 550 us of chain time, a fifth more chain work) therefore run by hand and not in CI, and the drawn blocks' configurations run beside the chain's; on a machine 1.4 times slower the run of 7cbc061 would take about 94 minutes. A second CI run, on a fresh clone of d3afc16 (the same circuit, with documents and the OTA configuration's ota_swing time-out changed), ran on the same machine about 1.5 times slower: the chain's rows took 5,318 s against 3,614 s, and it ended SIGNOFF FAIL for hemqad after 5,828 s wall and 593.0 processor minutes, because codes at tt sample 1 and sample 2, stair at tt and clkgen_gap at tt did not finish within their 60, 41 and 8 minutes; every other configuration passed, and every row that gave a value met its limit. signoff/hemqad.toml now sets patience = 2, which doubles every time-out, and no CI run has been made with it yet. The earlier CI run of 5cf2d25 took 59.3 and 375.5 minutes on another machine, 72410c9 55.8 and 358.3, b428890 65.5 and 422.1, 7c8a65a 66.0 and 408.6, dbd7fdb 46.5 and 312, and bea60ce 63.8 and 442, so the machines differ more than the commits.

The chain holds 659 MOSFET instances in its schematic and 704 with the drawn OTA's fingers; the clock generator's four storage capacitors are MIM devices and add no MOSFET. In simulator work the chain benches simulate 2,884 us of chain time in CI (codes 1,290, stair 604, agree 990) against 2,574 us before the agree bench's six codes (the old agree 486 and bow 194), 12 % more, on a chain that costs about a tenth more per simulated microsecond with the drawn OTA. CI's processor minutes therefore grew by about a fifth, not the tenth that was aimed at (signoff/pending). Retiring the bow bench into agree, drawing the OTA in fewer fingers than its first 54, and starting the loop bench's Newton solves at the servos' targets, which took ota_ac from 0.6 to 1.3 minutes a run down to 0.3 to 0.6, were the steps taken against it. The processor time alone, spread over 8 cores, is 45 to 57 minutes, so the aim of 30 minutes is out of reach with the chain as built, and it stands in signoff/pending with these attempts:

1. `xtrtol` 7 against the trtol of 1 that the sequencer's bridges force: it halved the chain's timepoints and agrees with the reference options (Simulator options above). Kept.
2. Fewer instances: the sequencer as RTL through d_cosim, one device a side in the line drivers, and the precharge in one quarter, 671 instances against 2,171 in the first chain. Kept.
3. A larger charge tolerance: chgtol 1e-13, 3e-13 and 1e-12 C took the timed slice to 1,252 and 212, 962 and 165, and 744 and 128 iterations and accepted timepoints per microsecond (3.4, 2.7 and 1.9 s per microsecond, five slices at once), but read the clock gap up to 1.4 ns short of the reference and stopped the clock divider at ff_hot at 3e-13 C (doc/failures.rst, "Charge tolerance and the clock divider"). Not kept.
4. Both configurations at once on every core in `make signoff` (CI run of cb41657): the core's three chain runs then shared the cores with the codes runs, which set CI's time, so that was not kept. The drawn blocks' configurations now run beside the chain's on one core each (CI run of 7cbc061). Kept.
5. ngspice's device bypass and looser Newton tolerances, on the first 8 us of the timed slice (ss_cold, one thread, circuit of 0bd21df): `bypass=1` gave 12,860 iterations against 12,944 with the default, `itl4=30` left the iterations and the 721 rejected timepoints as they were (so the rejections come from the truncation error, not from Newton), and `vntol=1e-5 abstol=1e-11` gave 12,748. None moved the work by more than 2 %. Not kept.

`make rate` on the machine of this run's session, beside one other chain run, took 1,933 Newton iterations, 362 accepted and 112 rejected timepoints per simulated microsecond and 9.4 s per microsecond (circuit of 0bd21df), against 1,882, 356 and 4.1 s alone on the machine of 5cf2d25, so the counts hold while the seconds follow the machine and its load.

`minutes` was set from the longest run seen plus 25 %: codes and stair from the run of cb41657 (codes at least 45 minutes, its time-out, so 60), agree from the run of bea60ce scaled to its longer runs, ota_swing in the chain's configuration from its runs beside fourteen others and in the OTA's from the CI run of 7cbc061, static from its runs on the machine of a3371c6 (37.6 minutes at most), and the others about twice their time in the run of 16457d2. In the CI run of 7cbc061 the slowest codes, stair and agree runs took 69 %, 72 % and 62 % of their `minutes`.

## Use

| Command | What it does |
|---|---|
| `make` | compiles the sequencer RTL for Icarus (build/qdac_seq.vvp) |
| `make test` | builds, runs pytest, runs `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make sim` | runs the codes bench at tt and its mismatch samples, printing its figures |
| `make options-check` | the options check above, 24 runs of one thread; its reference runs took up to 108 minutes sharing 8 cores, so it is run by hand and recorded, never in CI |
| `make rate` | the timed 20 us slice at code 512, ss_cold, one thread; prints iterations and timepoints per simulated microsecond |
| `make layout` | draws the core, the OTA and the three networks in Magic (build/layout/CELL.gds) |
| `make extract` | the layout, then signoff's extraction of the core and the three networks into build/extracted, which pytest reads |
| `make stair-plot STAIR_RUN=FOLDER` | doc/stair.png from the records of a stair run |
| `make stimulus` | regenerates the data-bit sources of the codes, stair and core benches |
| `make model-plots MODEL_RUN=FOLDER` | doc/transfer.png, doc/spectrum.png and doc/filter.png from the records of a model bench run |
| `make seq-tb`, `make seq-reset` | the sequencer's testbench and reset test in Icarus |
| `make seq-flow` | the stock OpenROAD flow of the sequencer, with its figures |
| `make noise` | the .noise estimate of the output noise at tt (recorded, never in CI) |
| `make glitch` | one chain run at tt for the glitch, settling, common-mode and power figures of the datasheet, then doc/glitch.png (recorded, never in CI) |

All of these work on a fresh clone. `.ci/run` installs make and the Python packages (requirements.txt), checks that ngspice, Icarus, Magic, Netgen, KLayout, OpenROAD, Yosys, signoff, the sky130A kit and OpenROAD-flow-scripts are on the machine, and calls `make test`.

The project needs `signoff`, its sign-off tool, on the PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of figures not yet met and parts not yet built.

## Layout of the repository

blocks/ holds the subcircuits, layout/ the Magic scripts of the drawn core, OTA and networks with the plot script, rtl/ the sequencer, tb/ its testbench and reset test, flow/ its stock OpenROAD flow, model/ the real-number model, benches/ the ngspice decks and the configuration of the recorded runs (benches/recorded.toml, never run in CI), hemqad/ the Python measurements, bench post-scripts and the commands of the command benches, tests/ the pytest tests with tests/cases/ and tests/faults/ (the planted faults), signoff/ the configurations, the locked limits and the pending list, and doc/ the datasheet, the port note, the design review table, the failure notes and the plots.

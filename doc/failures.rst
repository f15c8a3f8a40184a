Design failures
===============

Each failure met while building the chain, with its cause and fix.

OTA gain short of target
   The PMOS current-source loads sat at 0.12 to 0.17 V and left triode only partly, so the gain was
   55 to 61 dB. The cascode bias diode was made weaker and the loads and cascodes longer, which gave
   66 to 68 dB.

OTA gain at ff_hot and 85 C
   The first OTA kept 63.3 to 63.9 dB there against the 66 dB target (the limit is 60 dB). The
   constant-gm current rises to 14.8 uA there and the output resistance falls. The redesign for
   gain at full swing (below) mended it: 71.9 dB at zero output at ff_hot and 85 C.

Bias core stuck at ss_cold
   The core stayed at 0.26 uA because a standard pfet_01v8 needs more than 1.07 V of gate drive at
   1.62 V and -20 C, and the start-up device clamped the PMOS gate line to the NMOS one. The core and
   outputs now use lvt PMOS, and the start-up pulls the PMOS gate line to vss.

Margin with a light load
   The first integrator in fb loads the OTA lightly, which left 57 degrees differential and 46 degrees
   common-mode margin. A 0.5 pF MIM capacitor on each output gave 69.5 and 64.8 degrees at tt.

Transmission-gate pin order
   The first biquad netlist gave its transmission gates in the order drain, source, gate. All 40 lvt
   devices were rewritten as drain, gate, source, body.

No model for a short lvt PMOS
   pfet_01v8_lvt at L = 0.15 um has no model ("could not find a valid modelname"). The PMOS halves
   of the transmission gates use L = 0.35 um.

Settling bench started too early
   The first step of ota_settle at 4.5 us met the summing nodes still at 0.57 V from start-up. They
   reach vcmi about 10 us after power-up, so the steps were moved to periods 12 and 14.

Filter DC gain of 0.993
   The parasitic capacitance of the share node lowers the share ratio with c9. The loop capacitor
   was trimmed from 10.86 to 10.81 um.

Hold buffer across q1 and q2
   No phase line covers q1 and q2 together, and the complement lines risked overlapping the sample
   and hold switches. Each hold uses two parallel switches, one for each quarter. The 2 ns gap in the
   middle of a hold gives a glitch of about 3 mV that recovers within 25 ns.

Start-up excursion of the filter
   At power-up the operating point puts the summing nodes near 0 V (-0.07 V at ss_cold) and the
   outputs up to 1.77 V at ff_hot. It recovers within about 16 us, before the first averaged reads of
   the chain benches. Not mended.

Chain too slow for its budget
   The first chain ran at 29.5 s per simulated microsecond on one thread, about nine times slower
   than the run-time budget of 3.5 s. Its 31-flip-flop sequencer was 868 kit-cell MOSFET instances
   and its clock generator 778, because a kit cell is one instance per finger. The sequencer now
   runs as its RTL in Icarus through d_cosim, the clock generator is hand-written with one device
   per side in each driver (136 instances), and the chain decks use KLU with gear at reltol 1e-3
   and a 20 ns largest step. The chain is 661 instances. The rate still misses its budget, and the
   README gives the measured figures.

Sequencer frozen under d_cosim
   Without a time unit in the module, Icarus ticked in seconds and ngspice's shim never let it
   advance within a run, so every output stayed at its reset value and every run converted code 0.
   The module now declares ``timeunit 1ns; timeprecision 1ps;``.

Sequencer stages loading twice
   With separate low and high thresholds on the input bridges, a clock edge slower than the bridge
   delay reached Icarus as two edges (0 to x, then x to 1), and the period stages loaded twice, so
   bits 4 to 9 came out four quarters early. The input bridges use one threshold at vdd/2.

XSPICE devices halve the chain's speed
   Any XSPICE device makes ngspice set trtol to 1 for the whole circuit, which doubled the
   timepoints once the sequencer's bridges were in. The chain decks set ``xtrtol`` back to 7. The
   stair bench under xtrtol 7 moved single codes by up to 1.27 mV against trtol 1 on the cut with
   the bow. On the circuit with the top-plate lag, the options check's reference runs (trtol 1
   among their options) put err_lsb within 0.001 LSB of the chain's options at tt, ss_cold and
   ff_hot.

Clock generator flip-flop flipped by its own load
   In the first hand-written clock generator, flip-flop B never changed state under the chain's
   options at tt, so q2 and q3 never came (gap_ns -250, phase_faults 480). When its slave pass gate
   opened, the storage node, loaded by the decode gates, pushed charge back and flipped the master.
   The decode now takes the state bits from inverter outputs, and the master's forward inverter is
   twice as wide. The same netlist had passed at reltol 1e-4, so the clkgen_gap rows run at every
   corner under the chain's options.

Staircase off the endpoint line
   The staircase at tt landed on a smooth odd bow about the endpoint line, 1.9 LSB near codes 273
   and 750 in a stair run with trtol held at 1 (2.28 LSB in CI under xtrtol 7), while codes 511 and
   512 were within 0.02 LSB of the line. Codes held from power-up with the filter's nodes written out
   showed the array's output share on the line within 0.1 LSB and the bow already at the first
   integrator (1.65 LSB at code 273), so it came from the filter's switched capacitors. Every
   bottom-plate nfet there opened on the same clock edge as its top-plate transmission gate, so part
   of that gate's channel charge, which depends on the sampled voltage, stayed on the capacitor.
   clkgen now holds the h and b lines back by two long inverters (2.0 to 2.8 ns at tt), so every
   bottom plate opens first. The same held codes (0, 273, 750 and 1023 from power-up, 50 us at tt)
   then sat within 0.22 LSB of the line, and within 0.06 LSB with a trial lag of 10 ns, which cost
   8 ns of each phase. The stair bench in CI then gave 0.2416 LSB.

Clock generator bench near its time-out
   The project's CI failed once in its spec check after 42 minutes, and the part of its output on
   record does not name the item. In the two CI runs on fresh clones, clkgen_gap took 4.9 to 6.0
   minutes beside the chain benches against its 6 minutes, and two of its runs made here with seven
   runs sharing the machine passed 6 minutes, so it is the likely cause. Its ``minutes`` now comes
   from the slowest run of the last CI run plus 25 %, and ``make test`` prints every failed item
   that is not on the pending list after the pending list, where the end of CI's output shows it.
   A CI run on a fresh clone with the three reference runs of the options check beside it (thirteen
   runs on eight cores) then failed on time-outs of codes, stair and clkgen_gap at tt, so the
   ``minutes`` were measured again in a CI run with nothing beside it.

Wire loads left behind by a split
   When the biquad's input halves moved into their own subcircuit, so that the core's bench could
   load the core with them, their eight estimated wire capacitors stayed in the biquad. The nodes
   that those capacitors named were then new nodes of the biquad with nothing else on them, so
   every deck with the biquad failed its operating point with a singular matrix at
   ``xfilter.a_top_p``. The capacitors now sit in the input subcircuit, beside the halves.

Staircase bow at ff_hot
   With the top-plate lag in, the staircase met its row at tt, but one-code runs between the codes of
   the codes bench found the odd bow back at ff_hot: 0.86 LSB on the schematic core at codes 256 and
   767 (the bow bench read 0.87 LSB). A testbench of the biquad and the hold buffer alone, driven by
   a DC differential source at codes 0, 256 and 1023, showed every switched capacitor holding its
   sample within 0.05 LSB of a straight line, so neither the switches nor the lag caused it. The
   summing nodes did. Their differential error was 1.20 mV at full scale and only 0.23 mV at half
   scale at ff_hot, against 0.29 mV at full scale at tt. At ff_hot the OTA's NMOS cascode bias sat at
   1.26 V and left the folding nodes at 0.41 V, so at 0.59 V out the output cascode had 0.20 V
   across it against a 0.27 V saturation voltage, and the OTA's gain fell from about 62 dB at half
   swing to 54 dB. At DC the biquad's output follows the first integrator's charge balance, where
   the summing-node error counts about three times (0.9 LSB), and the hold buffer adds its own
   0.3 LSB. The first integrator's output looked straight in the chain because the second
   integrator's error only moves it. The cascode-bias diode is now 1 um wide against 0.6 um, which
   puts the folding nodes at 0.21 V at ff_hot and 0.17 V at ss_cold. In schematic runs this gave
   0.117 LSB on the bow bench at ff_hot and a staircase of 0.144 LSB at ff_hot and 0.195 LSB at
   ss_cold, for 2.6 dB of mid-swing gain and 4 degrees of common-mode margin. Doubling the first
   integrator's and forward capacitors also cut the bow, to 0.28 LSB, but it slowed the first
   integrator past 100 ns for a 0.4 V step at ss_cold, so it was not kept.

Control bus coupling
   The first drawn bus ran 54 metal1 lines for 680 um at a 0.46 um pitch with no shields. A switching
   line put 67 fF, nearly half its 150 fF, onto each quiet neighbour, and quiet hib and lob lines
   dipped by up to 0.46 V, so with the extracted core in the chain ``clkgen_gap`` read -2.7 ns
   between phases and -9.5 ns from the qdac_drv lines at tt. Each control line now runs between vss
   shields, only from the nearer row end to its farthest tap, so no pair couples more than 0.93 % of
   a line's total. With 0.25 um gaps everywhere, rstb, which rises through the three series pfets of
   a nor3_1, missed the drive gap at ss_cold (1.2 ns), so rst and rstb keep 1.2 um gaps to their
   shields. The extracted core's settled error of 0.47 LSB at tt then turned out to come from the
   coupling between consecutive nodes, not from the bus, because each node precharges while the
   next two share. A lower join bar and share-device straps cut back to their top contacts took it
   to 0.28 LSB, against 0.005 LSB for the schematic.

Agreement from short holds
   The first agree bench ran the chain once from power-up on codes 1023, 0, 511 and 512 held eight
   words each, so that a run stayed near 47 us. None of the codes settles in eight words, and the
   held levels had to be told apart from the filter's step response. With the plan's H(z) as the
   step response the fit left 2.3 LSB between the chain's reads and the fit, and put 511 and 512
   8.5 and 3.3 LSB off the endpoint line. With the two poles fitted to the chain, 1.5 % slower, the
   residual fell to 0.42 LSB but 511 and 512 still came out 1.3 and 0.8 LSB off, with 511 above
   512, so the levels of eight-word holds cannot be read to a tenth of an LSB. A second version ran
   two chains from power-up at once (codes 0 and 511, and 1023 and 512, 20 to 24 words each) and
   fitted each code's level with the model's own step response. It read the chain 0.2 LSB off the
   line at 511 and 512 at tt, where the codes bench, with 50 words, read 0.027 LSB on the same
   circuit, so the difference in the filter's dynamics still cost 0.2 LSB of a half-scale step's
   last 1.7 LSB. The holds are now 30 to 34 words, after which such a step is within about 0.1 LSB.

Precharge kick on the extracted core
   With the bus shielded, the extracted core still read 0.25 to 0.30 LSB of settled-code error,
   largest at 512, against 0.002 to 0.010 LSB for the schematic. Consecutive nodes of a chain couple
   by 0.46 to 0.65 fF, and each node precharged in two quarters. Its step at the start of the first
   one landed on the next node, which was then sharing with the node after it, and for c8 that pair
   is c9 and the filter's input. A version of the model with every node-to-node capacitor of the
   extraction reproduced the core bench's share levels within 0.011 LSB, but gave 511 and 512 the
   opposite sign to the chain's, so it was not kept, and the chain showed why. With the precharge in
   the second quarter alone the core bench fell to 0.05 LSB at every corner, but the chain rose from
   -0.25 and +0.37 LSB at 511 and 512 to -0.58 and +0.69 LSB. The core bench reads c9's share level
   and never sees the filter's input nodes after the share. They floated until the next share on
   the core's output lines, which couple 0.4 fF to c9, and c9's precharge and its share with c8
   left a charge there that depended on the next word. Holding the input nodes at vcm in q2, q3 and
   q0 took the chain to -0.20 and +0.22 LSB with the precharge moved (+0.13 and -0.10 with the old
   precharge, whose core error of 0.28 LSB had partly cancelled the input's), as agree's fit read
   them. Both are kept, and the codes bench, with 50 words a code, then read 0.0273 LSB at tt. Most
   of the 0.2 LSB that the fit still showed came from its 20-word holds (Agreement from short
   holds), and with 30 to 34 words it reads about 0.1 LSB.

Charge tolerance and the clock divider
   To cut the chain's run time, chgtol was raised from ngspice's default of 1e-14 C, under which
   the timed slice (``make rate``: 20 us at code 512, ss_cold, one thread) took 2,033 Newton
   iterations and 371 accepted timepoints per simulated microsecond. At 1e-13, 3e-13 and 1e-12 C it
   took 1,252 and 212, 962 and 165, and 744 and 128. The four codes' err_lsb, joined from one-code
   runs, hardly moved (0.0250, 0.0206 and 0.0358 LSB at tt, ss_cold and ff_hot with 1e-13; 0.0233,
   0.0183 and 0.0297 with 1e-12), but the clock generator's timing did. clkgen_gap at tt read
   4.578 ns between phases under the reference options, 4.296 ns under the chain's, 3.977 ns with
   1e-13 and 3.148 ns with 1e-12, and with 3e-13 codes 1023 and 511 at ff_hot came out at 0.02 V and
   -0.21 V. In that run flip-flop A's master went high at a falling clk2 edge while clk1 was low,
   so the quarters came out of order and the output moved once in several periods. The master's
   nodes hold a few femtocoulombs, and a charge tolerance of 1e-13 C leaves their integration
   through a clock edge without error control, so a run can pass or fail by chance. chgtol stays at
   its default, and the chain keeps its run time.

OTA gain at full swing
   The target was 70 dB of differential gain at every corner and temperature, both at zero output
   and at +-0.6 V differential out, where the first OTA fell to about 56.5 dB at ff_hot. Three
   attempts were made, each checked with the ota_swing, ota_ac and ota_settle benches at the three
   corners and three temperatures:

   1. Wider, shorter output cascodes (NMOS 48/1, lvt PMOS 126/1), the input pair at 1 um, and the
      cascode branches cut from 40 to 25 uA. This gave most of the gain. Cutting the branches to
      15 uA as well gave more, but the integrator then slewed for 92 ns at ss_cold, so 25 uA was
      kept.
   2. The tail raised to 14 units (140 uA) and the sinks to 95 uA a side, the cascode-bias diodes
      at 1.2/2 (NMOS) and 3/1 (lvt PMOS), and the compensation capacitors cut to 11 um. Kept.
   3. A lower current density in the PMOS mirror, other PMOS cascode lengths and other bias-diode
      widths, for the PMOS side at ss_cold. At most 0.6 dB more, and the lower density costs two
      more tail fingers. Not kept.

   The gain at zero output is now 71.5 to 72.5 dB everywhere, and at full swing 67.7 to 71.7 dB
   (ota_swing on the extracted OTA in the CI runs of b428890 and 72410c9, the same as on the first draw).
   The 70 dB target is missed at ss_cold at 27 and 85 C, at ff_hot at 85 C and, by 0.03 dB, at tt
   at 85 C. At ss_cold, 1.62 V and 1.2 V out leave only 0.42 V for the PMOS load and cascode, and
   the load's saturation voltage is set by the current density of the PMOS mirror that the tail
   shares. At every corner the gain falls by 1.4 to 2.7 dB from -20 to 85 C. The row
   ota_swing_gain (66 dB) is met, and the miss stands in signoff/pending with its best figure.

Settled level read after the dump
   The first change to ota_settle read the settled level late in the next quarter. It gave 164 to
   188 ppm on the rising step and 0.02 ppm on the falling one at tt, but the output was flat from
   100 ns to the end of the dump and then stepped by 73 uV when the switches changed at the next
   quarter, so the figure measured the change of phase, not a settling tail. A read one period
   later carries the finite-gain loss of the following dumps instead. Each dump phase is now held
   2 us longer, and the settled level is read in the same switch state.

A second operating point of the OTA sweep
   With the OTA drawn, the DC sweep of the model bench at ff_hot jumped at one step to a state with
   both outputs near 0.2 and 0.4 V, and the bench stopped because its output did not rise with the
   target. At most steps ngspice needed gmin stepping, which started from a state far from the last
   point. The servo that holds vctrl where the refresh capacitors would hold it had no bound, so
   that state held itself. The servos now reach their nodes through resistors, and vctrl is held
   within 0.1 V of ib, which leaves the sweep unchanged where the outputs' common mode is within
   0.1 V of vcm, as it is at every point of a normal sweep. The ota_swing bench has the same servo.

Compensation fault no longer caught
   The planted fault ota_small_compensation draws the OTA's output compensation capacitors at
   1.1 um instead of 11 um in the schematic, and used to fail the common-mode loop's 50 degrees.
   The redesigned OTA keeps 53.0 degrees in the common-mode loop and 56.6 degrees in the
   differential loop with them at 1.1 um (ota_ac on the schematic), and the chain simulates the
   drawn OTA, which the patch of the schematic does not reach. The generator's smallest MIM
   capacitor is 2 um, and drawn at that size the extracted OTA keeps 63.4 and 57.7 degrees at
   ss_cold, -20 C on the first draw, and 65.8 and 61.2 degrees on the redrawn one. The capacitors
   now serve the design's 60 degree target, not the specification's 50. The fault stays in as a
   listed miss in signoff/pending.

Drawn OTA's wiring and dummies
   The first drawn OTA ran every track across the whole block to a label at its left end and every
   riser up its right side, and its input pair was dummy, A, B, B, A, dummy, whose dummies sat on
   the drain of A beside them. The extraction put 215 fF of wiring on each output and 149 fF on
   fold1 against 119 fF on fold2, with the dummies' gates and junctions on fold1 alone. ota_settle
   at ss_cold and -20 C read 94.03 ns against 73.44 ns on the schematic, and the integrator's held
   output was 3.8 mV off zero before the step. The staircase read 0.74 LSB at code 68 (CI run of
   7c8a65a). The OTA is now redrawn: the input pair is A, A, B, B, B, B, A, A between dummies wholly
   on the tail, each track runs from its first stub to its last, risers sit at the nearer side of
   the block, the outputs' devices sit together and the signal tracks are mirrored about vss. This
   gives 99 and 104 fF on the fold nodes, 175 and 182 fF on the outputs, 60.09 ns at ss_cold and
   -20 C and 1.2 mV before the step, and 0.1115 LSB on the staircase at tt.

Loop bench without an operating point
   With the redrawn OTA, the loop bench ota_ac found no operating point in quarter 1 at tt and
   27 C, and with the vctrl servo bounded by max and min, in quarter 2 at ff_hot and -20 C instead.
   A smooth bound (tanh) mended that quarter and broke the first one again, and a larger gmin or
   more stepping moved the failure elsewhere. Under signoff's ngspice settings the deck passed or
   failed on small changes, because gmin and source stepping start far from the state that the
   servos hold. The probe wrapper now sets nodesets at the servos' targets (outputs at 0.9 V,
   inputs at 0.45 V), and every quarter of all nine corner and temperature runs converges in the
   first Newton solve, to the same outputs within 0.1 mV.

OTA gain at full swing at two crossings (open)
   Run at the crossings outside CI, the redesigned OTA misses the row ota_swing_gain (66 dB at
   +-0.6 V differential output) at 85 C at both crossings with a 1.62 V supply: 62.83 dB at
   ff_hot_lowv and 63.36 dB at ss_cold_lowrc (ota_swing on the extracted OTA, circuit of b428890).
   At ss_cold_lowrc the low-value resistors raise the OTA's current at 85 C to 317.5 uA against
   202.7 uA at ss_cold, and ff_hot_lowv is ff_hot's current at 1.62 V. The load and cascodes then
   need more saturation voltage than the 1.62 V supply leaves them at 1.2 V out. Not mended yet.
   A lower current density in the PMOS load and cascode, or a bias current that does not follow the
   resistors, are the candidates, and neither was tried. The bench sweeps the OTA with its outputs'
   common mode held at vcm. What the chain's SFDR at 1.62 V and 85 C does is under "Drawn OTA's
   common mode above vcm".

Repeated time in a printed table
   At the crossing ff_hot_lowv the model bench stopped on the core run's table: its time repeated
   at 18 points near 20.126 us, with the same values in every column, where ngspice took steps
   shorter than the 1e-13 s that wrdata's default nine digits resolve at 20 us. The readers refuse
   a time that does not increase, as they must. The chain decks now print 12 digits (numdgt in
   benches/chain_options.inc).

Ratio row against whole units
   The networks' charge benches first judged each ratio against its value in whole units, with
   0.5 % allowed. The schematic itself missed that by 1.85 % on the loop against Ci1 (filter_ratios
   at tt on the schematic): each sampled capacitor moves about 4.4 fF/V more charge than its MIM
   units, which is the channel charge of its lvt transmission gate (4 um NMOS and PMOS) following
   the sampled level, and on the one-unit loop capacitor that is 1.8 %. The row now compares the
   extraction with the schematic in the same bench, which is what the layout can change.

Layout faults that the ratio rows cannot see
   The first planted layout faults were couplings. Moving the loop capacitor's input riser beside
   the first summing node's riser added 0.3 fF between them and moved no ratio by more than
   0.01 %, because the risers are short. Moving half B's input track between the two summing
   tracks of the input network, without its shields, moved half A against half B by 0.2 % (0.75 fF),
   inside the row's 1 %. Plates drawn the wrong way round move no charge ratio at all, because every
   plate of a sampled capacitor sits on a node that is either driven or held at a virtual ground,
   and LVS refuses them anyway. The planted fault is now the loop unit drawn at 10.76 um, which LVS
   passes inside its 1 % on w and l and which the filter's ratio row reads as 1.25 to 1.39 % at
   the three corners (tests/faults/network_loop_unit.patch).

Two quarters missed by the clock generator
   In one codes run at tt, with the filter in whole units and the networks still as schematics,
   clkgen started no q0 at 46.0 us and no q1 at 46.25 us, and went on with q2 at 46.5 us. The
   filter held its state for those 500 ns, and the 10 mV step that followed left code 1023 2.4 LSB
   off its settled mean at its last read, so the start-up figure could not be read. The same
   deck on the drawn networks ran without it (err_lsb 0.0291, start_us 34.074), and the split
   circuit before the change of units did too. The clock generator's load is the same in all
   three. The cause was then thought to lie in how the quarter enables wait for the previous
   quarter's done line; the same signature at ff_hot later showed a flip-flop's storage node
   flipped by the solver ("Flip-flop state flipped by the solver", below). That tt run was not
   repeated with the storage capacitors.

Core bench without its load after the split
   The core's own bench (core_codes in signoff/qdac_core.toml) loads c9 with the filter's input
   network, and it took that subcircuit from blocks/biquad.spice. Once the network moved to a file
   of its own, ngspice stopped on an unknown subcircuit at every corner in the first CI run after
   the split (5cc0ab9), the only row that failed. The bench now includes blocks/biquad_input.spice,
   and the model's core run, which shares the bench's body, takes the network from its netlist.

Drawn OTA's common mode above vcm
   With the drawn OTA, the chain's outputs sat about 0.11 V above vcm (1.0115 V) at ff_hot_lowv
   (static at ff_hot_lowv, circuit of 10ad606 with the static bench), while the schematic OTA holds
   them at vcm. The OTA's switched-capacitor loop refreshes its capacitors from vcm and ib in fa and
   puts them across the outputs and vctrl in fb, so any charge that the clocks couple into their
   plates or into vctrl shifts the level it holds. Drawn, each refresh switch stood at the foot of
   its row, under devices up to 112 um tall, and its gate stub ran up to the channel beside its
   plate's stub for up to 120 um: 9.5 fF from fbb into each sl plate, 8.6 fF from fb into vctrl,
   4.3 to 4.9 fF from fa into each sr plate and from fb into each sl plate, about 45 fF in all.
   The settling bench, which now prints the outputs' common mode, read +72.6 mV at tt (ota_settle
   at tt on the extracted OTA of 10ad606), against -0.3 mV on the schematic. At 1.62 V and 85 C
   the upper output then reaches about 1.29 V at full scale, where the PMOS load and cascode have
   no headroom left, and the chain's bow grew. The static bench reads it: on the earlier draw at
   ff_hot_lowv, the -1 dBFS tone through the chain's own static transfer gave 68.63 dB against
   the specification's 70 dB (static at ff_hot_lowv, circuit of 10ad606 with the static bench).
   The model did not see it, because its OTA sweep held the common mode at vcm; it gave 75.98 dB
   there. Taking the sweep at the settling run's common mode brought the model to 71.63 dB, still
   above the chain, so the row on the crossings is the static bench's.
   The refresh switches, their PMOS halves and the leak device now hang from the top of their rows
   beside the channel, with a stub of the bulk between each one's strips and its clock, and the
   channels carry vcm and ib between the clock tracks and the refresh plates' tracks. The clocks
   couple 2.7 fF into those nets in all, and the common mode reads +2.3 to +2.8 mV at tt, -3.1 to -2.6 mV
   at ss_cold and +7.9 to +8.4 mV at ff_hot over -20 to 85 C (ota_settle on a3371c6). The static
   bench now gives 77.51 dB at ff_hot_lowv and 75.92 dB at ss_hot_lowv. The row
   ota_common_mode holds the common mode within 20 mV, and the planted fault
   tests/faults/ota_switches_at_foot.patch, the switches back at the foot, reads 71.7 to 72.8 mV at
   tt.

Flip-flop state flipped by the solver
   In the CI run of 0bd21df, codes at ff_hot read 22.85 LSB against the 1.5 LSB of settled_error:
   code 511 read +24.7 mV, where 512 read +0.58 mV. The same run alone on a fresh clone gave the
   same figure (``signoff sim signoff/hemqad.toml codes --corner ff_hot --samples 0``), and its
   deck, rerun to 153 us with the clock generator's nodes written out, showed why. At 151.75 us,
   40 words into code 511, flip-flop B's master fell from vdd to 0.53 V within one time step of
   133 ps while clk2 was still at 1.12 V, with both of its input gates off, and its slave, still
   open, passed it on. The quarters came out of order for one period (no q0 at 152.0 us), one
   conversion came out about half a scale high, and the filter carried it into the reads of 511.
   With the largest step at 19 ns instead of 20 ns, the same deck read 0.0347 LSB, so the flip
   falls where the steps fall, as in "Charge tolerance and the clock divider". A storage node held
   about 5 fF, so over a step of 0.1 to 0.2 ns its capacitance tied it to its last value less than
   its inverter and keeper did, and the solver reached the latch's other state. Each of the four
   storage nodes now carries a 4 x 4 um MIM capacitor of about 38 fF. The master's output dips by
   0.3 V when the slave's pass gate opens, against about 0.1 V before and the keeper's threshold
   near 0.9 V (clkgen_gap at ff_hot with the flip-flops' nodes written out), and the clkgen_gap
   rows read 4.014, 5.935 and 3.501 ns between phases at tt, ss_cold and ff_hot
   (``signoff sim signoff/hemqad.toml clkgen_gap --corner CORNER --samples 0``). The codes run at
   ff_hot with them reads 0.0366 LSB, and code 511 -0.587 mV (the same command on this circuit).

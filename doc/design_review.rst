Design review
=============

The plan was read against the specification before any circuit was drawn, and each fault below was
shown on a concrete case by reading and hand arithmetic. The table keeps the failing case, how bad
it was, what changed, and the run that now covers it. A case marked "not covered yet" has no run
behind it today and stands in ``signoff/pending`` until its part is built. R11 to R14 come from a
second reading, of the change that moved the sequencer into d_cosim and set the chain's run-time
budget, against the specification and the landed netlists. R15 to R19 come from a third reading, of
the drawn core, the chain benches and their runs, with the extracted core in the chain and one-code
runs between the codes that the benches read. R20 and R21 come from the model and agree benches. R22
to R25 come from a fourth reading, of the model, the agree bench, the measurements, the sequencer's
flow and the documents, once the specification stood. C1 was met on the first clock generator, and
C2 on the first staircase. The crossings of the specification's ranges beyond the three corners were
run once by hand (see Corner crossings).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The charge-sharing input dumped charge with a 0.9 V common mode into a virtual ground with no DC
       path, so at ss_cold the first integrator's inputs drifted to about 0.75 V and its PMOS tail
       went into triode.
     - fatal
     - Every switched capacitor into a virtual ground keeps its far plate at vcmi except while it
       dumps, and its near plate goes to vcm for the dump, so only differential charge moves.
     - The codes bench prints ``vg1_cm_v``, the first integrator's input common mode, at tt, ss_cold
       and ff_hot.
   * - R2
     - At 1.62 V, ss and -20 C an lvt transmission gate passing 0.9 V is at threshold in both halves.
     - serious
     - A mid-rail switch class with a boosted thick-oxide NMOS half.
     - ``switch_r`` at tt, ss_cold and ff_hot (rows ``switch_r_array``, ``switch_r_filter``,
       ``switch_r_loop``, ``switch_r_reference`` and ``switch_r_vground``), and ``codes`` at
       ss_cold. Every plain lvt gate meets its class's budget at ss_cold, so the boosted class is
       not built (see Switches).
   * - R3
     - A 20 kOhm switch in series with the hold capacitor left about 20 degrees of phase margin, and
       the first integrator's dump took 73 ns to 0.1 % on its own.
     - serious
     - On-resistance budgets of 5 kOhm in the filter and 2 kOhm inside an OTA loop, and the loop
       benches built with the real switches.
     - ``ota_ac`` (every feedback configuration with its real switches) and ``ota_settle``.
   * - R4
     - With fa and fb alone, the biquad could not share in q1, dump in one quarter and return to vcm.
     - fatal
     - The biquad and the hold buffer take the whole phase bus.
     - ``codes`` at tt.
   * - R5
     - One input sample in two made the held output alternate by 0.67 % every 500 ns.
     - minor
     - The input capacitor is split into halves that share together in q1 and dump in q2 and q0.
     - ``codes`` prints ``ripple_lsb``, the difference between the two holds of a period.
   * - R6
     - A model with only capacitor values, gain and settling cannot agree with the transistors
       within 0.5 LSB at the corners.
     - serious
     - The model takes node totals and the output share's charge from a short core run at the same
       corner.
     - Not covered yet: the model and the agree bench are not built.
   * - R7
     - Drawn node totals that differ by one array pitch of wire break the typical row.
     - serious
     - A 0.98 pF unit, wiring drawn alike on every node, and node-total limits from the extraction.
     - ``tests/test_core_nodes.py`` on the extracted core (|C9 - C8| and |C8 - C7| of each chain),
       and ``core_codes`` on the extracted core at tt, ss_cold and ff_hot (row
       ``core_settled_error`` of the core's configuration). The chain benches run on the extracted
       core (see R15).
   * - R8
     - The planned chain runs did not fit CI's time.
     - serious
     - 31 flip-flops, a timed slice first, 32 us staircase holds, three mismatch samples.
     - The timed 20 us slice and the chain benches' run times in the README (see R13).
   * - R9
     - kT/C noise at a 0.49 pF unit came near the quantisation noise.
     - minor
     - The 0.98 pF unit.
     - Not covered yet: the noise estimate is not run.
   * - R10
     - The hold buffer had no filter phases for its OTA's common-mode feedback.
     - minor
     - The hold buffer takes the whole phase bus.
     - ``ota_ac``, common-mode loop in the hold configuration.
   * - H1
     - The output was read once per microsecond, which always sees the same one of the two
       ping-pong hold pairs. A pair with its P and N swapped, or a hold switch that never closes,
       passed every bench.
     - serious
     - ``codes`` and ``stair`` read the output in both 500 ns holds of each period and judge both
       series against one endpoint line through their mean end codes. A swapped pair leaves that
       line flat, which fails the run, and a dead pair shows at the end codes.
     - ``codes`` and ``stair``, and the tests of the measurement on a swapped and a dead hold.
   * - R11
     - The sequencer's RTL had no time unit, so under d_cosim Icarus ticked in seconds and no
       flip-flop ever acted. Every run converted code 0, and a code-0 run looked right.
     - fatal
     - ``timeunit 1ns; timeprecision 1ps;`` in the module.
     - ``seq_walk`` (row ``sequencer_walk``) sees each s[k] move in its own quarter, and ``codes``
       converts all four codes at tt, ss_cold and ff_hot.
   * - R12
     - Each run of the split staircase starts its first code up to 818 codes away from code 0, and
       the filter's overshoot decays with a 3.5 us time constant. Reset was also released on a clk1
       edge, so the bridged RTL saw both in the same instant.
     - serious
     - rst_n is released at 8.125 us, in the middle of q0, and the first code of each stair run is
       held 40 words against 32.
     - ``stair`` at tt, with each run's first code read like the others.
   * - R13
     - A run-time budget timed on code 0 at tt left codes 0.5 minutes under its limit, and the four
       parallel stair runs slowed every other run.
     - serious
     - The rate is timed on code 512 at ss_cold, every ``minutes`` is the measured time plus 25 %,
       and the plan counts the stair bench as four cores. signoff schedules it as one, so ten chain runs share eight cores in CI. Where CI passes 30 minutes the rate target gives,
       never a row.
     - The timed slice (``benches/recorded.toml``, bench ``rate``), each chain bench's time and CI's
       wall time in the README.
   * - R14
     - One held code cannot bound the simulator's error on err_lsb, which is a difference between
       four codes and their endpoint line.
     - serious
     - ``make options-check`` runs the four codes of codes, one run each, with the chain's options
       and with reltol 1e-4 and a 1 ns step at tt, ss_cold and ff_hot, joins them into one endpoint
       line, and fails where err_lsb differs by more than 0.05 LSB.
     - ``make options-check``, run by hand and recorded in the README: the two agree within
       0.001 LSB at every corner.
   * - C1
     - The first kit-cell clock generator skipped quarters at ff_hot under reltol 1e-3 with the
       trapezoidal rule, and the chain stopped converting.
     - serious
     - A hand-written clock generator, and the chain's options chosen by measurement.
     - ``clkgen_gap`` at tt, ss_cold and ff_hot (rows ``clkgen_gap_min``, ``clkgen_drv_gap`` and
       ``clkgen_phase_faults``).
   * - C2
     - Every bottom-plate nfet of the filter and the hold buffer opened on the same clock edge as its
       top-plate transmission gate, so part of that gate's channel charge, which follows the sampled
       voltage, stayed on the capacitor. The staircase bent into an odd bow of about 2 LSB near a
       quarter and three quarters of full scale, which codes 0, 511, 512 and 1023 cannot see.
     - serious
     - clkgen holds the h and b lines back by two long inverters (2.0 to 2.8 ns at tt, 3.3 to 4.1 ns at
       ss_cold, 1.5 to 2.2 ns at ff_hot), so every bottom plate opens first. done follows the b line,
       so the gaps between quarters stay as they were.
     - ``stair`` at tt (row ``staircase``), and ``clkgen_gap`` at every corner for the gaps.
   * - R15
     - The drawn control bus ran 54 metal1 lines for 680 um at a 0.46 um pitch with no shields. A
       switching line put about 67 fF of its 150 fF onto each quiet neighbour, quiet hib and lob
       lines dipped by up to 0.46 V within 1.5 ns of a neighbour's edge, and with the extracted core
       in the chain ``gap_ns`` fell to -2.7 ns and ``drv_gap_ns`` to -9.5 ns at tt.
     - serious
     - Every control line runs between vss shields, from its nearer row end only as far as its
       farthest tap, and vdd, refp and refn run 1 um wide between their own shields. rst and rstb
       keep 1.2 um gaps, because rstb rises through the three series pfets of a nor3_1. The largest
       coupling between two control lines is now 0.93 % of the victim's total (lob4 into hib4). The
       extracted core's settled error was then 0.25 to 0.30 LSB against 0.002 to 0.010 LSB for its
       schematic. It came from the coupling between consecutive nodes (0.46 to 0.65 fF, about
       0.23 fF of it the devices' own diffusions), because each node precharged while the next two
       shared. Taking those capacitors out of the extracted netlist gave 0.060 LSB at tt. R20
       moves the precharge instead.
     - ``tests/test_core_nodes.py`` (control-line coupling at most 5 % of the victim's total),
       ``clkgen_gap`` at every corner with the extracted core in the chain, ``core_codes`` on the
       extracted core (row ``core_settled_error``), and ``codes``, ``stair`` and ``bow`` on the
       extracted core.
   * - R16
     - ``ota_ac`` rebuilt each feedback configuration from its own capacitors and switch copies, with
       the phases reduced to fa and fb. The hold configuration tied the holding pair's bottom plate
       straight to the summing node without its in-loop switch and kept a 0.98 pF pair between the
       summing node and vcm in fb, and the second integrator's damping capacitor and hold load sat in
       other places and phases than in the biquad, so the margins were those of circuits not built.
     - serious
     - ``ota_ac`` is a command (``python3 -m hemqad.loops``) that reads the filter, hold and top-level
       netlists as they are, swaps each ota instance for a wrapper holding the real ota cell with a
       loop probe at its outputs, and holds the clock lines at DC in each quarter's state. Every OTA's
       operating point is checked, its differential loop is measured by Middlebrook's double injection
       and its common-mode loop from the output impedance with vctrl free and held, and the bench fails
       where a loop has no crossover or an operating point is off.
     - ``ota_ac`` at tt, ss_cold and ff_hot over -20, 27 and 85 C (rows ``ota_dc_gain``,
       ``diff_loop_pm`` and ``cm_loop_pm``), all three OTAs in all four quarters, and the planted fault
       ``ota_small_compensation``. The worst case is the first integrator in quarter 1.
   * - R17
     - The codes bench held every data bit at 0 from power-up, and the sequencer resets to code 0, so
       nothing changed when rst_n was released. ``start_us`` timed the filter's recovery from the
       supply ramp, and a sequencer that ignored reset, left it late or kept its outputs unknown
       (half the supply through the bridges) still passed.
     - serious
     - d rises with the supply to code 1023 and stays there through reset, and the codes bench
       converts 1023 first, so the release makes a full-scale step. ``start_us`` is timed from the
       release on that step, and its 36 us bound is derived for it (see Start-up). The bench reads
       s[9:0] in the middle of every quarter.
     - ``codes`` at every corner: rows ``chain_start``, ``chain_reset_hold`` (no bit of s above a
       quarter of the supply while reset is held) and ``chain_s_known`` (no bit of s between a quarter
       and three quarters of the supply).
   * - R18
     - An odd bow about the endpoint line is zero at codes 0, 511, 512 and 1023, and the staircase
       ran at tt alone. One-code runs at codes between them found it at ff_hot, 0.86 LSB on the
       schematic core and 1.02 LSB on the extracted one. At ff_hot the OTA's NMOS cascode bias left
       the folding nodes at 0.41 V, so the output cascode left saturation below about 0.68 V out and
       the gain fell from about 62 dB at half swing to 54 dB at full swing.
     - serious
     - The OTA's cascode-bias diode (xmb4) is widened from 0.6 to 1 um, which puts the folding nodes
       at 0.21 V at ff_hot and 0.17 V at ss_cold (see Design failures).
     - ``bow`` at ff_hot (row ``staircase_bow``: codes 0 and 256, and 1023 and 767, in two runs from
       power-up), ``stair`` at tt (row ``staircase``), and ``ota_ac`` and ``ota_settle`` at every
       corner for the gain, margins and settling that the change costs. On the extracted core, CI
       gave 0.1403 LSB on ``bow`` at ff_hot and 0.3391 LSB on ``stair`` at tt, and one stair run
       outside CI gave 0.3132 LSB at ss_cold and 0.3908 LSB at ff_hot.
   * - R19
     - The README gave figures of a CI run of an older circuit, the run-time budget was stated in
       seconds, which follow the machine (the same commit's CI took 25.6 and 56 minutes on two
       8-core machines), and the filter was called a 30 kHz Bessel although its -3 dB point lies at
       40.85 kHz.
     - minor
     - The README gives the figures of the last CI run of the committed circuit, ``make rate`` prints
       Newton iterations and accepted timepoints per simulated microsecond, which hold the budget
       beside the instance count, CI prints its processor time beside its wall time, and the README
       names the filter as the delay-normalised Bessel of "A MOSCAP Pipeline Pseudo Passive DAC",
       Section 4.3.1.
     - The README's results and run-time tables, from the CI run they name.
   * - R20
     - On the extracted core each precharge step coupled 0.46 to 0.65 fF into its neighbours. With
       ck precharging in quarters k + 1 and k + 2, its step in k + 1 landed on c(k+1) while that
       node shared with c(k+2), and for c8 that pair is c9 and the filter's input. The core bench
       read 0.25 to 0.30 LSB, and the chain -0.25 LSB at 511 and +0.37 LSB at 512 at tt (a step of
       0.62 LSB between them), against 0.002 to 0.010 LSB for the schematic core. Moving the
       precharge alone made the chain worse (-0.58 and +0.69 LSB), because the filter's input
       nodes float between shares on the core's output lines, which couple 0.4 fF to c9, and c9's
       precharge and its share with c8 left a charge there that entered the next share.
     - serious
     - ck precharges in quarter k + 2 alone, and cr is reset in q1 and q2 (qdac_drv). In k + 2 the
       next node idles until its own precharge overwrites the kick, and the only isolated
       neighbour is the earlier pair, which reaches the output at about a quarter of the weight.
       The precharge still has some 20 time constants, s[k] still holds for both quarters, and the
       window gates lose their or2 cells. The biquad's input nodes are held at vcm through a
       transmission gate in q2, q3 and q0, so they reach every share with the same charge.
     - ``core_codes`` on the extracted core at every corner (row ``core_settled_error``), ``codes``,
       ``stair``, ``bow`` and ``agree`` on the extracted core, ``ota_ac`` for the filter's loops,
       and ``clkgen_gap`` for the drive gaps. ``agree`` at tt before CI, chain errors at 511 and 512
       (hold 0): -0.25 and +0.37 LSB before, -0.58 and +0.69 with the precharge moved, +0.13 and
       -0.10 with the input held and the precharge as before, -0.20 and +0.22 with both. The core
       bench read 0.0535 LSB at tt with both (0.2751 with the input held alone).
   * - R21
     - The model bench and the agree bench were planned as one short chain run on a few codes. Held
       eight words each, no code settles, and the held levels could not be read from the step
       response to a tenth of an LSB (Design failures, "Agreement from short holds").
     - serious
     - ``agree`` runs two chains from power-up at once (codes 0 and 511, and 1023 and 512, 30 to 34
       words each) and fits each code's settled level with the model's own step response, for the
       chain and the model alike. Each run is 79 or 83 us of chain time, more than the 8 minutes
       the plan gave one run on a loaded machine (see Run time in the README). R22 replaced this
       fit with the specification's reading of each code.
     - ``agree`` at every corner (row ``model_agreement``).
   * - R22
     - The model's output share is fitted on codes 0, 511, 512 and 1023, and ``agree`` compared the
       model with the chain on those same codes. The end codes are zero against the endpoint line
       by construction and an odd bow is near zero at 511 and 512, so a model with a wrong OTA
       table would still have agreed within about 0.12 LSB. The step-response fit of each level
       had no limit on its residual.
     - serious
     - ``agree`` runs the chain (extracted core and OTA) and the model on codes 0, 128, 256 and
       1023, 896, 767, in two runs from power-up, one code in each quarter of the range and none
       at mid-scale. Each code is held 50 words and read as the mean of the last 10 in both holds,
       as the codes bench reads its codes, against the endpoint line through 0 and 1023 of the
       same runs. The fit is gone. The chain's own largest error over the six codes is printed
       as ``chain_err_lsb`` and holds the row ``staircase_bow`` at every corner, so the bow bench
       was retired.
     - ``agree`` at every corner (rows ``model_agreement`` and ``staircase_bow``).
   * - R23
     - The model's hold buffer was ideal, while the hold is a flip-around stage with the same OTA
       at full swing, whose input error reaches the output uncancelled. At ff_hot the model's SFDR
       was 72.88 dB against the 70 dB row.
     - serious
     - The model's hold is a charge balance on its summing node with the corner's OTA table and
       its own feedback factor, from the hold's capacitors and the OTA's input capacitance, which
       the model bench reads from the OTA sweep's operating point (0.74 to 0.84). The same input
       capacitance is added to both integrators' summing nodes.
     - ``model`` at every corner (rows ``sfdr``, ``sfdr_stretch`` and ``inl_mismatch``).
   * - R24
     - The model's settling residual was exp(-phase / tau), 1e-20 to 5e-10, and ``ota_settle``
       read settling against its own output 247 ns after the step, so a tail still moving at the
       end of the phase, or slewing, could not change any figure.
     - minor
     - ``ota_settle`` holds each dump phase 2 us longer and reads ``settle_ns`` against that
       settled level. It also prints ``leftover_ppm``, the output's distance from that level
       230 ns into the phase as a part of the step, slewing included, which the model takes as
       its settling error.
     - ``ota_settle`` at every corner and temperature (row ``ota_settling``), and ``model``.
   * - R25
     - The port note and the datasheet quoted the OTA's gain at zero output only, 63.3 dB at
       ff_hot, while the model's own sweep gave 56.5 dB at 0.6 V differential output, and the
       port note named the CI run of 16457d2 for figures of another run.
     - minor
     - The OTA was redesigned for gain at full swing (Design failures, "OTA gain at full swing"),
       the ``ota_swing`` bench prints the gain at zero output and at +-0.6 V, and the datasheet
       and port note give both with the run that made every figure.
     - ``ota_swing`` at every corner and temperature (rows ``ota_swing_gain`` on the chain's
       configuration and ``ota_swing_gain_drawn`` on the drawn OTA's).
   * - R26
     - Clock coupling in the drawn OTA held its outputs 73 mV above vcm; at 1.62 V and 85 C the
       chain's SFDR fell below 70 dB, which the model, sweeping at vcm, missed.
     - major
     - Refresh switches lifted and shielded.
     - Rows ``ota_common_mode``, ``sfdr_static_hot_lowv``.
   * - R27
     - Documents gave a gain of 1.015, a 1.1896 mV LSB and a 0.9 V common mode from an earlier
       circuit; the current chain's gain is 0.946.
     - minor
     - Figures taken from the codes bench, with its runs named.
     - ``codes`` (hold means, ``out_cm_v``).

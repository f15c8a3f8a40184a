# HEMQAD

HEMQAD is a 10-bit, 1 MS/s fully differential audio DAC for SKY130, running from 1.62 to 1.98 V over -20 to 85 C. A bit sequencer skews each word into the four 250 ns quarters of the pipeline. Two chains of eleven 0.98 pF MIM capacitors then convert it by serial charge bisection (the Wang-Temes quasi-passive technique), and the last capacitor of each chain shares its charge with the split input of a switched-capacitor Bessel biquad. A ping-pong sample-and-hold buffer holds each filtered sample, so the differential output (+-0.6 V full scale around 0.9 V) changes once every 500 ns.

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
| clkgen | blocks/clkgen.spice | Johnson state, decode, non-overlap, top-plate lag and line drivers, hand-written transistors | 160 |
| qdac_drv | blocks/qdac_drv.spice | precharge gating and drivers, kit cells | 146 |
| qdac_core | blocks/qdac_core.spice, layout/qdac_core.tcl | 22 unit MIM capacitors and their switches, drawn in Magic and simulated from its extraction | 136 |
| biquad | blocks/biquad.spice | two integrators (two OTAs), split charge-sharing input held at vcm between shares | 146 |
| shbuf | blocks/shbuf.spice | ping-pong flip-around sample-and-hold (one OTA) | 73 |
| ota | blocks/ota.spice | PMOS-input folded cascode with switched-capacitor CMFB | 37 |
| bias | blocks/bias.spice | constant-gm core with start-up, vcm and vcmi dividers | 10 |

The chain has 671 MOSFET instances in all (`python3 -m hemqad.instances RUN/run.sp` on a chain deck that signoff wrote). A kit cell counts one instance per finger. Every mid-rail switch is a plain lvt transmission gate, because the switch_r bench shows each switch class inside its on-resistance budget at every corner (see the Switches document in doc/). The clock boosters and the thick-oxide switch class are therefore not built, and each h line carries the phase of its q line, held back with the b line by two long inverters (about 2 ns at tt) so that every bottom plate opens before its top-plate gate. The core is drawn, clean in DRC and LVS, and the chain benches simulate its extraction (signoff/qdac_core.toml and the layout key in signoff/hemqad.toml, see the Drawn core document in doc/). Every control line of the drawn core runs between vss shields, so no line couples more than 0.93 % of its capacitance into another. Consecutive nodes of a chain still couple by 0.46 to 0.65 fF, so each node precharges in the second of the two quarters in which its bit is held, when the next node idles, and the filter's input nodes are held at vcm between shares (R20 in doc/design_review.rst).

## Results

Every figure below was printed by the CI run of `.ci/run` on a fresh clone of commit 26434d3 with an empty HOME (`signoff run` on each configuration, called by `make test`), which ended SIGNOFF OPEN for hemqad and SIGNOFF PASS for qdac_core, with exit 0. The last CI run, on a fresh clone of e1d4db9 with the `minutes` below, printed the same figures and ended the same way. The commits between the two change only `minutes`, signoff/pending, the staircase plot's title and documents, and those after e1d4db9 only documents. The chain rows (codes, stair, bow) simulate the extracted core with every other block as its schematic. The OTA, settling, bias, clock and switch rows are on the schematic. One bench at one corner is `signoff sim signoff/hemqad.toml BENCH --corner CORNER`.

| Figure | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Settled-code error, codes 0, 511, 512, 1023 (LSB), extracted core | codes | 0.2775 | 0.2508 | 0.3050 | 1 at tt, 1.5 at every corner |
| Settled-code error, three fixed-seed mismatch samples at tt (LSB), extracted core | codes | 0.2618 / 0.2983 / 0.3440 | | | 1 max |
| Difference between the two holds at a steady code (LSB) | codes | 0.0448 | 0.0354 | 0.0513 | |
| First integrator's input common mode while converting (V) | codes | 0.4489 | 0.4525 | 0.4457 | |
| Power from the supply and both references (mW) | codes | 1.3500 | 0.8575 | 2.1898 | 3.5 max at tt |
| Time from the release of reset to settled code 1023 (us) | codes | 34.074 | 34.074 | 34.574 | 36 max |
| Reads of s above a quarter of vdd while reset is held | codes | 0 | 0 | 0 | 0 max |
| Reads of s between a quarter and three quarters of vdd | codes | 0 | 0 | 0 | 0 max |
| Staircase, 16 codes, largest error from the endpoint line (LSB), extracted core | stair | 0.3391 | | | 1 max |
| Codes 0, 256, 767 and 1023, largest error from the endpoint line (LSB), extracted core | bow | | | 0.1403 | 1 max at ff_hot |
| Core alone, settled-code error (LSB), extracted | core_codes | 0.2798 | 0.2529 | 0.3030 | 1.5 max |
| OTA DC gain, worst over -20 / 27 / 85 C (dB) | ota_ac | 64.4685 | 64.8619 | 62.4818 | 60 min |
| Differential loop phase margin, worst over temperature (deg) | ota_ac | 67.2318 | 70.0312 | 65.2398 | 50 min |
| Common-mode loop phase margin, worst over temperature (deg) | ota_ac | 60.9960 | 60.0355 | 61.6665 | 50 min |
| Integrator settling to 0.1 % of 0.4 V, worst over temperature (ns) | ota_settle | 47.67 | 74.22 | 34.8 | 100 max |
| Bias start-up after a 10 us ramp, worst over temperature (us) | bias_start | 8.66334 | 8.70272 | 8.63391 | 20 max |
| Smallest gap between phases (ns) | clkgen_gap | 4.270 | 5.988 | 3.636 | 2 min |
| Smallest gap from the qdac_drv lines to the next share lines (ns) | clkgen_gap | 4.942 | 5.621 | 4.120 | 2 min |
| Missing or extra phase pulses over 20 us | clkgen_gap | 0 | 0 | 0 | 0 max |
| s[k] changes outside quarter 4n + k | seq_walk | 0 | | | 0 max |

report.json holds the worst of each row. The figures at each corner were read from the post-scripts' and commands' logs of that run (build/signoff/NAME/spec/BENCH/CORNER/), and the ripple, common-mode and ss_cold and ff_hot power figures are in those logs only, because they are no rows. The OTA, settling and start-up rows give the worst over -20, 27 and 85 C at each corner, and the OTA's worst loop is the first integrator in quarter 1 at every corner. The core's area is 103,446 um2 (qdac_core.area_um2 of that run), drawn as below (`$PYTHON_EXE layout/plot.py build/layout/qdac_core.gds doc/core.png` after `make layout`). The staircase plot (doc/stair.png, `make stair-plot STAIR_RUN=build/signoff/hemqad/spec/stair/tt` on that run) shows the held output against code with the endpoint line and the error of each hold.

![Drawn core](doc/core.png)

![Staircase at tt, extracted core](doc/stair.png)

On the extracted core the settled-code error is 0.25 to 0.34 LSB, against 0.028 and 0.029 LSB on the schematic core at tt and ff_hot (the schematic runs in the Start-up document). Most of it is coupling between consecutive nodes of a chain (0.46 to 0.65 fF, about 0.23 fF of it in the switches' own diffusions), because each node precharges while the next two share. The error is largest at code 512, and the core alone shows the same figure (design review R15).

The staircase bow at ff_hot came from the OTA, whose NMOS cascode bias left the output cascode in triode at full swing. Its cascode-bias diode is wider now, and the bow bench holds the fast corner in CI (R18 in doc/design_review.rst, and doc/failures.rst). The stair bench run once outside CI on the extracted core, at the circuit of 26434d3 (`signoff sim signoff/hemqad.toml stair --corner ss_cold,ff_hot -j 2 --samples 0`, four runs of 13 to 14 minutes for each corner), gave 0.3132 LSB at ss_cold and 0.3908 LSB at ff_hot. An earlier bow at tt came from bottom plates that opened on the same edge as their top-plate gates, and clkgen holds the top-plate lines back by two long inverters (C2).

## Simulator options

Every transient chain deck includes benches/chain_options.inc: KLU, gear integration at reltol 1e-3 and a 20 ns largest step. Any XSPICE device (here the sequencer's bridges) makes ngspice force trtol to 1 for the whole circuit, which doubled the chain's timepoints, so the decks set `xtrtol` back to 7. `make options-check` runs the four codes of the codes bench (0, 511, 512 and 1023, 50 words each from power-up) under these options and under the reference (trapezoidal rule, reltol 1e-4, 1 ns largest step, and trtol 1 as the bridges force it) at tt, ss_cold and ff_hot. Each code is its own run (benches/code_one.sp and benches/code_one_reference.sp), so that a reference corner takes the time of one code on four threads, and the four codes' held means are joined into one endpoint line, as the codes bench draws it. The check fails where err_lsb differs by more than 0.05 LSB.

| Corner | err_lsb, chain options | err_lsb, reference | Difference | Run time, chain options | Run time, reference |
|---|---|---|---|---|---|
| tt | 0.0287 | 0.0278 | +0.0009 | 23.4 to 24.1 min | 86.8 to 87.3 min |
| ss_cold | 0.0212 | 0.0211 | +0.0001 | 28.5 to 28.7 min | 85.7 to 87.7 min |
| ff_hot | 0.0294 | 0.0295 | -0.0001 | 29.8 to 30.6 min | 84.5 to 86.4 min |

These come from the runs of `make options-check` on the circuit with the top-plate lag, before the OTA's wider cascode-bias diode and the extracted core, which the check has not been run on: the twelve reference runs and the four runs of the chain options at tt started at once, and those at ss_cold and ff_hot 24 minutes later, up to twenty runs of one thread on the machine's 8 cores, so the times show the sharing more than the options. The chain options agree with the reference within 0.001 LSB at every corner, and so does `xtrtol` 7 with trtol 1. Joined from one-code runs, err_lsb under the chain options is within 0.0004 LSB of the codes bench in CI (0.0289, 0.0213 and 0.0290). The stair bench has not been run under the reference options; on the earlier cut with the bow, its single codes moved by up to 1.27 mV between `xtrtol` 7 and trtol 1.

## Run time

The chain holds 685 MOSFET instances against a budget of 700, with the extracted core. Its rate is counted in Newton iterations and timepoints, because seconds follow the machine and its load: the same commit's CI took 25.6 minutes on one 8-core machine and 56 on another. `make rate` (a 20 us slice at code 512, ss_cold, one thread, on commit 26434d3 beside the CI run) took 46,594 iterations over 7,803 accepted and 2,574 rejected timepoints, 2,330 iterations and 390 accepted timepoints per simulated microsecond. The budget of 3.5 s per simulated microsecond was 1,000 iterations and 155 accepted timepoints per microsecond on the machine where the slice first ran at 7.8 s per microsecond (2,229 iterations per microsecond, 3.5 ms each), so the rate misses it by 2.3 times. Matrix load, the MOSFET model evaluations, took 72 % of the analysis time and factoring 12 %. Most timepoints of each quarter fall in the 20 ns of switching after its clock edge, at steps near 0.3 ns, so only fewer instances or fewer switching events would close the gap. The top-plate lag added 43 % to the timepoints.

| Bench | Runs in CI | Wall time in the CI run of 26434d3 | `minutes` |
|---|---|---|---|
| codes | tt, ss_cold, ff_hot and three mismatch samples at tt, six runs at once | 31.9 to 36.0 min | 45 |
| stair | four runs of 151 us at once, at tt | 26.9 min | 34 |
| bow | two runs of 95 and 99 us at once, at ff_hot | 17.0 min | 22 |
| clkgen_gap | tt, ss_cold, ff_hot | 3.0 to 4.1 min | 6 |
| ota_ac | nine runs, three temperatures at each corner, and again for the fault | 24 to 56 s | 2 |
| core_codes | tt, ss_cold, ff_hot, extracted | 3.3 min for all three | |
| seq_walk | tt | 2 s | 1 |

The CI run of `.ci/run` on a fresh clone of 26434d3 took 40.7 minutes of wall time and 282 minutes of processor time (user and system, of everything it ran) on 8 cores, against the aim of 30 minutes. The twelve chain runs of codes, stair and bow start together, because signoff counts the stair and bow benches as one core each, so they share the eight cores for 36 minutes. The rows are kept over the run time. Each `minutes` is the longest time of that run plus 25 %, rounded up. The last CI run, of e1d4db9 with these `minutes`, took 37.2 minutes of wall time and 262 processor minutes (codes 31.6 to 33.1 min, stair 27.3, bow 17.5, clkgen_gap 2.3 to 2.6).

## Use

| Command | What it does |
|---|---|
| `make` | compiles the sequencer RTL for Icarus (build/qdac_seq.vvp) |
| `make test` | builds, runs pytest, runs `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make sim` | runs the codes bench at tt and its mismatch samples, printing its figures |
| `make options-check` | the options check above, 24 runs of one thread; its reference runs took 87 minutes sharing 8 cores, so it is run by hand and recorded, never in CI |
| `make rate` | the timed 20 us slice at code 512, ss_cold, one thread; prints iterations and timepoints per simulated microsecond |
| `make stair-plot STAIR_RUN=FOLDER` | doc/stair.png from the records of a stair run |
| `make stimulus` | regenerates the data-bit sources of the codes, stair and core benches |

All of these work on a fresh clone. `.ci/run` installs make and the Python packages (requirements.txt), checks that ngspice, Icarus, signoff and the sky130A kit are on the machine, and calls `make test`.

The project needs `signoff`, its sign-off tool, on the PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of figures not yet met and parts not yet built.

## Layout of the repository

blocks/ holds the subcircuits, rtl/ the sequencer, benches/ the ngspice decks and the configuration of the recorded runs (benches/recorded.toml, never run in CI), hemqad/ the Python measurements, bench post-scripts and the stair bench's command, tests/ the pytest tests and tests/faults/ the planted faults, signoff/ the configuration, the locked limits and the pending list, and doc/ the design review table, the failure notes and the staircase plot.

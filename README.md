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
| qdac_drv | blocks/qdac_drv.spice | precharge gating and drivers, kit cells | 172 |
| qdac_core | blocks/qdac_core.spice, layout/qdac_core.tcl | 22 unit MIM capacitors and their switches, drawn in Magic and simulated from its extraction | 136 |
| biquad | blocks/biquad.spice | two integrators (two OTAs), split charge-sharing input | 134 |
| shbuf | blocks/shbuf.spice | ping-pong flip-around sample-and-hold (one OTA) | 73 |
| ota | blocks/ota.spice | PMOS-input folded cascode with switched-capacitor CMFB | 37 |
| bias | blocks/bias.spice | constant-gm core with start-up, vcm and vcmi dividers | 10 |

The chain has 685 MOSFET instances in all (`python3 -m hemqad.instances RUN/run.sp` on a chain deck that signoff wrote). A kit cell counts one instance per finger. Every mid-rail switch is a plain lvt transmission gate, because the switch_r bench shows each switch class inside its on-resistance budget at every corner (see the Switches document in doc/). The clock boosters and the thick-oxide switch class are therefore not built, and each h line carries the phase of its q line, held back with the b line by two long inverters (about 2 ns at tt) so that every bottom plate opens before its top-plate gate. The core is drawn and is clean in DRC and LVS (signoff/qdac_core.toml, see the Drawn core document in doc/), but the chain benches still simulate its schematic: with the extraction in the chain, the CI run of 2ff73c2 missed the clkgen gap rows at every corner (signoff/pending, extracted_chain). The schematic has lost its estimated wire loads, which LVS refuses.

## Results

Every figure below is from the schematic (no layout exists yet) and was printed by the CI run of `.ci/run` on a fresh clone of commit 186588d (`signoff run signoff/hemqad.toml`, called by `make test`), which ended SIGNOFF OPEN with exit 0, with the same figures as the run of 6fd374c before it; the commit after it changes only the `minutes` of codes and stair, this README and signoff/pending. One bench at one corner is `signoff sim signoff/hemqad.toml BENCH --corner CORNER`.

| Figure | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Settled-code error, codes 0, 511, 512, 1023 (LSB) | codes | 0.0289 | 0.0213 | 0.0290 | 1 at tt, 1.5 at every corner |
| Settled-code error, three fixed-seed mismatch samples at tt (LSB) | codes | 0.0610 / 0.0531 / 0.1593 | | | 1 max |
| Difference between the two holds at a steady code (LSB) | codes | 0.0578 | 0.0425 | 0.0580 | |
| First integrator's input common mode while converting (V) | codes | 0.4500 | 0.4536 | 0.4468 | |
| Power from the supply and both references (mW) | codes | 1.3315 | 0.8425 | 2.1672 | 3.5 max at tt |
| Staircase, 16 codes, largest error from the endpoint line (LSB) | stair | 0.2416 | | | 1 max |
| OTA DC gain, worst over -20 / 27 / 85 C (dB) | ota_ac | 66.2164 | 66.7398 | 63.8837 | 60 min |
| Differential loop phase margin, worst over temperature (deg) | ota_ac | 69.0762 | 71.6477 | 67.2508 | 50 min |
| Common-mode loop phase margin, worst over temperature (deg) | ota_ac | 64.4156 | 63.6452 | 65.0804 | 50 min |
| Integrator settling to 0.1 % of 0.4 V, worst over temperature (ns) | ota_settle | 46.16 | 72.65 | 34.42 | 100 max |
| Bias start-up after a 10 us ramp, worst over temperature (us) | bias_start | 8.66334 | 8.70272 | 8.63391 | 20 max |
| Smallest gap between phases (ns) | clkgen_gap | 4.402 | 6.359 | 3.712 | 2 min |
| Smallest gap from the qdac_drv lines to the next share lines (ns) | clkgen_gap | 4.973 | 7.068 | 4.146 | 2 min |
| Missing or extra phase pulses over 20 us | clkgen_gap | 0 | 0 | 0 | 0 max |
| s[k] changes outside quarter 4n + k | seq_walk | 0 | | | 0 max |

The ripple and common-mode figures, and power at ss_cold and ff_hot, are no rows of the specification: the codes bench's post-script printed them in that run (build/signoff/hemqad/spec/codes/CORNER/post.log), so report.json does not hold them. The OTA, settling and start-up rows give the worst over -20, 27 and 85 C at each corner. The ripple row is the check of R5 in the design review. The staircase plot (doc/stair.png, `make stair-plot` on that run) shows the held output against code with the endpoint line and the error of each hold.

![Staircase at tt, schematic](doc/stair.png)

The staircase meets its row. An earlier cut missed it by a smooth odd bow of about 2 LSB near a quarter and three quarters of full scale, which the codes bench (0, 511, 512, 1023) cannot see: every bottom-plate switch of the filter and the hold buffer opened on the same clock edge as its top-plate gate. clkgen now holds the top-plate lines back by two long inverters (C2 in doc/design_review.rst, and doc/failures.rst).

## Simulator options

Every transient chain deck includes benches/chain_options.inc: KLU, gear integration at reltol 1e-3 and a 20 ns largest step. Any XSPICE device (here the sequencer's bridges) makes ngspice force trtol to 1 for the whole circuit, which doubled the chain's timepoints, so the decks set `xtrtol` back to 7. `make options-check` runs the four codes of the codes bench (0, 511, 512 and 1023, 50 words each from power-up) under these options and under the reference (trapezoidal rule, reltol 1e-4, 1 ns largest step, and trtol 1 as the bridges force it) at tt, ss_cold and ff_hot. Each code is its own run (benches/code_one.sp and benches/code_one_reference.sp), so that a reference corner takes the time of one code on four threads, and the four codes' held means are joined into one endpoint line, as the codes bench draws it. The check fails where err_lsb differs by more than 0.05 LSB.

| Corner | err_lsb, chain options | err_lsb, reference | Difference | Run time, chain options | Run time, reference |
|---|---|---|---|---|---|
| tt | 0.0287 | 0.0278 | +0.0009 | 23.4 to 24.1 min | 86.8 to 87.3 min |
| ss_cold | 0.0212 | 0.0211 | +0.0001 | 28.5 to 28.7 min | 85.7 to 87.7 min |
| ff_hot | 0.0294 | 0.0295 | -0.0001 | 29.8 to 30.6 min | 84.5 to 86.4 min |

These come from the runs of `make options-check` on the circuit with the top-plate lag: the twelve reference runs and the four runs of the chain options at tt started at once, and those at ss_cold and ff_hot 24 minutes later, up to twenty runs of one thread on the machine's 8 cores, so the times show the sharing more than the options. The chain options agree with the reference within 0.001 LSB at every corner, and so does `xtrtol` 7 with trtol 1. Joined from one-code runs, err_lsb under the chain options is within 0.0004 LSB of the codes bench in CI (0.0289, 0.0213 and 0.0290). The stair bench has not been run under the reference options; on the earlier cut with the bow, its single codes moved by up to 1.27 mV between `xtrtol` 7 and trtol 1.

## Run time

The chain holds 685 MOSFET instances against a budget of 700. Its rate misses the budget of 3.5 s per simulated microsecond. `make rate` (a 20 us slice at code 512, ss_cold, one thread, on the machine with no other run) took 156 s, 7.8 s per simulated microsecond, with 44,574 Newton iterations over 6,877 accepted and 2,280 rejected timepoints. Matrix load, the MOSFET model evaluations, took 75 % of the analysis time and factoring 12 %. About 80 of the 96 timepoints of each quarter fall in the 20 ns of switching after its clock edge, at steps near 0.3 ns, so only fewer instances or fewer switching events would close the gap. The top-plate lag added 43 % to the timepoints; a trial lag on the falling edges alone did not bring them down. Before the lag the same slice took 4.6 s per microsecond on a near-idle machine.

| Bench | Runs in CI | Measured in the CI run of 186588d | `minutes` |
|---|---|---|---|
| codes | tt, ss_cold, ff_hot and three mismatch samples at tt, six runs at once | 53.5 to 57.5 min | 72 |
| stair | four runs of 151 us at once, at tt | 43.9 min | 55 |
| clkgen_gap | tt, ss_cold, ff_hot | 8.0 to 8.8 min | 11 |
| seq_walk | tt | 2 s | 1 |

The CI run of `.ci/run` on a fresh clone of 186588d took 58 minutes on 8 cores, against the aim of 30, and the last, of e8900c0 with these `minutes`, took 56 minutes, printed the same figures and ended SIGNOFF OPEN with exit 0 (codes 51.6 to 55.5 min, stair 40.1, clkgen_gap 7.1 to 7.6). The chain runs set it: signoff counts the stair bench as one core while it runs four, so ten chain runs share the eight cores for 40 minutes. The rows are kept over the run time. Each `minutes` is the longest time of that CI run plus 25 %, rounded up; the run before it, of 6fd374c, took 56 minutes, with codes at 50.0 to 55.6 min and stair at 40.8. An earlier CI run with the references of the options check beside it, thirteen runs on eight cores, ran past the earlier `minutes` and failed on their time-outs: a chain bench's time follows the load of the machine, not only the circuit.

## Use

| Command | What it does |
|---|---|
| `make` | compiles the sequencer RTL for Icarus (build/qdac_seq.vvp) |
| `make test` | builds, runs pytest, runs `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make sim` | runs the codes bench at tt and its mismatch samples, printing its figures |
| `make options-check` | the options check above, 24 runs of one thread; its reference runs took 87 minutes sharing 8 cores, so it is run by hand and recorded, never in CI |
| `make rate` | the timed 20 us slice at code 512, ss_cold, one thread |
| `make stair-plot STAIR_RUN=FOLDER` | doc/stair.png from the records of a stair run |
| `make stimulus` | regenerates the data-bit sources of the codes and stair benches |

All of these work on a fresh clone. `.ci/run` installs make and the Python packages (requirements.txt), checks that ngspice, Icarus, signoff and the sky130A kit are on the machine, and calls `make test`.

The project needs `signoff`, its sign-off tool, on the PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of figures not yet met and parts not yet built.

## Layout of the repository

blocks/ holds the subcircuits, rtl/ the sequencer, benches/ the ngspice decks and the configuration of the recorded runs (benches/recorded.toml, never run in CI), hemqad/ the Python measurements, bench post-scripts and the stair bench's command, tests/ the pytest tests and tests/faults/ the planted faults, signoff/ the configuration, the locked limits and the pending list, and doc/ the design review table, the failure notes and the staircase plot.

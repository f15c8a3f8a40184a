Corner crossings
================

The three corners that CI runs move process, supply, temperature and the passives together, each
toward one end of the ranges in the specification. The ranges allow any pairing, and some pairings
stress a block harder than either locked extreme. The bias is a constant-gm core whose current
follows the resistor value as much as the transistors, and the gain, settling and power of the OTA
move with it. The MIM capacitance sets the loads of the OTAs, and the supply sets the clock gaps. We
therefore run the shortest bench of each block once, by hand, at three crossings.

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 14 12 38

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - res, cap
     - What it stresses
   * - ff_hot_lowv
     - ff
     - 1.62
     - 85
     - low
     - The largest bias current and the lowest output resistance, with the least headroom.
   * - ss_cold_lowrc
     - ss
     - 1.62
     - -20
     - low
     - Slow devices with the bias current raised by low-value resistors. The OTA benches sweep it
       up to 85 C as well.
   * - ff_hot_highrc
     - ff
     - 1.98
     - 85
     - high
     - The smallest bias current against the largest capacitors, with the fastest clock edges.

Slow and cold at 1.62 V with high-value passives is ss_cold itself, which is not run again. Its
column below is copied from the CI run of commit 186588d, as the Results section of the README
gives it.

Running the crossings
---------------------

``benches/crossings.toml`` includes the chain's configuration and adds the three crossings as
corners, with ``patience = 2``. ``benches/crossings_core.toml`` does the same for the core's own
configuration. Neither is run in CI. Each bench was run once at each crossing, into its own folder,
with one thread::

    signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/signoff/cross/BENCH.CROSSING
    signoff sim benches/crossings_core.toml core_codes --corner CROSSING --samples 0 --schematic -j 1 --out build/signoff/cross/core_codes.CROSSING.schematic

The codes figures ``start_us`` and ``filter_peak_v`` were printed again after the runs, in each run
folder, with ``SIGNOFF_DIR=build/signoff/cross/codes.CROSSING/spec/codes/CROSSING
SIGNOFF_CORNER=CROSSING python3 -m hemqad.codes``, and read the same as at the end of the runs.

Note that ``--corner`` puts every row at the named crossing, and signoff then also judges the rows
that the specification holds at tt alone (``settled_error_typical`` and ``power``). Those verdicts
are printed but carry no limit here.

The codes, OTA, bias and clkgen_gap runs simulate the circuit of commit 1269176. Between that
commit and the next fix, the biquad's input halves moved into a subcircuit of their own and left
their eight wire capacitors behind, on nodes that then had no DC path, so every deck with the
biquad failed its operating point (Design failures, "Wire loads left behind by a split"). The clkgen_gap runs were therefore made from
a copy of 1269176, and the failed runs are kept in ``build/signoff/cross/biquad_floating``. The
core runs used the input halves without those 5 fF wire loads. The switch runs simulate the
switch bench on the same circuit.

Results
-------

Every figure is from the schematic. The OTA, settling and bias start-up figures are the worst over
-20, 27 and 85 C at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 11 14

   * - Figure
     - Bench
     - ff_hot_lowv
     - ss_cold_lowrc
     - ff_hot_highrc
     - ss_cold (CI)
     - Limit
   * - Settled-code error, codes 0, 511, 512, 1023 (LSB)
     - codes
     - 0.0276
     - 0.0259
     - 0.0245
     - 0.0213
     - 1.5 max
   * - Difference between the two holds at a steady code (LSB)
     - codes
     - 0.0552
     - 0.0518
     - 0.0490
     - 0.0425
     -
   * - First integrator's input common mode while converting (V)
     - codes
     - 0.4517
     - 0.4531
     - 0.4470
     - 0.4536
     -
   * - Power from the supply and both references (mW)
     - codes
     - 1.6382
     - 1.2908
     - 1.4122
     - 0.8425
     - 3.5 max at tt only
   * - Chain start-up, ``start_us`` (us)
     - codes
     - 24.074
     - 24.574
     - 23.574
     - not in CI
     -
   * - Filter peak during start-up, ``filter_peak_v`` (V)
     - codes
     - 1.2541
     - 1.2532
     - 1.2347
     - not in CI
     -
   * - OTA DC gain (dB)
     - ota_ac
     - 63.7854
     - 62.0368
     - 66.9941
     - 66.7398
     - 60 min
   * - Differential loop phase margin (deg)
     - ota_ac
     - 68.255
     - 66.4434
     - 71.2959
     - 71.6477
     - 50 min
   * - Common-mode loop phase margin (deg)
     - ota_ac
     - 65.031
     - 65.2907
     - 62.8913
     - 63.6452
     - 50 min
   * - Integrator settling to 0.1 % of 0.4 V (ns)
     - ota_settle
     - 38.93
     - 43.27
     - 59.63
     - 72.65
     - 100 max
   * - Bias start-up after a 10 us ramp (us)
     - bias_start
     - 8.53281
     - 8.66242
     - 8.70889
     - 8.70272
     - 20 max
   * - Smallest gap between phases (ns)
     - clkgen_gap
     - 5.454
     - 6.12
     - 3.713
     - 6.359
     - 2 min
   * - Smallest gap from the qdac_drv lines to the next share lines (ns)
     - clkgen_gap
     - 5.945
     - 7.084
     - 4.145
     - 7.068
     - 2 min
   * - Missing or extra phase pulses over 20 us
     - clkgen_gap
     - 0
     - 0
     - 0
     - 0
     - 0 max
   * - Array share gates, worst on-resistance (kOhm)
     - switch_r
     - 4.2897
     - 13.3951
     - 2.2628
     - not in CI
     - 20 max
   * - Filter and hold sampling gates (kOhm)
     - switch_r
     - 1.9556
     - 4.8603
     - 0.7806
     - not in CI
     - 5 max
   * - Hold buffer flip-around gates (kOhm)
     - switch_r
     - 0.6228
     - 1.4896
     - 0.2598
     - not in CI
     - 2 max
   * - Precharge and reset gates (kOhm)
     - switch_r
     - 7.1239
     - 9.1852
     - 4.943
     - not in CI
     - 20 max
   * - Bottom-plate switches at vcmi (kOhm)
     - switch_r
     - 1.1092
     - 1.302
     - 0.6916
     - not in CI
     - 2 max
   * - Core alone, settled-code error, schematic core (LSB)
     - core_codes
     - 0.0167
     - 0.0013
     - 0.0065
     - not in CI
     - 1.5 max

Every figure meets its limit. The switch budgets are rows of the chain configuration, not of the
locked limits of the specification.

The lowest OTA gain of any corner or crossing is 62.04 dB, at ss_cold_lowrc swept to 85 C, where
ff_hot gives 63.88 dB. Low-value resistors raise the constant-gm current, and the output resistance
falls with it, so the resistor corner matters as much as the transistor corner for this row. The
margin is 2 dB. The same holds for power, which at ss_cold_lowrc is 1.29 mW against 0.84 mW at
ss_cold. At ff_hot_highrc the smaller current and larger capacitors bring settling to 59.6 ns, which
is still below the 72.7 ns of ss_cold.

switch_r draws MOSFETs only, and the passives do not enter it. Its ss_cold_lowrc figures are those of
slow and cold at 1.62 V, and its ff_hot_highrc figures those of fast and hot at 1.98 V. The filter
class at 4.86 kOhm is the closest of all the figures to its limit. Likewise the smallest phase gap,
3.713 ns at ff_hot_highrc, is that of ff_hot (3.712 ns), because it is set by the transistors and
the supply.

Run times
---------

The three codes runs started together, with one shorter run beside them at a time. The three switch
runs, and after them the three core runs, ran together. The machine was shared with other work, and
the times show that sharing.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Bench
     - ff_hot_lowv
     - ss_cold_lowrc
     - ff_hot_highrc
   * - codes
     - 42.9 min
     - 41.9 min
     - 44.9 min
   * - ota_ac
     - 19 s
     - 24 s
     - 18 s
   * - ota_settle
     - 145 s
     - 117 s
     - 127 s
   * - bias_start
     - 5 s
     - 4 s
     - 4 s
   * - clkgen_gap
     - 7.1 min
     - 6.7 min
     - 6.0 min
   * - switch_r
     - 2 s
     - 2 s
     - 2 s
   * - core_codes, schematic core
     - 5.7 min
     - 6.0 min
     - 6.3 min

After the OTA change
--------------------

The OTA's cascode-bias diode was later widened from 0.6 to 1 um (see Design failures), and the loop
bench was rebuilt on the filter and hold netlists themselves. The two OTA benches were then run
again at the three crossings on the circuit of commit e1d4db9, one thread each::

    signoff sim benches/crossings.toml ota_ac ota_settle --corner CROSSING --samples 0 --schematic -j 1 --out build/lead/cross_CROSSING

Each figure is the worst over -20, 27 and 85 C, and every row is met.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ff_hot_lowv
     - ss_cold_lowrc
     - ff_hot_highrc
   * - OTA DC gain (dB)
     - 62.3871
     - 64.2464
     - 62.5769
   * - Differential loop phase margin (deg)
     - 66.3044
     - 65.0560
     - 69.1096
   * - Common-mode loop phase margin (deg)
     - 61.5428
     - 61.8652
     - 59.7415
   * - Integrator settling (ns)
     - 40.53
     - 44.09
     - 63.06

On the extracted core, with the single-quarter precharge
--------------------------------------------------------

With the core drawn and extracted, each node's precharge in one quarter and the filter's input held
at vcm between shares (see the Design review, R20), every bench above was run once more at the
three crossings, on the circuit of commit ab7f0de, in a copy of the tree::

    signoff sim benches/crossings.toml codes clkgen_gap ota_ac ota_settle bias_start switch_r --corner ff_hot_lowv,ss_cold_lowrc,ff_hot_highrc --samples 0 -j 4 --out build/cross
    signoff sim benches/crossings_core.toml core_codes --corner ff_hot_lowv,ss_cold_lowrc,ff_hot_highrc --samples 0 -j 1 --out build/cross_core

The codes and core runs simulate the extracted core, and the rest the schematic. The OTA, settling
and start-up figures are the worst over -20, 27 and 85 C. Every row is met at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ff_hot_lowv
     - ss_cold_lowrc
     - ff_hot_highrc
   * - Settled-code error (LSB), extracted core
     - 0.0329
     - 0.0288
     - 0.0304
   * - Difference between the two holds (LSB)
     - 0.0441
     - 0.0438
     - 0.0442
   * - Power from the supply and both references (mW)
     - 1.6473
     - 1.2997
     - 1.4253
   * - Time from reset to settled code 1023 (us)
     - 34.574
     - 34.574
     - 34.074
   * - Reads of s high in reset, and unknown reads
     - 0, 0
     - 0, 0
     - 0, 0
   * - Core alone, settled-code error (LSB), extracted
     - 0.0639
     - 0.0571
     - 0.0508
   * - OTA DC gain (dB)
     - 62.387
     - 64.150
     - 63.174
   * - Differential loop phase margin (deg)
     - 66.304
     - 65.056
     - 69.110
   * - Common-mode loop phase margin (deg)
     - 61.543
     - 61.865
     - 59.742
   * - Integrator settling (ns)
     - 40.53
     - 44.09
     - 63.06
   * - Bias start-up (us)
     - 8.5328
     - 8.6624
     - 8.7089
   * - Smallest gap between phases (ns)
     - 5.442
     - 5.787
     - 3.565
   * - Smallest gap from the qdac_drv lines (ns)
     - 8.184
     - 8.045
     - 5.499
   * - Missing or extra phase pulses
     - 0
     - 0
     - 0
   * - Worst filter-switch on-resistance (kOhm)
     - 1.9556
     - 4.8603
     - 0.7806

The codes runs took 53 to 54 minutes, clkgen_gap 6 to 10 minutes and the core runs 12 to 22
minutes, beside the reference runs of the options check (the README's Simulator options) on the
same 8 cores.

The redesigned and drawn OTA
----------------------------

After the OTA's redesign for gain at full swing and its redraw, the three OTA benches were run
again at the three crossings on the circuit of commit b428890, on the extracted OTA with the bias
block as its schematic, one thread each::

    signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/signoff/cross/BENCH.CROSSING

Each figure is the worst over -20, 27 and 85 C.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ff_hot_lowv
     - ss_cold_lowrc
     - ff_hot_highrc
     - Limit
   * - OTA DC gain at zero output (dB)
     - 71.276
     - 72.226
     - 71.515
     - 60 min
   * - OTA DC gain at +-0.6 V differential output (dB)
     - 62.834
     - 63.357
     - 70.26
     - 66 min
   * - Differential loop phase margin (deg)
     - 69.507
     - 66.493
     - 68.254
     - 50 min
   * - Common-mode loop phase margin (deg)
     - 72.137
     - 72.851
     - 68.292
     - 50 min
   * - Integrator settling (ns)
     - 43.02
     - 40.79
     - 68.14
     - 100 max
   * - OTA supply current, largest (uA)
     - 299.21
     - 317.5
     - 210.48
     -

The gain at full swing misses the row ota_swing_gain at both crossings at 1.62 V, at 85 C alone:
62.83 dB at ff_hot_lowv and 63.36 dB at ss_cold_lowrc, against 67.63 and 68.45 dB at 27 C and 69.62
and 70.39 dB at -20 C. At ss_cold_lowrc the low-value resistors raise the OTA's supply current at
85 C to 317.5 uA, against 202.7 uA at ss_cold, and ff_hot_lowv is ff_hot's current (299.2 against
324.1 uA) at 1.62 V instead of 1.98 V. Either way the load and cascodes need more saturation voltage
than 1.62 V leaves them at 1.2 V out. The miss stands in signoff/pending, and in the Design failures
("OTA gain at full swing at two crossings").

The model bench was then run at the two low-supply crossings, where it takes the crossing's own
temperature::

    signoff sim benches/crossings.toml model --corner CROSSING --samples 0 -j 1 --out build/signoff/cross/model.CROSSING

At ss_cold_lowrc (-20 C) it gave SFDR 78.29 dB, INL 0.1243 LSB, DNL 0.2157 LSB and 0.0465 dB at
20 kHz (circuit of b428890). Its figures at ff_hot_lowv are in the next section.

The OTA's common mode at 1.62 V and 85 C
-----------------------------------------

On the chain, the drawn OTA held its outputs' common mode about 0.11 V above vcm (1.0115 V) at
ff_hot_lowv, because its clocks coupled into its refresh capacitors' plates and into vctrl (Design failures,
"Drawn OTA's common mode above vcm"). The upper output then ran out of headroom at full scale, and
the chain's bow took SFDR below the specification's 70 dB there, which the model, sweeping its OTA
at vcm, did not show. ``benches/static_crossings.toml`` holds the chain's SFDR at 1.62 V and 85 C
with low-value resistors and capacitors, on fast transistors (ff_hot_lowv) and on slow ones
(ss_hot_lowv, a fourth crossing). Its ``static`` bench runs the chain from power-up on codes
0, 256, 511 and 1023, 767, 512 in two runs, reads each code as the codes bench does, fits a cubic
through the six levels and passes the -1 dBFS tone's codes through it, with the harmonics
unfiltered (row ``sfdr_static_hot_lowv``, 70 dB). It is run by hand with ``make static-crossings``
and recorded here, never in CI: the CI run of 0bd21df, which ran it as a configuration of its own
after the chain's, was stopped at its limit of 7,200 s before it got there. In CI the cause is held
by the chain's row ``ota_common_mode``. The configuration was then signoff/hemqad_lowv.toml, with
the same rows and benches. On a3371c6 it ran as ``signoff run signoff/hemqad_lowv.toml`` on a
fresh clone of a5cd917, the same circuit, which ended SIGNOFF PASS. On the earlier draw it ran in a
copy of 10ad606 with the bench, its configuration and the model's change added and the layout left
as it was::

    signoff sim signoff/hemqad_lowv.toml static --corner ff_hot_lowv --samples 0 -j 1 --out build/runs/static_ff_hot_lowv

Each run took 36 to 38 minutes on the machine of a3371c6, with up to six other chain runs beside
it. On the circuit of fbedc74, with the clock generator's storage capacitors (Design failures,
"Flip-flop state flipped by the solver"), the same configuration gave 77.33 dB at ff_hot_lowv and
76.03 dB at ss_hot_lowv, with errors of -0.0814 and +0.1150 LSB, and -0.1153 and +0.1238 LSB, at
256 and 767, and the common mode at 0.9058 and 0.8990 V (``signoff run signoff/hemqad_lowv.toml``
in a copy of 0bd21df with that clock generator, SIGNOFF PASS). Its runs took 15.3 to 17.3 minutes,
four at once beside one codes run. The table gives the runs of a3371c6.

The model bench now sweeps its OTA at the common mode that the OTA's own loop holds in the settling
run, and was run at both crossings (``benches/crossings.toml`` now holds ss_hot_lowv too; the runs
were made with the model bench in a first draft of the static bench's configuration, whose corners
are the same)::

    signoff sim benches/crossings.toml model --corner CROSSING --samples 0 -j 1 --out build/runs/model_CROSSING

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ff_hot_lowv, earlier draw (10ad606)
     - ff_hot_lowv (a3371c6)
     - ss_hot_lowv (a3371c6)
     - Limit
   * - Outputs' common mode in the settling run, 85 C (mV from vcm)
     - +76.28
     - +2.05
     - -3.54
     -
   * - Chain's outputs' common mode while converting (V)
     - 1.0115
     - 0.9058
     - 0.8990
     -
   * - Chain's error from the endpoint line at 256 and 767 (LSB)
     - -0.2219, +0.4274
     - -0.0839, +0.1070
     - -0.1146, +0.1281
     -
   * - SFDR through the chain's static transfer (dB)
     - 68.63
     - 77.51
     - 75.92
     - 70 min
   * - OTA gain at +-0.6 V in the model's sweep (dB)
     - 55.6
     - 62.7
     - 63.5
     -
   * - SFDR, model (dB)
     - 71.63
     - 75.92
     - 76.18
     - 70 min
   * - INL, model (LSB)
     - 0.2728
     - 0.1576
     - 0.1534
     - 1 max

With the earlier model, which swept the OTA at vcm, the earlier draw gave SFDR 75.98 dB at
ff_hot_lowv (``benches/crossings.toml``, circuit of 10ad606), and the circuit of b428890 gave
74.94 dB. Even with the sweep at the settling run's common mode, the model read 71.63 dB on the
earlier draw where the chain's static transfer read 68.63 dB, and its cause was not sought, so the
row at the crossings judges the chain.

What was not run
----------------

The stair, bow and agree benches and the mismatch samples are not part of the crossings, since the
specification holds them at tt, or at the corner where they were worst, alone. The model bench was
not run at the crossings before the OTA's redesign, and afterwards only at the two low-supply
crossings, as above. The codes, clkgen_gap, bias_start, switch_r and core_codes benches were not
run again at the crossings with the redesigned and drawn OTA. The ss_cold column of the first table is copied from a CI run, as said
above.

Datasheet
=========

HEMQAD is a 10-bit, 1 MS/s fully differential DAC for audio on SKY130. It takes an offset-binary
word on d0 to d9 once per microsecond and gives a filtered, held differential voltage on outp and
outn, about +-0.57 V full scale around 0.9 V. Inside, a bit sequencer skews each word into four 250 ns
quarters, two chains of eleven 0.98 pF MIM capacitors convert it by serial charge bisection, a
switched-capacitor Bessel biquad at 2 MHz smooths it, and a ping-pong sample-and-hold buffer holds
each filtered sample for 500 ns. The design follows "A MOSCAP Pipeline Pseudo Passive DAC" (Behera,
M.S. thesis, Oregon State University, 2005), and the Port note lists what changed.

Ideally the held output for code n is

    outp - outn = 0.6 V x (2 n - 1023) / 1024

so one LSB would be 1.17 mV differential, code 0 -0.5994 V and code 1023 +0.5994 V. The chain's
gain is below one, because the last capacitor of each chain (c9, 0.98 pF) shares its charge with
the filter's two input halves of two units each. At tt the codes bench held code 0 at -567.16 mV
and code 1023 at +567.18 mV, an LSB of 1.1088 mV and a gain of 0.946; at ss_cold -569.22 and
+569.19 mV, and at ff_hot -565.31 and +565.32 mV (CI 7cbc061, the mean of both holds). The
specification's rows judge the error from the endpoint line, which leaves gain and offset out.

Ports
-----

The top level is the subcircuit ``hemqad`` in blocks/hemqad.spice.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.8 V supply of every block, 1.62 to 1.98 V
   * - vss
     - supply
     - Ground
   * - refp
     - reference
     - High reference, 1.2 V. The P chain precharges to it for a one and the N chain for a zero.
   * - refn
     - reference
     - Low reference, 0.6 V. Its midpoint with refp sets the internal vcm (0.9 V).
   * - clk1
     - input
     - 1 MHz clock, 50 % duty. A word is loaded on its rising edge.
   * - clk2
     - input
     - 2 MHz clock, 50 % duty, every second rising edge on a rising edge of clk1
   * - rst_n
     - input
     - Asynchronous reset of the sequencer, active low. It gives code 0.
   * - d0 ... d9
     - input
     - Data word, offset binary, d9 the MSB. It must change away from the rising edge of clk1
       (the testbenches change it on the falling edge).
   * - outp, outn
     - output
     - Differential output, held for 500 ns at a time. Its common mode is set by the OTAs'
       common-mode feedback: 0.9074 V at tt, 0.9003 V at ss_cold and 0.9148 V at ff_hot while
       converting (codes bench, CI 7cbc061)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Condition
     - Value
     - Note
   * - Supply vdd
     - 1.62 to 1.98 V
     - 1.8 V nominal
   * - Temperature
     - -20 to 85 C
     -
   * - Corners simulated
     - tt, ss_cold, ff_hot
     - tt at 1.8 V and 27 C, ss at 1.62 V and -20 C, ff at 1.98 V and 85 C
   * - refp, refn
     - 1.2 V, 0.6 V
     - Driven through 50 Ohm in every testbench. The output scales with refp - refn.
   * - clk1, clk2
     - 1 MHz, 2 MHz
     - Edges of 1 ns through 50 Ohm in the testbenches. The quarters q0 to q3 follow
       (clk1, clk2) = (1, 1), (1, 0), (0, 1), (0, 0).
   * - Reset
     - rst_n low through power-up
     - Release it in the middle of a quarter, never on a clock edge.
   * - Load
     - 2 pF from each output to vss
     - As in the chain testbenches
   * - Latency
     - 4 periods
     - Word n, loaded on the rising edge of clk1 at the start of period n, first reaches the
       output at the start of q1 of period n + 4. The filter then settles to it (see the settling
       time below).

Specification
-------------

Every row of the specification is below, with its limit and the figure at each corner. The rows
of signoff/hemqad.limits.toml and signoff/qdac_core.limits.toml are the specification's, and those
of signoff/hemqad.toml, signoff/ota.toml and the three networks' configurations are the project's
own. The chain rows simulate the drawn core, the drawn OTA and the drawn networks of the filter and
the hold from their extractions with every other block as its schematic ("extracted core and OTA"
below, which includes the networks), and the OTA and settling rows simulate the drawn OTA with the
bias block as its schematic. The networks' rows compare each network's extraction with its
schematic (Drawn networks, in doc/networks.rst). The OTA, settling and bias rows give the worst
over -20, 27 and 85 C at each corner.

Every figure marked CI 7cbc061 was printed by the CI run of `.ci/run` on a fresh clone of commit
7cbc061 with an empty HOME, and read from the logs of each bench and corner of that run
(build/signoff/NAME/spec/BENCH/CORNER/); the circuit is that of fbedc74, with the OTA's refresh
switches redrawn (Design failures, "Drawn OTA's common mode above vcm") and the clock generator's
storage capacitors (Design failures, "Flip-flop state flipped by the solver"). That run ended
SIGNOFF PASS for ota, qdac_core, biquad_input, biquad_network and shbuf_network, and SIGNOFF OPEN
for hemqad, whose one open item is the planted fault ota_small_compensation, no longer caught since
the OTA's redesign (signoff/pending).
The model rows are the worst of 20 fixed-seed mismatch draws at each corner, and the agree row
compares the model with the chain on codes 128, 256, 767 and 896. A blank cell is a corner at which
the row is not held. A stretch row gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 17 9 9 9 9 16 12 12

   * - Row (figure)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Run
     - Part of
   * - settled_error_typical (codes.err_lsb)
     - max 1.0 LSB, tt
     - 0.0281
     -
     -
     - extracted core and OTA
     - CI 7cbc061
     - specification
   * - settled_error (codes.err_lsb)
     - max 1.5 LSB
     - 0.0281
     - 0.0341
     - 0.0366
     - extracted core and OTA
     - CI 7cbc061
     - specification
   * - settled_error_mismatch (codes.err_lsb, three fixed-seed samples)
     - max 1.0 LSB
     - 0.1070, 0.0583, 0.0501
     -
     -
     - extracted core and OTA
     - CI 7cbc061
     - specification
   * - staircase (stair.err_lsb)
     - max 1.0 LSB, tt
     - 0.1098
     -
     -
     - extracted core and OTA
     - CI 7cbc061
     - specification
   * - power (codes.power_mw)
     - max 3.5 mW, tt
     - 1.3063
     -
     -
     - extracted core and OTA
     - CI 7cbc061
     - specification
   * - ota_dc_gain (ota_ac.gain_db)
     - min 60 dB
     - 72.0781
     - 71.5278
     - 71.8568
     - extracted OTA
     - CI 7cbc061
     - specification
   * - diff_loop_pm (ota_ac.pm_deg)
     - min 50 deg
     - 68.6958
     - 69.3851
     - 68.3181
     - extracted OTA
     - CI 7cbc061
     - specification
   * - cm_loop_pm (ota_ac.cm_pm_deg)
     - min 50 deg
     - 70.5190
     - 68.6152
     - 72.5332
     - extracted OTA
     - CI 7cbc061
     - specification
   * - ota_settling (ota_settle.settle_ns)
     - max 100 ns
     - 52.54
     - 64.01
     - 37.89
     - extracted OTA
     - CI 7cbc061
     - specification
   * - ota_common_mode (ota_settle.cm_mv)
     - -20 to 20 mV
     - 2.7765
     - -3.1432
     - 8.4365
     - extracted OTA
     - CI 7cbc061
     - project
   * - bias_startup (bias_start.start_us)
     - max 20 us
     - 8.66334
     - 8.70272
     - 8.63391
     - schematic
     - CI 7cbc061
     - specification
   * - sfdr (model.sfdr_db)
     - min 70 dB
     - 78.76
     - 78.62
     - 78.22
     - model
     - CI 7cbc061
     - specification
   * - inl_mismatch (model.inl_lsb)
     - max 1.0 LSB
     - 0.1238
     - 0.1254
     - 0.1280
     - model
     - CI 7cbc061
     - specification
   * - model_agreement (agree.diff_lsb)
     - max 0.5 LSB
     - 0.0988
     - 0.1435
     - 0.1130
     - model, extracted core and OTA
     - CI 7cbc061
     - specification
   * - sfdr_stretch (model.sfdr_db)
     - min 76 dB, stretch
     - 78.76
     - 78.62
     - 78.22
     - model
     - CI 7cbc061
     - specification
   * - bessel_20k_stretch (model.resp_20k_db)
     - max 0.2 dB, stretch
     - 0.1107
     - 0.1108
     - 0.1108
     - model
     - CI 7cbc061
     - specification
   * - sequencer_bench (seq_tb.failures)
     - max 0, tt
     - 0
     -
     -
     - RTL
     - CI 7cbc061
     - specification
   * - sequencer_reset (seq_reset.unknowns)
     - max 0, tt
     - 0
     -
     -
     - RTL
     - CI 7cbc061
     - specification
   * - sequencer_routing (seq_flow.violations)
     - max 0, tt
     - 0
     -
     -
     - stock OpenROAD flow
     - CI 7cbc061
     - specification
   * - sequencer_setup (seq_flow.setup_slack_ns)
     - min 0 ns, tt
     - 124.6130
     -
     -
     - stock OpenROAD flow
     - CI 7cbc061
     - specification
   * - sequencer_hold (seq_flow.hold_slack_ns)
     - min 0 ns, tt
     - 0.1966
     -
     -
     - stock OpenROAD flow
     - CI 7cbc061
     - specification
   * - core_settled_error (core_codes.err_lsb)
     - max 1.5 LSB
     - 0.0533
     - 0.0455
     - 0.0632
     - extracted layout
     - CI 7cbc061
     - specification (qdac_core)
   * - staircase_bow (agree.chain_err_lsb)
     - max 1.0 LSB
     - 0.1026
     - 0.1496
     - 0.1031
     - extracted core and OTA
     - CI 7cbc061
     - project
   * - ota_swing_gain (ota_swing.gain_db)
     - min 66 dB
     - 69.9748
     - 67.6804
     - 68.9406
     - extracted OTA
     - CI 7cbc061
     - project
   * - ota_swing_gain_drawn (ota_swing.gain_db)
     - min 66 dB
     - 69.9748
     - 67.6804
     - 68.9406
     - extracted layout
     - CI 7cbc061
     - project (ota)
   * - input_ratio_error (input_ratios.ratio_error_pct)
     - max 1 %
     - 0.2349
     - 0.1428
     - 0.2421
     - extracted layout against schematic
     - CI 7cbc061
     - project (biquad_input)
   * - filter_ratio_error (filter_ratios.ratio_error_pct)
     - max 1 %
     - 0.5032
     - 0.3617
     - 0.4698
     - extracted layout against schematic
     - CI 7cbc061
     - project (biquad_network)
   * - hold_ratio_error (hold_ratios.ratio_error_pct)
     - max 1 %
     - 0.0208
     - 0.0136
     - 0.0268
     - extracted layout against schematic
     - CI 7cbc061
     - project (shbuf_network)
   * - sequencer_lvs (seq_flow.lvs_mismatches)
     - max 0, tt
     - 0
     -
     -
     - Magic and netgen on the flow's GDS
     - CI 7cbc061
     - project
   * - chain_start (codes.start_us)
     - max 36 us
     - 34.074
     - 34.074
     - 34.074
     - extracted core and OTA
     - CI 7cbc061
     - project
   * - chain_reset_hold (codes.reset_s_high)
     - max 0
     - 0
     - 0
     - 0
     - extracted core and OTA, RTL
     - CI 7cbc061
     - project
   * - chain_s_known (codes.s_unknown)
     - max 0
     - 0
     - 0
     - 0
     - extracted core and OTA, RTL
     - CI 7cbc061
     - project
   * - sequencer_walk (seq_walk.wrong_quarters)
     - max 0, tt
     - 0
     -
     -
     - RTL through d_cosim
     - CI 7cbc061
     - project
   * - clkgen_gap_min (clkgen_gap.gap_ns)
     - min 2 ns
     - 4.014
     - 5.935
     - 3.501
     - schematic
     - CI 7cbc061
     - project
   * - clkgen_phase_faults (clkgen_gap.phase_faults)
     - max 0
     - 0
     - 0
     - 0
     - schematic
     - CI 7cbc061
     - project
   * - clkgen_drv_gap (clkgen_gap.drv_gap_ns)
     - min 2 ns
     - 6.477
     - 8.322
     - 5.608
     - schematic
     - CI 7cbc061
     - project
   * - switch_r_reference (switch_r.r_reference_kohm)
     - max 20 kOhm
     - 7.9610
     - 9.1852
     - 4.9430
     - schematic
     - CI 7cbc061
     - project
   * - switch_r_array (switch_r.r_array_kohm)
     - max 20 kOhm
     - 4.3330
     - 13.3951
     - 2.2628
     - schematic
     - CI 7cbc061
     - project
   * - switch_r_filter (switch_r.r_filter_kohm)
     - max 5 kOhm
     - 1.9019
     - 4.8603
     - 0.7806
     - schematic
     - CI 7cbc061
     - project
   * - switch_r_loop (switch_r.r_loop_kohm)
     - max 2 kOhm
     - 0.5975
     - 1.4896
     - 0.2598
     - schematic
     - CI 7cbc061
     - project
   * - switch_r_vground (switch_r.r_vground_kohm)
     - max 2 kOhm
     - 0.8445
     - 1.3020
     - 0.6916
     - schematic
     - CI 7cbc061
     - project

benches/static_crossings.toml holds the chain's SFDR at two crossings of the specification's
ranges, 1.62 V and 85 C with low-value resistors and capacitors, on fast transistors (ff_hot_lowv)
and on slow ones (ss_hot_lowv). Its static bench passes the -1 dBFS tone's codes through a cubic
fitted to the chain's held levels at codes 0, 256, 511, 512, 767 and 1023, with the harmonics
unfiltered (Corner crossings, "The OTA's common mode at 1.62 V and 85 C"). It runs by hand with
``make static-crossings`` and not in CI, which did not finish within its limit with it. The run
below was made as ``signoff run signoff/hemqad_lowv.toml``, the same configuration at its earlier
path, in a copy of 0bd21df with the clock generator of fbedc74, which is the circuit of fbedc74.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 14 20

   * - Row (figure)
     - Limit
     - ff_hot_lowv
     - ss_hot_lowv
     - Source
     - Run
   * - sfdr_static_hot_lowv (static.sfdr_db)
     - min 70 dB
     - 77.33
     - 76.03
     - extracted core, OTA and networks
     - signoff run, circuit of fbedc74

The response row (bessel_20k_stretch) compares the model's response at 20 kHz with the ideal
filter, which is the delay-normalised second-order Bessel of "A MOSCAP Pipeline Pseudo Passive
DAC", Section 4.3.1:

    H(s) = 1.065917e11 / (s^2 + 5.65487e5 s + 1.065917e11)

Its 30 kHz is the pass-band edge that scales the frequency, not the -3 dB point, which lies near
40.85 kHz. At 20 kHz it is 0.68 dB down, where a Bessel with its -3 dB point at 30 kHz would be
1.30 dB down.

A few more figures are printed by the same runs without being rows. The codes bench's power was
0.8310 mW at ss_cold and 2.1164 mW at ff_hot, and the two holds differed by 0.0459, 0.0352 and
0.0543 LSB at a steady code at tt, ss_cold and ff_hot. The model's DNL, worst of 20 draws, was
0.2138, 0.2129 and 0.2147 LSB. The OTA's gain at zero output in the ota_swing bench was 72.08,
71.53 and 71.85 dB, worst over temperature, and its own supply current at tt and 27 C 218.6 uA
(CI 7cbc061). The stair bench has not been run at ss_cold and
ff_hot on the current circuit, and the agree bench now holds the bow at every corner.

Dynamic figures
---------------

The figures below come from one chain run at tt on the extracted core, the glitch bench of
benches/recorded.toml, run as
``make glitch`` (``signoff sim benches/recorded.toml glitch --corner tt --samples 0 --out build/glitch``,
then the plot) on the circuit with the first OTA, before its redesign, and not run again since. It holds code 0 from power-up for 24 words, then 1023 for 50 words, then
767, 512 and 256 for 24 words each, and keeps the time step at 1 ns or less around both swaps of
the last two periods of each code. It took 26.8 minutes on one thread beside a CI run (430,537
iterations, 81,095 accepted and 23,933 rejected timepoints over 161 us).

Glitch at the hold swap
~~~~~~~~~~~~~~~~~~~~~~~

The hold buffer's two capacitor pairs take turns at the start of q1 and q3, and every swap puts a
short glitch on the output even at a steady code. For about 8 ns after the clk2 edge the output
steps away from zero by up to 9 mV, then it kicks about 25 mV the other way and settles within
some 40 ns. The area is taken from 5 ns before the
clk2 edge to 150 ns after it, against the old hold's level before the edge and the new hold's level
after it (hemqad/glitch.py). At every code the two holds differed by less than 0.12 mV, so the
step between them adds under 0.5 pV s.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22 20

   * - Code
     - Held output (mV)
     - Glitch area, mean of four swaps (pV s)
     - Peak (mV)
     - Area less the endpoint line (pV s)
   * - 0
     - -608.27
     - 128.4
     - 25.1
     - 0
   * - 256
     - -304.76
     - 83.8
     - 15.1
     - +19.6
   * - 512
     - -0.10
     - -1.4
     - -0.1
     - -1.2
   * - 767
     - 303.30
     - -86.4
     - -15.1
     - -22.0
   * - 1023
     - 608.23
     - -128.9
     - -25.1
     - 0

The glitch area changes with the code, and it changes sign with the output. Most of it is in
proportion to the held output, about -0.21 pV s per mV, which moves the output's mean over a hold
by -0.042 % of its value. That is a gain error, not distortion. The rest is an odd bow of about
21 pV s at codes 256 and 767 against the line through the end codes, which is 0.035 LSB of the
mean over one 500 ns hold. This part is odd-order distortion of the continuous output. A held sample read late in its hold, as every bench reads it, does not see the glitch.

.. image:: glitch.png

The plot shows the second-to-last swap of each code, less the new hold's level, made with
``python3 -m hemqad.glitch plot build/glitch/spec/glitch/tt doc/glitch.png`` (the last step of ``make glitch``).

Settling, common mode and power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Figure at tt (glitch bench, circuit with the first OTA)
     - Value
   * - Settling after the full-scale step from 0 to 1023, to 1 LSB
     - 26.5 us
   * - Settling after the same step, to 0.5 LSB
     - 28.5 us
   * - Output common mode while converting, mean of (outp + outn) / 2, circuit with the first OTA
     - 0.9027 V
   * - Power from vdd
     - 1.3364 mW
   * - Power from refp
     - 0.0065 mW
   * - Power from refn
     - -0.0005 mW
   * - Total power
     - 1.3424 mW
   * - LSB, from the held outputs at codes 0 and 1023, circuit with the first OTA
     - 1.1896 mV

Settling is counted from the first held read after the step (late in the hold that starts at q1
of the fourth period after the word is loaded) to the first read after which every read stays within the tolerance of the code's
settled mean, the mean of its last ten periods. The reads are 500 ns apart, so that is the
resolution. The filter's small overshoot decays slowly, which sets most of the time. refn takes in
a little power, because on average its current flows into the source. The total matches the
codes bench's 1.3424 mW in the CI run of bea60ce, on that circuit. Every figure of this table is
of the circuit with the first OTA, before its redesign and before the filter's input in whole
units; on the current circuit the codes bench gives the LSB and the output common mode (Ports, and
the paragraph after the ideal transfer above).

Noise
-----

The output noise is an estimate, because ngspice has no periodic noise analysis. The noise bench
(``make noise``, that is
``signoff sim benches/recorded.toml noise --corner tt --samples 0 --out build/noise``) runs
``.noise`` on the biquad and the hold with the bias generator, as the chain instantiates them, with
every clock line held at its level in quarter 0. In that quarter the hold's pair 2 drives the
output and pair 1 samples the filter's output, so one operating point gives the noise of both.
The OTAs' and resistors' noise is integrated from 10 Hz to 500 kHz at each output. The kT/C noise
of every switched capacitor is then added, referred to the output through a difference-equation
model of the biquad built from its capacitor ratios. The figures below
are from ``make noise`` on the circuit with the first OTA, before its redesign, which gave the same
figures as the circuit before its filter input was held at vcm. The bench was not run again on the
redesigned OTA, nor on the filter in whole units (Drawn networks), whose capacitors changed by up
to 3.5 %. With the new capacitors the difference-equation model alone gives 173.2 uV of kT/C
against 173.7 (tests/test_noise.py).

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Contribution at tt (differential, rms)
     - uV
   * - Hold buffer, OTA and resistors, 10 Hz to 500 kHz
     - 30.7
   * - Filter output as the hold samples it, 10 Hz to 500 kHz
     - 26.9
   * - kT/C of the array (each node holds kT/C after the bisection)
     - 28.1
   * - kT/C of the share between c9 and the filter's input
     - 39.8
   * - kT/C of the input halves A and B
     - 81.2
   * - kT/C of the outer loop capacitor
     - 56.9
   * - kT/C of the forward capacitor
     - 69.1
   * - kT/C of the damping capacitor
     - 69.1
   * - kT/C of the hold capacitors
     - 91.7
   * - All kT/C together
     - 173.7
   * - Total
     - 178.5
   * - Quantisation (1 LSB / sqrt(12))
     - 338.3

With a full-scale sine (0.424 V rms differential), the total and the quantisation noise together
give a signal-to-noise ratio of 60.9 dB, against 62.0 dB for quantisation alone. The plan's hand
estimate was 0.28 mV of kT/C at the output. Each filter capacitor is counted with kT C of charge
on each of its two phases, and the share and the input halves are counted separately, which
counts the share's noise twice and errs on the high side. Above 500 kHz the frozen spectra are
mostly switch thermal noise over the sampling capacitors, which is the kT/C counted above, so the
integration stops there. The OTAs' wideband noise that the hold folds into its samples is left
out, and it is the main reason the figure is an estimate. Over the whole sweep to 1 GHz the two
frozen outputs carry 146.7 uV (hold) and 168.1 uV (filter).

Plots
-----

.. image:: stair.png

The staircase at tt on the extracted core, 16 codes with the endpoint line and the error of each
hold, made with ``make stair-plot STAIR_RUN=build/signoff/hemqad/spec/stair/tt`` from the stair
bench's records of the CI run of 7cbc061.

.. image:: core.png

The drawn core, made with ``$PYTHON_EXE layout/plot.py build/layout/qdac_core.gds doc/core.png``
after ``make layout``.

.. image:: ota.png

The drawn OTA, made with ``$PYTHON_EXE layout/plot.py build/layout/ota.gds doc/ota.png 700`` after
``make layout``.

.. image:: biquad_input.png

.. image:: biquad_network.png

.. image:: shbuf_network.png

The drawn networks of the filter's input, the filter and the hold, made with
``$PYTHON_EXE layout/plot.py build/layout/CELL.gds doc/CELL.png 700`` for each cell after
``make layout``. Their areas are 9,388.8, 25,655 and 20,695 um2 (area_um2 in the CI run of
7cbc061), and doc/networks.rst gives their floorplans.

.. image:: transfer.png

.. image:: spectrum.png

.. image:: filter.png

The model's transfer of all 1024 codes with its INL and DNL against the endpoint line, for the
worst of the 20 draws, its output spectrum for the -1 dBFS tone of the SFDR rows (in bin 21 of 2048
samples, 10.2539 kHz, because 10.254 kHz is 21.0002 cycles and not coherent), and its filter's
response against the ideal Bessel above, all at tt. They were made with
``make model-plots MODEL_RUN=build/signoff/hemqad/spec/model/tt`` from the model bench's records of
the CI run of 7cbc061.

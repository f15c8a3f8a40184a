Port note
=========

HEMQAD takes its architecture from "A MOSCAP Pipeline Pseudo Passive DAC" (Behera, M.S. thesis,
Oregon State University, 2005): a 10-bit, 1 MS/s pipelined charge-redistribution DAC for audio,
followed by a second-order switched-capacitor Bessel filter clocked at 2 MHz and an output buffer
(Section 1.2). The thesis designed it for a 3.3 V, 0.35 um process and studied what MOS capacitors
do to its linearity. HEMQAD builds the same signal path on SKY130 at 1.8 V, fully differential,
with MIM capacitors. This note lists what moved in the port and why. The thesis's figures are
quoted from the sections named beside them, and HEMQAD's from the project's documents, netlists and
the CI run of `.ci/run` on commit 7cbc061.

What stayed
-----------

The conversion is the thesis's serial charge bisection (Section 2.3). Each chain has N + 1 = 11
equal capacitors, a reset capacitor ahead of the ten bit capacitors, and every capacitor is
precharged to one of two references by its bit and then shares its charge with its neighbours in
turn. Pipelining lets the array accept one word per clock period (Section 2.3.2), and a sequencer
skews the bits of each word into their own phases, which the thesis did with delay elements in
Verilog-A (Section 5.2).

The filter is the thesis's design. The continuous prototype is the second-order Bessel with its
pass-band edge at 30 kHz, H(s) = 1.065917e11 / (s^2 + 5.65487e5 s + 1.065917e11) (Section 4.3.1).
The bilinear transform at 2 MHz with its two zeros at z = -1 replaced by a single zero at z = 0
gives H(z) = 0.023242 / (1 - 1.73031 z^-1 + 0.753557 z^-2) (Section 4.3.2), which the HEMQAD biquad
realises. Its input capacitor still takes the array's output by charge sharing with the last
capacitor of the chain rather than by sampling a voltage (Section 4.3.3). The OTA is again a fully
differential folded cascode with common-mode feedback, used in both integrators and in the hold
(Section 5.5.3, Fully differential OPAMP design).

What changed
------------

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Quantity
     - Thesis
     - HEMQAD
     - Reason
   * - Process and supply
     - 0.35 um, 3.3 V (Section 5.1)
     - SKY130, 1.8 V nominal, 1.62 to 1.98 V, -20 to 85 C
     - The specification's kit and range.
   * - Signal path
     - Single-ended and fully differential systems both simulated (Sections 6.3 and 6.4)
     - Fully differential only: a P chain and an N chain on complementary bits, a fully
       differential biquad and hold
     - The thesis itself recommends the differential structure (Section 6.5), and at 1.8 V the
       differential output doubles the swing that each side can carry.
   * - References
     - 1 V and 0 V, with an LSB of 1/2^10 V (Sections 5.3 and 6.3.1)
     - refp 1.2 V and refn 0.6 V, a 0.6 V span around 0.9 V
     - See the reference swing below.
   * - Full scale and LSB
     - Test tone 0.8 V peak to peak, about -2 dBr against the 1 V reference (Section 6.3)
     - About +-0.57 V differential around 0.9 V, 1.109 mV differential per LSB at tt (codes
       bench, CI 7cbc061)
     - Set by the references and the chain's gain, which is below one because c9 shares its charge
       with the filter's two input halves.
   * - Unit capacitor
     - 0.5 pF, MOS capacitors (PMOS 11.5/10 um at 1 V) or ideal and nonlinear models, 5.5 pF
       for the array (Sections 5.2 and 6.3.2)
     - cap_mim_m3_1, 22 x 22 um, 0.98 pF, mismatch sigma 0.021 %; 22 units, about 21.7 pF
     - See the unit capacitor below.
   * - Array clock
     - Three non-overlapping phases of 200 ns at 1 MHz (Section 5.3)
     - Four quarters of 250 ns decoded from clk1 (1 MHz) and clk2 (2 MHz), gaps of 2 ns or more
     - Each capacitor idles for a quarter, is precharged in the next and shares once with each neighbour, and
       the filter's phases are pairs of the same quarters (fa = q0 or q2, fb = q1 or q3), so one
       clock generator serves the array, the filter and the hold.
   * - Filter clock
     - Two phases of 150 ns at 2 MHz (Section 5.3)
     - fa and fb, 250 ns each less the gaps
     - Taken from the quarters.
   * - Switches
     - nMOS 1/0.4 um, on-resistance up to 10 kOhm in the array and 8 kOhm in the filter,
       bootstrapping suggested (Section 5.3)
     - lvt transmission gates for every reference and mid-rail switch, NMOS to vcmi; budgets of
       20 kOhm in the array, 5 kOhm in the filter and 2 kOhm inside the hold's loop at ss_cold
     - The thesis kept its array near ground to suit nMOS switches (Section 5.3). HEMQAD's array
       and filter sit at 0.9 V, where at 1.62 V, ss and -20 C both halves of a gate come near
       threshold. The switch_r bench shows every gate inside its budget, so no booster is built.
   * - Filter input
     - One input capacitor K1 C1 that shares with the MSB capacitor in each DAC period
       (Section 4.3.3)
     - The 0.98 pF input split into two halves, A and B, of two 10.81 um units each (0.48 pF),
       which share with c9 together and dump in turn
     - The filter sees each word twice at 2 MHz, as a hold, so a steady code leaves no 1 MHz
       ripple at the output.
   * - Filter capacitors
     - Smallest capacitor 0.5 pF after minimum-capacitance scaling (Section 4.3.5)
     - Whole 10.81 um units of 0.24 pF: integrators 11 and 8 units (2.64 and 1.92 pF), forward and
       damping 2 units, outer loop 1 unit, drawn in common centroid with dummies and simulated from
       their extraction
     - The loop capacitor sets the DC gain near one against half A times its share ratio with c9.
       Whole units give a = 1/11 and b = e = 1/4, which move the denominator of H(z) by 0.2 % and
       0.5 % from the Bessel's and cost about 0.09 dB of the response at 20 kHz.
   * - OTA
     - Loop gain above 60 dB in every configuration, worst loop phase margin 53 deg, common-mode
       loop 55 dB, 24 MHz and 64 deg, 0.1 % settling in 22 ns, 4.2 V differential swing
       (Section 5.5.3, Fully differential OPAMP design)
     - PMOS-input folded cascode with switched-capacitor common-mode feedback, drawn and simulated
       from its extraction; worst over temperature at tt 72.08 dB at zero output and
       69.97 dB at +-0.6 V differential output (67.68 dB worst over every corner),
       68.7 deg differential and 70.5 deg common-mode margin, 52.5 ns to 0.1 % of
       a 0.4 V step
     - The thesis's gain and bandwidth requirement (60 dB, more than 12 MHz, Section 5.5.2) is
       kept as the specification's 60 dB at zero output, with 100 ns settling in the integrator,
       and the project holds 66 dB at full swing, where the gain sets the model's distortion. One
       OTA design serves all three places, with its inputs at vcmi (0.45 V) and its outputs at vcm
       (0.9 V).
   * - Output buffer
     - Samples the filter's charge onto CH1 and resets its output in the same phase
       (Section 5.5.3, Output buffer)
     - Ping-pong flip-around sample-and-hold, two capacitor pairs of 0.98 pF per side taking
       turns
     - The output is never reset. It changes once every 500 ns and is held in between.
   * - Power
     - About 3 mW for the single-ended OPAMP and its bias at 3.3 V (Section 5.5.3, Single-ended
       OPAMP design)
     - 1.31 mW in all at tt, three OTAs, bias, clocks and references (codes bench)
     - The lower supply, and a budget of 300 uA for each OTA.
   * - Noise
     - kT/C noise power of the array about -162 dB, filter capacitors chosen for less than
       -150 dB (Sections 5.2 and 4.3.3); noise simulation left for later work (Section 7.2)
     - 0.18 mV rms differential at the output, an estimate (noise bench), against 0.34 mV of
       quantisation
     - See the unit capacitor below.
   * - Linearity
     - Fully differential system with ideal capacitors: SFDR 87.33 dB and largest INL
       0.0616 LSB, from transistor simulations of a 10 kHz tone (Table 6.2)
     - Settled-code error 0.028 LSB at tt on the extracted core, OTA and networks (codes bench);
       model SFDR 78.76 dB at tt and 78.22 dB at ff_hot, INL 0.12 to 0.13 LSB, worst of 20 mismatch
       draws
     - The extracted core adds coupling between consecutive nodes that the thesis's schematic did
       not have, so each node precharges in one quarter when its neighbours cannot carry the kick
       on (see the Design review, R20). The OTA was redesigned for gain at full swing, which had
       set the model's SFDR at ff_hot (R25), and the model's hold now carries the OTA's error
       (R23).

The reference swing
-------------------

The thesis's 1 V span sat between 0 and 1 V of a 3.3 V supply. At 1.62 V, ss and -20 C the
OTA's output swing is planned as +-0.35 V per side around 0.9 V, and the array's nodes must stay
where a transmission gate conducts from both halves. HEMQAD therefore puts refp at 1.2 V and refn at
0.6 V, so every array node moves between 0.6 and 1.2 V around the 0.9 V common mode. The P chain
takes refp for a one and the N chain refn, so the differential array output is
0.6 V x (2 code - 1023) / 1024 and the output's +-0.6 V differential is only +-0.3 V on each side,
inside the OTA's swing. One LSB is 1.17 mV differential, a little more than the thesis's 0.98 mV
single-ended LSB, but the signal on each node is 0.6 V instead of 1 V.

The unit capacitor
------------------

The thesis chose 0.5 pF for area and sampled noise, with MOS capacitors because the bisection is
insensitive to their nonlinearity (Sections 5.2 and 7.1). HEMQAD uses the kit's MIM capacitor,
which is linear and matches to 0.021 % at the drawn size, so the array needs no series
compensation (Section 3.4). The plan first sized the unit at the thesis's 0.5 pF. With the smaller
swing, the kT/C noise at that size came near the quantisation noise (design review R9), and the
unit was doubled to 0.98 pF at review, because both the kT/C noise and the mismatch of each node's
wiring fall as the unit grows. The noise bench now estimates 0.18 mV rms differential at the output
from kT/C and the OTAs together, against 0.34 mV of quantisation, for a signal-to-noise ratio of
about 61 dB with a full-scale sine (see the Datasheet).

The thesis's MOS capacitors and its Verilog-A delay elements and clocks have no counterpart to port.
HEMQAD's sequencer is RTL, run in the chain through d_cosim, and its clock generator is
hand-written in transistors.

Start-up
========

The chain has one reset, rst_n, and it reaches the sequencer alone. While rst_n is low every
stage of the sequencer is cleared, so s[9:0] is code 0 and the array converts code 0 whatever
sits on d. The biquad and the hold buffer have no reset. They start from whatever the supply ramp
leaves on their capacitors and settle by their own dynamics.

In the codes testbench the supply and both references ramp from 0 V over the first 5 us, and d
rises with the supply to code 1023, the far end of the range from the reset code. rst_n is
released at 8.126 us, in the middle of q0. The first rising clk1 edge after that, at 9 us, loads
1023, and each s[k] follows k quarters later. The release therefore makes a full-scale step of
1023 LSB at the filter's input. The codes bench then holds 1023, 0, 511 and 512 for 50 words
each.

What happens
------------

While the supply ramps, the filter's outputs and the first integrator's outputs follow it up
together, with no differential signal, and the common-mode feedback brings them back to the level
that it holds while converting (0.9074 V at tt in the codes bench, CI 7cbc061)
within a few microseconds. No node sticks at a rail at any corner that was run.

Through reset the array converts code 0, and the differential output moves from 0 V towards the
code 0 level (about -0.57 V). At the release it turns and rises to the code 1023 level (about
+0.57 V) as the biquad's step response, which overshoots and then decays with the poles' 3.5 us
time constant.

Figures
-------

The codes bench prints four start-up figures.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Figure
     - Meaning
   * - ``start_us``
     - Time from the release of reset to the first held read of code 1023 (both holds, once per
       microsecond each) after which every read of that code stays within 0.5 LSB of its hold's
       settled mean, the mean of the code's last ten reads as for ``err_lsb``.
   * - ``filter_peak_v``
     - Highest voltage over the whole run on the filter's outputs and the first integrator's
       outputs (``xdut.filtp``, ``xdut.filtn``, ``xdut.xfilter.v1p`` and ``xdut.xfilter.v1n``).
       A start that latches up or sticks at a rail shows in it.
   * - ``reset_s_high``
     - Reads of any bit of s[9:0] above a quarter of the supply while rst_n is held, one read in
       the middle of every quarter from the end of the supply ramp. It must be 0, since d holds
       1023 and the sequencer must still give code 0.
   * - ``s_unknown``
     - Reads of any bit of s[9:0] between a quarter and three quarters of the supply over the same
       reads and on to the end of the run. The bridges show an unknown RTL output as half the
       supply, so a sequencer whose outputs stay unknown after reset shows here.

The s reads fall in the middle of each quarter because the sequencer's outputs move on clock
edges, at quarter boundaries, with 1 ns bridge edges.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 12 12 38

   * - Corner
     - start_us
     - filter_peak_v (V)
     - reset_s_high
     - s_unknown
     - Run
   * - tt
     - 34.074
     - 1.2416
     - 0
     - 0
     - ``signoff sim signoff/hemqad.toml codes --corner tt --samples 0 --schematic``, schematic
       core, circuit of commit 48842a9, 22 minutes on one thread
   * - ff_hot
     - 34.574
     - 1.2615
     - 0
     - 0
     - ``signoff sim signoff/hemqad.toml codes --corner ff_hot --samples 0 --schematic``, schematic
       core, circuit of commit aa52636, 15 minutes on one thread

These two runs simulate the core's schematic. CI's codes runs print the same figures at tt, ss_cold
and ff_hot on the extracted core, and the README gives them.

Bound
-----

The ``chain_start`` row holds ``start_us`` to 36 us at every corner. The schedule's first held
read of the first word comes 6.57 us after the release of reset (the word is due at the clk1 edge
at 10 us and is read 4.7 us later). The ideal biquad's step response, H(s) = 1.065917e11 /
(s^2 + 5.65487e5 s + 1.065917e11), needs 28.9 us to bring a full-scale step of 1023 LSB within
0.5 LSB. Their sum is 35.5 us, rounded up to 36 us. The word is in fact loaded one period earlier,
at 9 us, so a chain that follows the ideal filter from the release reads about 34.1 us, which is
what the runs show. That leaves about 2 us, so a sequencer that leaves reset two or more periods
late misses the row, and so does a stage held up by a latched or saturated node for as long. One
period late stays inside it. A sequencer that ignores reset shows in ``reset_s_high`` instead.

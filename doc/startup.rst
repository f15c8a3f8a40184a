Start-up
========

The chain has one reset, rst_n, and it reaches the array alone. The biquad and the hold buffer
start from whatever the supply ramp leaves on their capacitors and settle by their own dynamics.
In the chain testbenches the supply and both references ramp from 0 V over the first 5 us, rst_n
is released at 8.126 us, and the first word is loaded at 10 us. A word's held output appears four
periods after its load.

What happens
------------

While the supply ramps, the filter's outputs and the first integrator's outputs follow it up
together, with no differential signal. At ff_hot the outputs overshoot to 1.26 V near 3.8 us, when
the supply is at about 1.5 V, and the common-mode feedback brings them back to 0.9 V within a few
microseconds. At ss_cold the ramp peak is lower (1.09 V at 5.5 us). No node sticks at a rail at
any corner that was run.

The data inputs are at code 0 from the start, and the array converts them as soon as the clocks
and drivers run, so the filter sees code 0 well before the first word is loaded. The differential
output then moves from 0 V to the code 0 level (about -0.6 V, 512 LSB away) as the biquad's step
response. It undershoots by 1.5 to 2.2 LSB, close to the 2.3 LSB of the ideal biquad after a step of
512 LSB, and the undershoot decays with the poles' 3.5 us time constant. The recovery looks the
same at every corner. At ss_cold the differential output starts to move about 1 us later, so
``start_us`` comes one read (0.5 us) later there.

Figures
-------

The codes bench prints two start-up figures. ``start_us`` is the time from the release of reset
to the first held read of code 0 (both holds, once per microsecond each) after which every read of
that code stays within 0.5 LSB of its hold's settled mean. The settled mean is the mean of the
code's last ten reads, as for ``err_lsb``. ``filter_peak_v`` is the highest voltage over the whole
run on the filter's outputs and the first integrator's outputs (``xdut.filtp``, ``xdut.filtn``,
``xdut.xfilter.v1p`` and ``xdut.xfilter.v1n``). A start that latches up or sticks at a rail shows
in it.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 56

   * - Corner
     - start_us
     - filter_peak_v (V)
     - Run
   * - tt
     - 24.074
     - 1.2396
     - ``signoff sim signoff/hemqad.toml codes --corner tt --samples 0``, circuit of commit
       1269176, 26.7 min on one thread
   * - ss_cold
     - 24.574
     - 1.2473
     - ``signoff sim signoff/hemqad.toml codes --corner ss_cold --samples 0``, circuit of commit
       1269176, 42.6 min on one thread
   * - ff_hot
     - 24.074
     - 1.2615
     - ``signoff sim signoff/hemqad.toml codes --corner ff_hot --samples 0``, circuit of commit
       1269176, 45.7 min on one thread

The same runs gave the settled-code figures of the CI run of e8900c0 (err_lsb 0.0213 at ss_cold
and 0.0290 at ff_hot). Applied to the codes records of that CI run, which hold no filter nodes,
the start-up measurement gives the same ``start_us`` as these runs (24.074, 24.574 and 24.074 us at
tt, ss_cold and ff_hot). At ss_cold the peak comes during conversion (code 1023 puts one output
near 1.2 V, plus the switching steps), not at start-up.

Bound
-----

The ``chain_start`` row holds ``start_us`` to 36 us at every corner. The first held read of the
first word comes 6.57 us after the release of reset (the word is loaded 1.87 us after it, and is
read 4.7 us later). The ideal biquad needs 57 samples at 2 MHz, 28.5 us, to bring a full-scale
step of 1023 LSB within 0.5 LSB. Their sum is 35.1 us, rounded up. A chain that recovers only once
its first word arrives, from anywhere within full scale, therefore still meets the row, while one
that is held up by a latched or saturated stage does not. The measured 24.1 to 24.6 us are well
inside it, because the filter is already converging on code 0 before the first word.

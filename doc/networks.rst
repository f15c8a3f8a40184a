Drawn networks
==============

The filter's and the hold's switched capacitors are three leaf cells of their own, each a SPICE
subcircuit without its OTA, drawn in Magic by a short script from the kit's generators and
simulated in the chain from its extraction. biquad and shbuf are the levels above, which place
the networks beside their OTAs and keep an estimate of the wires between them (cw lines in
blocks/biquad.spice and blocks/shbuf.spice).

==============  ============================  ==============================  ============
Cell            Schematic                     Layout                          Area (um2)
==============  ============================  ==============================  ============
biquad_input    blocks/biquad_input.spice     layout/biquad_input.tcl         9,388.8
biquad_network  blocks/biquad_network.spice   layout/biquad_network.tcl       25,655
shbuf_network   blocks/shbuf_network.spice    layout/shbuf_network.tcl        20,695
==============  ============================  ==============================  ============

The areas are the cells' area_um2 figures in the CI run of 5cf2d25.

Units
-----

Every filter capacitor is a whole number of one 10.81 um unit (0.24 pF), and each hold capacitor
is one unit of the array's 22 um (0.98 pF). The filter's earlier sizes were single capacitors
whose ratios no one unit draws, so the ratios were rounded to whole units:

================  ============  ================  =================
Capacitor         Units         Earlier (pF)      In units (pF)
================  ============  ================  =================
Input half A, B   2 each        0.49              0.48
Outer loop        1             0.24              0.24
Ci1               11            2.57              2.64
Forward, damping  2 each        0.49              0.48
Ci2               8             1.99              1.92
================  ============  ================  =================

The coefficients become a = 1/11 and b = e = 1/4, and the denominator of H(z),
1 - b1 z^-1 + b2 z^-2, moves from b1 = 1.7303 and b2 = 0.7536 to 1.7273 and 0.75. The model's
response at 20 kHz moved from 0.0240 dB off the ideal Bessel at tt in the CI run of 72410c9 to
0.1107 dB in the CI run of 5cf2d25, inside the stretch row's 0.2 dB. Every top plate (c0, capm under metal4) sits
on the summing-node side, away from the substrate, and every bottom plate (metal3) on the driven
side.

Floorplans
----------

Each capacitor's units are placed in common centroid inside a ring of dummy units of the same
size, and each dummy's top plate is tied to its bottom plate and to vss, so LVS drops it.

biquad_input has 8 active units and 16 dummies on a 6 x 4 grid. Each half's two units are
point-symmetric about the centre, so all four capacitors share one centroid:

=======  ====  ====  ====  ====
Row      0     1     2     3
=======  ====  ====  ====  ====
1        Ap    Bp    Bn    An
0        An    Bn    Bp    Ap
=======  ====  ====  ====  ====

biquad_network has 48 active units and 36 dummies. The N side is the P side turned through 180
degrees, so every P unit's mirror through the centre is the same capacitor on the N side, the
forward and damping pairs are symmetric about their row's centre, and the two loop units are
diagonal neighbours at the centre:

=============  ======================================================
P side         columns 0 to 11
=============  ======================================================
row 1          Ci1 x 6, loop, Ci1 x 5
row 0          Ci2 x 4, damping, forward, forward, damping, Ci2 x 4
=============  ======================================================

shbuf_network has the four hold capacitors in a 2 x 2 common centroid, each pair's P and N units
on a diagonal (h1p h2p over h2n h1n), inside a ring of 12 full dummies.

The switches sit in rows beside their capacitors with the clock lines beyond them, so no clock line
runs beside a summing-node wire. In the extractions each summing node couples at most 0.063 fF
into any clock line, and that inside the switches' own cells.

Ratios
------

Each network's configuration (signoff/biquad_input.toml, signoff/biquad_network.toml,
signoff/shbuf_network.toml) has DRC, LVS and one row on the network alone. Its charge bench
(benches/input_ratios.sp, filter_ratios.sp, hold_ratios.sp, run by ``python3 -m hemqad.ratios``)
holds the summing nodes at vcmi with sources, steps the driven nodes by +-0.1 V about vcm in
alternate cycles of the real clock phases, and integrates the charge that reaches each summing
node. A least-squares fit over the cycles gives the charge each capacitor moves per volt. The
command runs the deck on the configuration's netlist and on the schematic at once, and the row
holds every ratio that sets the filter or the hold, and every P capacitor against its N twin, to
1 % of the schematic's. A ratio 1 % off moves the response at 20 kHz by at most 0.04 dB.

Each sampled capacitor moves about 4.4 fF/V more than its MIM units, on the schematic too. That is
the channel charge of its transmission gate following the sampled level. It is why the bench
compares with the schematic and not with whole units ("Ratio row against whole units" in
doc/failures.rst).

tests/test_networks.py reads the three extractions that ``make extract`` leaves in
build/extracted and prints each ratio against the schematic's: damping against forward -0.010 %,
forward against Ci2 -0.017 %, damping against Ci2 -0.027 %, the loop against Ci1 -0.035 %, half A
against half B -0.028 %, and the two hold pairs +0.000 %. The model bench takes every network
capacitor from the netlist it simulates in the same way, the MIM units and whatever the extraction
puts between their plates, with every other extracted capacitor on a net as that net's load. It
prints the ratios against the schematic's in its block notes, the input halves against c9 too
(0.4772 extracted against 0.4897 on the schematics at tt).

Magic's extraction puts about 94 aF/um2 between the plates of every MIM unit (11.0 fF on a 10.81 um
unit drawn alone, 43.4 fF on a 22 um unit), beside the kit's device, which already models the
plates. It looks like metal4 over metal3 counted through the capacitor. Every unit of every drawn
block carries the same share, so the ratios keep, and the extracted capacitors read about 4.3 %
high. The chain simulates them so.

A planted fault, tests/faults/network_loop_unit.patch, draws the loop unit from its own generator
call at 10.76 um. LVS passes it, because w and l are 0.5 % short, inside its 1 %, and the filter's
ratio row reads 1.25 to 1.39 % at the three corners and catches it. Faults that couple a driven
track into a summing node moved no ratio past 0.2 % in this layout ("Layout faults that the ratio
rows cannot see" in doc/failures.rst).

Pictures
--------

.. image:: biquad_input.png

.. image:: biquad_network.png

.. image:: shbuf_network.png

Made with ``$PYTHON_EXE layout/plot.py build/layout/CELL.gds doc/CELL.png 700`` for each cell
after ``make layout``.

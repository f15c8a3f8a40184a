Drawn core
==========

qdac_core is drawn in Magic by layout/qdac_core.tcl from the kit's own generators (cap_mim_m3_1 at
W = L = 22 um, nfet_01v8_lvt and pfet_01v8_lvt at the schematic's sizes, each with its guard ring).
The 22 active units sit in one row of 23 sites at a 27 um pitch, with a dummy unit at the centre
and a ring of dummies around the row. The switches of each unit sit in a strip below the lower
dummy row, under the unit's own column, and the control bus runs below the strips.

.. image:: core.png

The picture is made with ``$PYTHON_EXE layout/plot.py build/layout/qdac_core.gds doc/core.png``
after ``make layout``.

Floorplan
---------

Sites are numbered from -11 (left) to 11 (right). Each chain runs through its sites in the order
below, and the position sum of each chain is zero, so both centroids fall on the centre site.
A row cancels a linear gradient along it and nothing across it, which is why every unit of the
row sits between the same two dummy rows. No arrangement of 5 x 5, 7 x 5 or 9 x 3 sites was found
in which each chain both steps between neighbouring units and keeps its centroid on the centre.

======  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ======
Chain   r     0     1     2     3     4     5     6     7     8     9     output
======  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ======
P       11    10    7     4     3     1     -2    -5    -8    -11   -10   -12
N       -9    -7    -6    -4    -3    -1    2     5     6     8     9     12
======  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ======

Sites 0, -12 and 12 of the active row hold dummies, as do the rows above and below it. The output
share switches of each chain sit in the strip under its end dummy (-12 for outp, 12 for outn). A
dummy's top plate is tied to its bottom plate, so LVS drops it.

Each strip holds, from left to right, the high and low precharge nfets, the share nfet, then in
one n-well the share pfet and the low and high precharge pfets. The nfet guard rings go to vss and
the pfet rings to vdd, and vss is the only net on the substrate taps. The reset strips hold the
reset gate, the spare gate held off and the dummy share gate from refn in the same places.

Keeping the nodes alike
-----------------------

Every node's wiring has the same shape. A 1 um metal4 tab leaves the plate's lower left corner
and runs down the gap between two dummies of the lower row, so it sees only vss metal on both
sides and the metal3 plane below. Metal3 then drops through the lane area to the metal2 rail that
joins the node's drains. The bottom plates, the m3 plane between units and the m4 bottom-plate
strip of each unit are all vss, so no plate faces another node's metal.

The share wire of a node runs on its own metal2 lane between vss shields, from its column to the
share pair of the next node (or of the output). The step between consecutive units of a chain is
one to three sites, so every lane is drawn exactly 93 um long, the length of the longest step, and
the shorter ones run on past their last via. Each tile draws the same rail and the same arriving
metal3 drop whether or not it needs them, so a wire end sees the same neighbours in every tile.

Consecutive nodes of a chain meet at their share switch. The arriving lane drops to a metal1 bar
just above the pair, 1.6 um below the node's rail, and the source and drain straps of both share
devices keep only their top contacts, because straps that face each other across the gate couple
one node into the next. That leaves 0.39 fF between the two sides of a share pair, of which the
devices' own diffusions and contacts give about 0.23 fF. With the lanes, consecutive nodes see 0.46
to 0.65 fF (P) and 0.52 to 0.57 fF (N) between them. Other pairs of nodes only cross where one lane
passes another node's drop, 0.14 fF at most.

This coupling mattered while each node precharged in both quarters of its bit. In the first one
the next two nodes share, so when c7 swung to its next reference it kicked the c8 and c9 pair, and
c8 kicked c9 as it shared onto the filter's input. The error grew with each node's swing and was
largest at code 512. qdac_drv now precharges each node in the second quarter alone, when the next
node idles until its own precharge, so only the earlier pair takes a kick, at about a quarter of
the weight (Design review, R20). Results gives the core's bench with and without the coupling.

Control bus
-----------

The bus under the strips carries the supplies, the references and the 50 control lines (q0h to
q3h, q0b to q3b, the hi, hib, lo and lob line of each bit, rst and rstb), all on metal1. Every
control line is 0.26 um wide and runs between two vss shields 0.25 um away, so an edge on one line
couples into vss rather than into the next control line. vdd, refp and refn are 1 um wide, each
between shields of its own, and run the whole row. The shields are tied together by metal2 straps
at both ends of the row and in the gap beside every site, where no drop comes down.

A control line runs only from the nearer end of the row, where its port is, to its farthest tap.
The two taps of a bit's lines sit on either side of the centre (sites 1 and -1 for bit 4, 10 and
-7 for bit 0), so the bit lines are 357 to 591 um long, the share lines 500 to 665 um and rst and
rstb 578 and 595 um. rst and rstb keep 1.2 um to their shields. rstb is pulled up through the
series pfets of a nor gate in qdac_drv (a nor3_1 when the gaps were set, a nor2_1 now) and must be
off before the next share gate opens.
With the wide gaps it carries 75 fF, against 128 fF at the 0.25 um gap of the other lines.

A quiet hi or lo line is held by an inv_1 of qdac_drv. An edge on another line steps it by about
vdd times the coupling over the quiet line's total before the inverter can pull it back, and the
clkgen gap rows count a gate as conducting once it is 10 % of vdd from its off rail. Two lines can
step a victim together, so tests/test_core_nodes.py holds the coupling from any control line into
any other to 5 % of the victim's total.

=================  ==============
Lines              Total (fF)
=================  ==============
hi0 to hi9         77.5 to 121.1
hib0 to hib9       81.2 to 126.4
lo0 to lo9         83.3 to 125.6
lob0 to lob9       87.0 to 129.5
q0h to q3h         107.6 to 143.0
q0b to q3b         110.3 to 146.5
rst, rstb          75.9, 75.0
=================  ==============

Almost all of each total goes to vss. The largest coupling between two control lines is 0.76 fF
from lob4 into hib4, 0.93 % of hib4's 81.2 fF, and a control line sees about 0.1 fF from a line
two tracks away across a shield. Summed over every other control line, the coupling into one line
is at most 6.7 % of its total (lob4), most of it from drops that cross the bus.

Results
-------

The cell is 103,446 um\ :sup:`2` (682 by 151.7 um, qdac_core.area_um2 from the lvs item of
``signoff run signoff/qdac_core.toml``). DRC is clean in both the kit's KLayout deck and Magic's
full rules, LVS matches, and the LVS fault below is caught, in that run, which ended SIGNOFF PASS.

The core's own bench gives the figures below on the extraction, with both precharge schedules, and
on the schematic (``signoff sim signoff/qdac_core.toml core_codes --schematic``, with precharge in
both quarters). The rows with the single-quarter precharge come from the CI run of 16457d2, those
with both quarters from the CI run of 26434d3.

=======================================  ==========  ==========  ==========  ======
core_settled_error                       tt          ss_cold     ff_hot      Limit
=======================================  ==========  ==========  ==========  ======
Extracted, second quarter alone (LSB)    0.0535      0.0456      0.0633      1.5
Extracted, both quarters (LSB)           0.2798      0.2529      0.3030      1.5
Schematic, both quarters (LSB)           0.0047      0.0015      0.0103      1.5
=======================================  ==========  ==========  ==========  ======

With both quarters most of the difference was the coupling between nodes. In trial runs at tt on an earlier extraction
with 0.89 to 1.02 fF between consecutive nodes (0.47 LSB), taking every capacitor between two nodes
out of the netlist gave 0.060 LSB, and taking out every capacitor on a node gave 0.011 LSB. Taking
out the capacitance of the control lines instead left the error at 0.45 to 0.47 LSB.

The node totals below are the sum of every extracted capacitor on the net, to every other net,
in build/extracted/qdac_core.spice (``make extract``, which runs
``signoff extract signoff/qdac_core.toml qdac_core``). About 77.3 to 77.6 fF of each goes to vss.

======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Chain   r       0       1       2       3       4       5       6       7       8       9
======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
P (fF)  80.865  80.890  80.858  80.898  80.716  80.786  80.891  80.866  80.918  80.898  80.873
N (fF)  80.937  81.003  80.982  80.942  80.919  80.862  80.987  80.974  80.978  80.999  80.952
======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

On the P chain |C9 - C8| is 0.025 fF and |C8 - C7| 0.021 fF, and on the N chain 0.047 and
0.022 fF, against the budget of 0.38 and 0.76 fF. The eleven nodes of a chain lie within 0.20 fF
(P) and 0.14 fF (N) of each other. tests/test_core_nodes.py holds the extraction to the budget,
checks that every node of a chain carries the same device terminals, junctions included, and
holds the coupling between control lines to its bound.

A deliberate fault, tests/faults/core_share_wire.patch, takes the share wire of p7 back to its own
tile, where it joins p6, and ``signoff run signoff/qdac_core.toml --only lvs`` then fails.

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

Consecutive nodes of a chain are joined at their share switch, which gives about 1 fF between
them. Other pairs of nodes only cross where one lane passes another node's drop, about 0.07 to
0.14 fF each.

Results
-------

The cell is 78,786 um\ :sup:`2` (qdac_core.area_um2 from the lvs item of
``signoff run signoff/qdac_core.toml --only drc,lvs,pex``). DRC is clean in both the kit's
KLayout deck and Magic's full rules, and LVS matches, in that run.

The node totals below are the sum of every extracted capacitor on the net, to every other net,
in build/extracted/qdac_core.spice (``make extract``, which runs
``signoff extract signoff/qdac_core.toml qdac_core``). About 77.5 fF of each goes to vss.

======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Chain   r       0       1       2       3       4       5       6       7       8       9
======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
P (fF)  81.799  81.813  81.780  81.820  81.639  81.708  81.813  81.792  81.841  81.820  81.793
N (fF)  81.872  81.927  81.904  81.866  81.841  81.785  81.909  81.896  81.902  81.927  81.872
======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

On the P chain |C9 - C8| is 0.027 fF and |C8 - C7| 0.021 fF, and on the N chain 0.054 and
0.024 fF, against the budget of 0.38 and 0.76 fF. The eleven nodes of a chain lie within 0.21 fF
(P) and 0.15 fF (N) of each other. tests/test_core_nodes.py holds the extraction to the budget
and checks that every node of a chain carries the same device terminals, junctions included.

A deliberate fault, tests/faults/core_share_wire.patch, takes the share wire of p7 back to its own
tile, where it joins p6, and ``signoff run signoff/qdac_core.toml --only lvs`` then fails.

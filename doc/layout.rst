Layout of rxlpf
===============

The tool draws every cell of ``rxlpf`` with its own Magic Tcl through the kit's
device generators (``sky130::sky130_fd_pr__nfet_01v8_lvt`` and its siblings).
The layout stage writes one script and one GDS for each cell into
``build/rxlpf``::

    python3 -m hodgmcsizer layout specs/rxlpf.toml

It draws ``rxlpf_gm`` and ``rxlpf_gmt`` first, then the three load cells,
``rxlpf_replica`` and ``rxlpf_bias``, and ``rxlpf_core`` last, because Magic
reads the ``.mag`` files of the cells that a cell places. The capacitor array
``rxlpf_caps`` and the top cell ``rxlpf`` have no layout yet.

Rows and ports
--------------

Every cell but the unit is built from rows of generator devices
(``hodgmcsizer/layout/rows.py``). A row holds one kind of device. Its gate
buses run on met2 on the gate side and its source and drain buses on the other
side, and each device reaches its buses with met1 stubs and a via. An li tap
strip runs between the devices and their source and drain buses and is joined
to the supply bus at both ends, so that every device lies within the 15 um of
rule LU.3 of a tap. A pfet row has one n-well over the devices and the strip.
Met1 trunks beside the rows join the buses of a net from row to row, and a
substrate tap ring on avss surrounds each cell.

Every cell is mirrored about its own vertical axis x = 0, with the P side of
each node on the left. Each port is a labelled met2 bus that runs across the
whole cell to the outer edges of its tap ring, so that the level above meets
it at either side, and no other met2 reaches those edges. Nets that a bench
reads or forces inside a cell carry a label as well (``vbp`` and ``cm1`` to
``cm3`` in the core, ``rs``, ``pg`` and ``ng`` in the bias cell).

Matched sets
------------

The orders below are read from the placers' drawings of this revision, from
left to right. D is a dummy with its gate, source and drain on the supply, A
the P side and B the N side of a node. A mirrored order is the same after it
is turned about the axis and A and B are exchanged, so each side's centroid
lies on the axis and the two sides see the same neighbours.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - cell
     - set
     - arrangement
   * - load cells
     - fixed loads
     - eight rows, each D B A A B A B B A D (load 1 of 2-finger units, loads
       2 and 3 of single fingers), in pairs of rows that begin in turn with
       B and with A
   * - load cells
     - tails of the sense pairs
     - two rows, Tp over Tn on the left and Tn over Tp on the right, between
       dummies
   * - load cells
     - sense pairs
     - Vp Ap An Vn in the middle of the upper tail row, so both the Ap and An
       pair and the Vp and Vn pair are centred
   * - load cells
     - steered loads and amplifier pfets
     - one row between dummies, the steered loads of the two sides mirrored
       and the diode XN, the mirror XM and the diode XD in mirrored pairs
   * - ``rxlpf_replica``
     - amplifier pair
     - D XK XC XA XV XV XA D XT D, each of XA and XV drawn as two halves of
       w 4 um
   * - ``rxlpf_replica``
     - mirror and stand-ins
     - XD XS XD XD XS XD XS XD, then XM XN XN XM, between dummies
   * - ``rxlpf_replica``
     - fixed loads
     - four rows of eight between dummies
   * - ``rxlpf_bias``
     - multiplier pair
     - D, four XM2, XM1, eight XM2, XM1, four XM2, D
   * - ``rxlpf_bias``
     - reference and the vcm replica's tails
     - XQ D XK XB XK XB XK D XQ
   * - ``rxlpf_bias``
     - pfet mirror
     - four rows of D and two fingers of each of XP1 to XP4, each row
       mirrored, the order of its half turned by one place from row to row

The sections Layout of ``doc/rxlpf_load.rst`` (the load cells and the
replica) and ``doc/rxlpf_bias.rst`` describe each cell's floorplan in full.

Floorplans
----------

``python3 -m hodgmcsizer pictures specs/rxlpf.toml`` draws each cell from its
GDS with KLayout and the kit's layer colours into ``doc/pictures``. The
pictures below come from the GDS of this revision.

.. figure:: pictures/rxlpf_core.png

   ``rxlpf_core``: the replica, ``xt3`` and the load cells of nodes 2 and 3 in
   the upper row, the load cell of node 1, ``xt1`` and the mirrored pairs of
   units in the lower row, and the port buses at the bottom.

.. figure:: pictures/rxlpf_load1.png

   ``rxlpf_load1``: the tails and sense pairs at the bottom, the row of
   steered loads and amplifier pfets, and eight rows of fixed loads.

.. figure:: pictures/rxlpf_load2.png

   ``rxlpf_load2`` (``rxlpf_load3`` has the same outline).

.. figure:: pictures/rxlpf_replica.png

   ``rxlpf_replica``: the amplifier and steered rows beside the unit
   ``xunit`` and its resistor bars, and four rows of fixed loads above.

.. figure:: pictures/rxlpf_bias.png

   ``rxlpf_bias``: the multiplier row under the 30 um MIM, the resistor
   strings beside the reference row, the start-up row and four mirror rows.

.. figure:: pictures/rxlpf_gm.png

   ``rxlpf_gm``: the pair row on top, the tails and the degeneration string
   below (see ``doc/rxlpf_gm.rst``).

The core
--------

``hodgmcsizer/cells/core_layout.py`` places and routes ``rxlpf_core``.

The
layout stage builds it last, after ``rxlpf_gm``, ``rxlpf_gmt``, the three load
cells and ``rxlpf_replica``, because Magic reads their ``.mag`` files from
``build/rxlpf`` when it places them::

    python3 -m hodgmcsizer layout specs/rxlpf.toml

The placer reads the core's schematic and the schematics of its cells, so every
use carries the name of its schematic instance (``xin1`` to ``xt3``,
``xload1`` to ``xload3`` and ``xreplica``). The extracted nets then have the
paths that the benches name. It asks each cell's own placer for its drawing and
reads every port's height and ends from the label on the port's met2 bus.

Core floorplan
~~~~~~~~~~~~~~

The core has two rows, and both are symmetric about the vertical axis x = 0.

* The upper row holds ``rxlpf_replica`` and ``xt3`` on the axis, with
  ``xload2`` on the left and ``xload3`` on the right, flipped. The two load
  cells share an outline, and the placer refuses a pair whose outlines differ.
* The lower row holds ``xload1`` and ``xt1`` on the axis, with the units in
  mirrored pairs beside them. ``xin1``, ``xf12`` and ``xf23`` stand on the
  left and ``xin2``, ``xb21`` and ``xb32`` on the right, flipped.

Every cell keeps its own P side on its left, so a flipped cell has its P side
on the outside. The placer moves the shorter stack of a row up until no two
nets' buses come closer than a wire and a space where they meet in a channel.

Core routing
~~~~~~~~~~~~

Routing uses li, met1 and met2 only, so that met3 and up stay free for the
capacitor array. Each row has a channel of vertical met1 trunks on each side
of its centre. A cell on the axis reaches both channels with met2 from both
ends of every bus, and a cell beside the centre reaches the channel next to its
inner end. A node net's right track is its partner's left track, and the
tracks that both sides of a row use lie nearest the centre, so that the two
nets of a pair see the same neighbours.

A street of met2 between the rows joins each net's trunks in the two rows.
Where a net's trunks on the two sides of a row stay apart, because neither a
cell on the axis nor a port bus joins them, the street also bridges them
across the centre. This revision needs no such bridge.

Under the lower row every port is a met2 bus across the whole core, from its
left edge to its right edge, as the ports of the core's cells are, so the top
cell can reach it from either side. Each node pair lies between two other
lines with its P net below its N net, so both nets of a pair have their
partner on one side and another line on the other. An avss shield above the
last pair stops short of the edges, where only ports reach. ``vbp`` and
``cm1`` to ``cm3`` are labelled once on a trunk and are not ports.

The placer measures each node net's drawn length as the sum of the long sides
of its met1 and met2 rectangles. It lengthens the lowest trunk of the shorter
net of each pair until the two are equal. Before Magic runs, it refuses a
drawing in which core metal of one net comes within 0.14 um of metal of
another net, in the core, in one of its cells or in a cell that one of its
cells places.

Core figures of this revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the run of this revision the core measured 331.38 um by 313.31 um
(103825 um2 by its bounding box). The drawn lengths were 430.44 um for ``inp``
and ``inn``, 1017.14 um for ``n1p`` and ``n1n``, 788.67 um for ``n2p`` and
``n2n``, and 1180.07 um for ``n3p`` and ``n3n``. ``signoff run
signoff/rxlpf.toml --only drc,lvs,pex`` passed DRC, LVS and extraction for
the core and its cells. In ``build/extracted/rxlpf_core.spice``, which
``signoff extract signoff/rxlpf.toml rxlpf_core`` wrote, the port order is
the schematic's, and ``vbp`` and ``cm1`` to ``cm3`` keep their names.

The capacitance that Magic extracted on each net, summed over its capacitors
in that netlist, came to 84.57 fF on ``inp`` and 83.42 fF on ``inn``,
459.98 fF on ``n1p`` and 465.87 fF on ``n1n``, 355.50 fF on ``n2p`` and
357.34 fF on ``n2n``, and 407.98 fF on ``n3p`` and 408.10 fF on ``n3n``. The
load cells extracted alone carry more on their outn bus than on their outp
bus, 17.4 fF more in ``rxlpf_load1`` and 10.1 fF more in ``rxlpf_load2`` and
``rxlpf_load3``.


Area
----

The area stage (``python3 -m hodgmcsizer area specs/rxlpf.toml``, part of
``make rxlpf``) reads each cell's bounding box and its generator devices'
boxes from the GDS with KLayout, counts its devices in its schematic, and
prints them in the sizing report (``doc/reports/rxlpf_sizing.txt``, section
Drawn area of the cells). In the run of this revision the cells measured:

.. list-table::
   :header-rows: 1

   * - cell
     - width x height (um)
     - area (um2)
     - transistors
     - gate area (um2)
   * - ``rxlpf_gm``
     - 31.57 x 29.21
     - 922
     - 8
     - 160
   * - ``rxlpf_gmt``
     - 31.57 x 32.26
     - 1018
     - 8
     - 160
   * - ``rxlpf_load1``
     - 170.39 x 131.70
     - 22440
     - 168
     - 8768
   * - ``rxlpf_load2``
     - 105.63 x 131.70
     - 13911
     - 98
     - 4600
   * - ``rxlpf_load3``
     - 105.63 x 131.70
     - 13911
     - 98
     - 4600
   * - ``rxlpf_replica``
     - 100.87 x 88.51
     - 8928
     - 49 and the unit
     - 2304 and the unit
   * - ``rxlpf_core``
     - 331.38 x 313.44
     - 103866
     - the cells above
     - 21712
   * - ``rxlpf_bias``
     - 100.67 x 91.38
     - 9199
     - 63
     - 2404

The core and the bias cell take 113065 um2 of drawn area. The generators'
device boxes in them add up to 36660 um2, close to the 37000 um2 that the
budget of drawn transistor area expected, so the cells' buses, trunks, tap
strips and rings take about two thirds of their area. The transistors do not
fit under the capacitor array of about 30000 um2, and the block cannot meet the
stretch row ``area`` (under 50000 um2) with this floorplan. The row stays in
``signoff/pending``.

Sign-off
--------

``signoff run signoff/rxlpf.toml --only drc,lvs,pex`` on this revision passed
DRC, LVS and extraction for every drawn cell. DRC found no violation in the
kit's KLayout deck or in Magic's full rules. LVS matched every device and port
in the configured order. Extraction gave this wiring capacitance:

.. list-table::
   :header-rows: 1

   * - cell
     - devices matched
     - ports
     - wiring (fF)
   * - ``rxlpf_gm``
     - 14
     - 6
     - 51.5
   * - ``rxlpf_gmt``
     - 14
     - 6
     - 52.1
   * - ``rxlpf_load1``
     - 168
     - 9
     - 3037
   * - ``rxlpf_load2``
     - 98
     - 9
     - 1899
   * - ``rxlpf_load3``
     - 98
     - 9
     - 1899
   * - ``rxlpf_replica``
     - 65
     - 5
     - 965
   * - ``rxlpf_bias``
     - 76
     - 4
     - 1299
   * - ``rxlpf_core``
     - 541
     - 12
     - 9171

The same checks run in CI as part of ``signoff run``. The extracted stage
(``python3 -m hodgmcsizer extracted specs/rxlpf.toml``) runs the core's AC,
its node conductances and the loop bench on these extracted cells, into
``doc/reports/rxlpf_extracted.txt`` (see ``doc/rxlpf_benches.rst``).

``tests/test_net_names.py`` reads every path that the committed benches name
under ``xdut``, runs ``signoff extract`` on ``rxlpf_core`` and ``rxlpf_bias``,
and finds ``vbp``, ``cm1`` to ``cm3``, ``rs``, ``pg`` and ``ng`` in their
extracted netlists. The paths on the top cell's own nets (the node nets and
``vbn``) wait for the top layout.

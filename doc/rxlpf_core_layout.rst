rxlpf_core: layout
==================

``hodgmcsizer/cells/core_layout.py`` places and routes ``rxlpf_core``. The
layout stage builds it last, after ``rxlpf_gm``, ``rxlpf_gmt``, the three load
cells and ``rxlpf_replica``, because Magic reads their ``.mag`` files from
``build/rxlpf`` when it places them::

    python3 -m hodgmcsizer layout specs/rxlpf.toml

The placer reads the core's schematic and the schematics of its cells, so every
use carries the name of its schematic instance (``xin1`` to ``xt3``,
``xload1`` to ``xload3`` and ``xreplica``). The extracted nets then have the
paths that the benches name. It asks each cell's own placer for its drawing and
reads every port's height and ends from the label on the port's met2 bus.

Floorplan
---------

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

Routing
-------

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

Figures of this revision
------------------------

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

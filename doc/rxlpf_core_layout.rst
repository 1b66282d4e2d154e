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
inner end. The tracks are mirrored, except that a node net's right track is
its partner's left track, so that the two sides of a pair see the same
neighbours.

A street of met2 between the rows joins each net's trunks in the two rows, and
it also bridges the input and node 2 nets across the centre, because no cell
on the axis carries them. A street under the lower row takes every port to
the core's left or right edge on met2, where the port is labelled. The P nets
leave on the left, the N nets on the right, and ``vcm``, ``vbn``, ``avdd`` and
``avss`` on both sides. ``vbp`` and ``cm1`` to ``cm3`` are labelled once on
a trunk and are not ports.

The placer measures each node net's drawn length as the sum of the long sides
of its met1 and met2 rectangles. It lengthens the lowest trunk of the shorter
net of each pair until the two are equal. Before Magic runs, it refuses a
drawing in which core metal of one net comes within 0.14 um of metal of
another net, in the core or in one of its cells.

Figures of this revision
------------------------

In the run of this revision the core measured 331.38 um by 318.62 um
(105584 um2 by its bounding box). The drawn lengths were 604.36 um for ``inp``
and ``inn``, 739.11 um for ``n1p`` and ``n1n``, 782.07 um for ``n2p`` and
``n2n``, and 857.92 um for ``n3p`` and ``n3n``. ``signoff run
signoff/rxlpf.toml --only drc,lvs,pex`` passed DRC, LVS and extraction for
the core and its cells. In ``build/extracted/rxlpf_core.spice``, which
``signoff extract signoff/rxlpf.toml rxlpf_core`` wrote, the port order is
the schematic's, and ``vbp`` and ``cm1`` to ``cm3`` keep their names. The
capacitance that Magic extracted on ``n1n`` exceeded that on ``n1p`` by
16.8 fF, and the load cell ``rxlpf_load1`` extracted alone gives 17.4 fF more
on its outn bus than on its outp bus. Summed over the cells of each node, the
cells' own figures account for all but about 1 fF of each node pair's
difference and all but about 5 fF of the input pair's difference.

Load cells, replica and common-mode loops
=========================================

Every integrator node of ``rxlpf`` has a load cell of its own
(``rxlpf_load1`` to ``rxlpf_load3``, one template). The cell holds the pfet
current sources of both sides of the node and a common-mode amplifier that
holds the node at ``vcm``. About 85% of each side's current comes from a long
fixed part whose gates sit on the line ``vbp``, and about 15% from a short
steered part that the amplifier drives. ``rxlpf_replica`` sets ``vbp``, so
that the fixed parts carry the tails' current at every corner and each
node's loop corrects only mismatch and output conductance. This guide
describes the cells, the loop-break bench that measures the loops, and the
figures of the runs of this revision.

Ports
-----

.. list-table:: ``rxlpf_load1`` to ``rxlpf_load3``
   :header-rows: 1

   * - port
     - direction
     - description
   * - outp, outn
     - inout
     - the node's two sides
   * - vcm
     - input
     - common-mode reference of the amplifier
   * - cmo
     - output
     - amplifier output, the drain of the pfet diode at ``cmo``
   * - vsteer
     - input
     - gates of the steered part; ``rxlpf_core`` joins it to ``cmo``
   * - vbp
     - input
     - gate line of the fixed part, from ``rxlpf_replica``
   * - vbn
     - input
     - tail bias of the amplifier, the units' tail line
   * - avdd, avss
     - supply
     - supply and ground

.. list-table:: ``rxlpf_replica``
   :header-rows: 1

   * - port
     - direction
     - description
   * - vcm
     - input
     - level at which the replica holds its output
   * - vbp
     - output
     - gate line of every fixed part
   * - vbn
     - input
     - tail bias, the units' tail line
   * - avdd, avss
     - supply
     - supply and ground

``rxlpf_core`` contains the eight units, the three load cells with ``cmo``
joined to ``vsteer`` through ``cm1`` to ``cm3``, and the replica. Its ports
are ``inp``, ``inn``, the six node nets, ``vcm``, ``vbn``, ``avdd`` and
``avss``, and ``vbp`` is an inner net.

Load cell
---------

The ladder stage sizes the load cells (``hodgmcsizer/cells/load.py``), and
the netlist stage writes them from ``templates/rxlpf_load.spice.j2``. The sizes of
this revision are in ``doc/reports/rxlpf_ladder.txt``.

.. list-table::
   :header-rows: 1

   * - part
     - devices of one side
     - node 1
     - node 2
     - node 3
   * - fixed
     - pfet w 8 / l 8 um on ``vbp``, 16 fingers a unit
     - 64
     - 32
     - 32
   * - steered
     - pfet w 6 / l 2 um on ``vsteer``
     - 6
     - 3
     - 3
   * - amplifier mirror
     - pfet w 6 / l 2 um from ``na`` into ``cmo``, for the cell
     - 1
     - 7
     - 4
   * - diode at ``cmo``
     - pfet w 6 / l 2 um, for the cell
     - 9
     - 3
     - 6

The amplifier senses the node at transistor gates, so no resistor touches a
node. Each side has an nfet pair (w 8 / l 2 um) against ``vcm`` on two tail
fingers of the unit's size (w 8 / l 4 um on ``vbn``). The node-side halves of
both pairs feed a diode of 10 fingers at ``na``, and the ``vcm``-side halves
feed ``cmo``. A mirror of the ``na`` diode pushes its share of the node-side
current into ``cmo`` as well, and the diode at ``cmo`` has the rest of the 10
fingers. At balance every pfet finger of the amplifier and of the steered
part therefore carries one tail finger's current over 5, so the steered part
carries exactly 15% of the node's current when the node sits at ``vcm``.

When the node's common mode rises, the ``vcm``-side current falls and the
mirror's current rises, so the diode at ``cmo`` loses both and ``cmo`` rises.
The steered part then gives the node less current. With a mirror share m of
the ``na`` diode, the loop transconductance of one side is

.. math::

   G = g_{m,\mathrm{sense}}\,(1 + m)\,\frac{N_\mathrm{steered}}{N_\mathrm{diode}} ,

and the loop crosses unity near G over the node capacitance of a side. The
stage gives each node the fewest mirror fingers that put this crossing at
``loop_ugf_hz`` (1.2 MHz) at tt on the top of the trim span, so that ss, with
less current and larger plates, still meets 750 kHz. Node 2 carries twice the
capacitance of the others on half the steered current of node 1, so it needs
the largest mirror. The second pole lies at ``cmo``, the diode's gm over the
gates of the diode and of both sides' steered part. Long devices stay out of
the loop.

.. list-table:: Hand figures at tt, ladder stage of this revision
   :header-rows: 1

   * - node
     - G (uS)
     - C code 0 (pF)
     - C code 7 (pF)
     - crossing code 0 (kHz)
     - crossing code 7 (kHz)
     - second pole (MHz)
   * - 1
     - 43.75
     - 2.995
     - 4.980
     - 2325
     - 1398
     - 17.3
   * - 2
     - 101.43
     - 6.126
     - 10.450
     - 2635
     - 1545
     - 13.4
   * - 3
     - 41.77
     - 3.223
     - 5.054
     - 2062
     - 1315
     - 20.1

Replica
-------

``rxlpf_replica`` (``templates/rxlpf_replica.spice.j2``) contains one
``rxlpf_gm`` with both inputs at ``vcm`` and both outputs on the net ``r``, so
``r`` carries one unit's two sides of tail current at the units' own tail
VDS. The fixed load of those two sides (32 fingers on ``vbp``) and a stand-in
for their steered share feed ``r``. The stand-in is 3 steered fingers on a
diode of 5, which one tail finger feeds through a sense device at ``vcm``, so
each finger carries what a load cell's steered finger carries at balance.

An amplifier of its own (a pair of sense devices on one tail finger and a
mirror of 2 fingers) compares ``r`` with ``vcm`` and drives ``vbp``. The
gates of all fixed parts, about 290 fingers of 8 x 8 um, load ``vbp`` and
make it the dominant pole of the replica's loop. Two res_xhigh_po_1p41 bars
(100 kOhm in all) from ``r`` to ``vcm`` carry no current at balance and keep
the pole at ``r`` well above that loop's crossing. The fixed loads of every
node then carry 85% of their units' current at every corner, and each
node's loop corrects only what mismatch and output conductance leave.

Replica layout
--------------

``hodgmcsizer/cells/replica_layout.py`` places ``rxlpf_replica``, and the
layout stage writes ``build/rxlpf/rxlpf_replica.gds`` after ``rxlpf_gm``,
because the replica holds the unit as a use of ``build/rxlpf/rxlpf_gm.mag``
named ``xunit``. The layout writer refuses to run when that file is missing,
since Magic would otherwise save an empty ``rxlpf_gm`` in its place.

Inside its substrate tap ring the cell is 100.6 um wide and 88.3 um high
(8881 um2, or 8928 um2 in the GDS, where the ring's implant adds 0.125 um at
each side). Its axis is x = 0 and its bottom edge y = 0. From the bottom up it
holds the following parts.

* The amplifier row of nfets in the order dummy, XK, XC, the pair, dummy,
  XT, dummy. The schematic gives XA and XV one finger each, so the layout
  draws each of them as two halves of 4 um (XA_1 and XA_2, XV_1 and XV_2) in
  the order XA, XV, XV, XA, mirrored about the pair's centre. LVS merges the
  halves into the schematic's devices again. The pair sits at the row's
  centre, and the devices on its two sides have the same widths.
* The steered row of pfets. Between its two dummies the 3 stand-ins are
  spread through their diode of 5 (XD, XS, XD, XD, XS, XD, XS, XD), and the
  mirror follows in common centroid (XN, XM, XM, XN).
* The unit to the right of these two rows, and its two resistor bars to the
  right of the unit. The bars start at the amplifier row's bottom and their
  free ends are at the top.
* Four rows of eight fixed pfets, each row between two dummies.

The ports ``vcm``, ``vbp``, ``vbn`` and ``avdd`` are met2 buses that run
across the cell to the ring's outer edges. The amplifier row's gate buses
carry ``vcm`` and ``vbn``, and the top fixed row's buses carry ``vbp`` and
``avdd``. The port ``avss`` runs on met2 over the ring's bottom side, with a
via at each end. The internal net ``r`` is labelled on the amplifier row's
gate bus, so it keeps its name in the extracted netlist. No other met2
reaches the cell's sides, and the cell uses no metal above met2.

Met1 trunks join the rows' buses. The trunks of ``r``, ``vbp`` and ``avdd``
run to the left of the rows, those of ``sg`` and ``ma`` between the steered
row and the unit, and those of ``r``, ``vcm`` and ``vbn`` to the right of the
bars. The unit's buses end inside its tap ring, so met2 stubs reach their
ends from the right over the ring. ``place_row`` keeps one bus for each net,
which a diode would need twice. The placer therefore names the gate buses
of XD and XN apart while it places the steered row, renames them to ``sg``
and ``ma``, and joins them to the drain buses with the middle trunks.

``signoff run signoff/rxlpf.toml --only drc,lvs,pex`` passed the cell in
DRC, LVS (65 devices, the unit's 14 among them, and 5 ports in the
configured order) and extraction, with 965 fF of extracted wiring
capacitance, of which 183 fF is on ``r``. The full sign-off run was not made
for this cell, so no bench has run on its extracted netlist yet.

Both the stand-ins and their diode have odd counts, so their centroids lie
about a quarter of a device pitch apart.

Loop-break bench
----------------

``benches/cmloop.sp`` is a plain ngspice deck that signoff runs for the rows
``cm_pm``, ``cm_ugf`` and ``cm_error`` at tt, ss and ff and for their
``_mc`` rows over 30 samples at tt. The benches stage writes it from
``templates/cmloop.sp.j2`` into ``build/rxlpf/cmloop.sp``, and
``tests/test_loops.py`` fails when the committed copy differs. The bench
wires the ladder from its cells twice, once with ``rxlpf_caps`` at trim code 0
(0.75 of C0) and once at code 7 (1.30 of C0), with the inputs at ``vcm`` and
the replica setting ``vbp``. Each node's differential mode is
then held by the ladder as in the filter, which an earlier form of the bench
with each node alone lacked. There the differential mode of node 2 floated,
and mismatch samples moved its measured crossing from 353 to 1358 kHz.

``rxlpf_bias`` sets ``vbn`` and ``vcm`` of the bench, as it does in the
block, so the rows are judged at the replica's ``vcm`` (``doc/rxlpf_bias.rst``).

Each load cell's loop is broken between ``cmo`` (A) and ``vsteer`` (B) by a
zero-volt source ``vz`` (plus terminal at B) and a zero-amp source ``iz`` into
A, which run one at a time. The post step ``hodgmcsizer/benches/cmloop.py``
reads the runs and forms Middlebrook's loop gain

.. math::

   T_v = -\frac{v_A}{v_B}, \quad T_i = \frac{i_A}{i_B}, \quad
   T = \frac{T_v T_i - 1}{T_v + T_i + 2},

where i_B = -i(vz) flows into the steered gates and i_A = 1 - i_B into the
amplifier side. T is positive at low frequency for negative feedback. The
unity-gain frequency is the first fall of \|T\| through 1, and the phase
margin is 180 degrees plus the phase there, the least over every fall. A loop
gain that starts at or below unity or never falls through it fails with a
message, as does a truncated or garbled file.

The post step prints ``pm_nK_C_deg`` and ``ugf_nK_C_khz`` for node K and code
C, each node's static error ``cm_error_nK_C_mv`` (the node's common mode minus
``vcm``, from the operating point), and the worst of each, ``pm_min_deg``,
``ugf_min_khz`` and ``cm_error_worst_mv``, which the rows judge.

::

   signoff sim signoff/rxlpf.toml cmloop --corner tt --schematic
   make crossings

The first command runs the bench at tt and over the samples. The second runs
it, with the ac, supply and start-up benches, at every corner and crossing and
writes ``doc/reports/rxlpf_crossings.txt``. It runs outside CI.

Results
-------

``make crossings`` of this revision (``doc/reports/rxlpf_crossings.txt``, no
mismatch, ``rxlpf_bias`` and ``rxlpf_caps`` in the bench) gives these least
figures of every node over codes 0 and 7. The phase margin is least at code 0
and the crossing is lowest at code 7.

.. list-table::
   :header-rows: 1

   * - corner
     - least PM node 1 (deg)
     - node 2
     - node 3
     - lowest UGF node 1 (kHz)
     - node 2
     - node 3
     - error node 1 (mV)
     - node 2
     - node 3
   * - tt
     - 86.4
     - 76.5
     - 85.2
     - 1304
     - 1442
     - 1215
     - -0.24
     - -0.05
     - -0.13
   * - ss
     - 88.3
     - 78.4
     - 86.6
     - 1000
     - 1106
     - 940
     - -0.26
     - -0.06
     - -0.14
   * - ff
     - 85.5
     - 74.9
     - 84.4
     - 1747
     - 1942
     - 1614
     - -0.22
     - -0.05
     - -0.12
   * - ss_cold
     - 89.5
     - 80.3
     - 88.0
     - 957
     - 1066
     - 902
     - -0.24
     - -0.05
     - -0.13
   * - ff_hot
     - 86.3
     - 73.5
     - 84.3
     - 1668
     - 1834
     - 1539
     - -0.35
     - -0.08
     - -0.19
   * - ss_rclow
     - 89.2
     - 75.4
     - 86.4
     - 1602
     - 1794
     - 1491
     - -0.34
     - -0.08
     - -0.18
   * - ff_rchigh
     - 87.6
     - 78.8
     - 86.4
     - 1052
     - 1165
     - 988
     - -0.21
     - -0.04
     - -0.11

Every node meets 60 degrees, 750 kHz and 20 mV at every corner and crossing;
the least margin is 73.5 degrees (node 2 at ff_hot) and the lowest crossing
902 kHz (node 3 at ss_cold). The sign-off run of this revision
(``signoff run signoff/rxlpf.toml``, on the schematics of the load cells, the
replica, the bias and the array with the extracted units) gives over the 30
samples at tt a least margin of 75.9 degrees, a lowest crossing of 1123 kHz
and static errors from -16.3 to +16.0 mV. Mismatch moves the static
error far more than the corners do, mostly at node 1, whose loop corrects
twice the current of node 3 on about the same G.

The measured crossings at tt lie between 7.6% under and 1.3% over the hand
figures, and ``tests/test_loops.py`` holds them within 20%. The same file
holds the measurement to a second simulation: with 2 pF more on ``cmo`` of
node 2 at code 0, the bench gives 44.9 degrees, and a 5 mV step of that load
cell's ``vcm`` overshoots by 21.9%, which a loop of an integrator and one more
pole shows at 46.4 degrees. The static error of the bench agrees with that of
the closed ``rxlpf_core`` at tt to within 0.05 mV.

The planted fault ``tests/faults/one_sense_tail.patch`` leaves each side of
every amplifier one tail finger. It changes the load cells' sizes where the
netlist and layout stages read them, so the schematics and the layouts keep
agreeing, and its build runs both stages. The loop bench holds
``rxlpf_caps``, which has no layout yet, so the fault is judged on the item
``cm_ugf/schematic``, which signoff runs with the drawn cells extracted and
the schematic array. In signoff's fault run (``signoff run
signoff/rxlpf.toml --only faults``) the lowest crossing fell to 268.8 kHz at
ss, against the row's 750 kHz.

Common mode at rest
-------------------

The loops stage (``python -m hodgmcsizer loops specs/rxlpf.toml``) runs the
operating point of the bench at every corner and crossing with probes of the
steered current and the node voltages, and adds a table to the sizing report
(``doc/reports/rxlpf_sizing.txt``). For each node it gives ``vcm``, ``vbp``,
the static error, the steered current of a side, the fixed loads' VSD at rest
against 0.22 V, and the window with the node's own peak swing. That swing is
the node's largest gain over the input by the ladder model at tt (1.51, 1.09
and 1.00 with the losses, against 1.58, 1.15 and 1 of the lossless ladder)
times the input's 50 mV peak of a side. The lowest common mode adds the
source swing of the units that read the node, scaled by the same gain.

In the run of this revision, with ``vcm`` from ``rxlpf_bias``, the steered
current is 15% of the node's current at tt (3.94 uA a side at node 1), the
loads keep at least 0.29 V of VSD everywhere, and every window is open. At
ss_rclow the window of node 1 is only 0.826 to 0.844 V, narrower than the
20 mV that the static-error rows allow, and node 1's common mode (0.848 V)
lies 4 mV over it there; at ss_cold it lies 6 mV under node 1's window. The
hd3 bench decides, and HD3 holds 6 dB inside its row at both
(``doc/rxlpf_benches.rst``).

Layout
------

``hodgmcsizer/cells/load_layout.py`` places all three load cells from the
sizes of the ladder record, the same sizes that the netlist stage writes into
the schematics, and ``python -m hodgmcsizer layout specs/rxlpf.toml`` writes
their Magic Tcl and GDS into ``build/rxlpf``. Rows of the kit's generator
devices come from ``hodgmcsizer/layout/rows.py``, each with a tap strip, met2
buses and a dummy at both ends. Every row is centred on the cell's axis
``x = 0``, and the p and n devices of every node are mirror images about it.
From the bottom up the cell contains:

* two rows of sense-tail nfets in the order A B over B A, so that each
  side's tail has its centroid on the axis,
* the sense quad Vp Ap An Vn in the middle of the upper tail row, which
  centres the node-side pair (XAp, XAn) and the vcm-side pair (XVp, XVn)
  alike, with dummies of the sense size in the same columns of the lower row,
* one row of the steered pfets and the amplifier's pfets, which all have the
  steered size. The steered pfets of the two sides are mirrored and centred,
  and XN, XM and XD lie in mirror pairs between them,
* the rows of the fixed pfets. Each row is mirrored and has each side's
  centroid on the axis (A B B A B A A B for four a side), and the rows face
  each other in turn, sharing their source, drain and gate buses under one
  n-well.

The placer picks the finger count of the fixed units (1, 2 or 4) and their
number of rows that make the cell nearest a square, and within 5% of that the
finest interleave. A group of odd count in the amplifier's row puts its odd
device in the centre slot. Where two groups are odd, their odd devices share
the pair of slots nearest the centre. The single XM of ``rxlpf_load1`` therefore
lies half a pitch (1.62 um) off the axis and the centroid of its XD 0.18 um
off it, and the centroid of XM in ``rxlpf_load2`` lies 0.46 um off it.

Met1 trunks in the gutters beside the rows join the buses of each net, with
outp's and tp's on the left where outn's and tn's are on the right. The avdd
bus lies between the two sides' buses in every fixed row, and each side's bus
has neighbours of the same kind, so that the extracted wiring loads both
sides alike. A substrate tap ring on avss closes the cell, and its bottom
edge lies at ``y = 0``. Each port is labelled once on met2, in the
schematic's port order, on a bus that runs over the ring to the cell's left
and right edges. No other met2 reaches those edges.

.. list-table:: Drawn load cells in the run of this revision
   :header-rows: 1

   * - cell
     - fixed units
     - drawn devices
     - schematic devices
     - size (um)
     - area (um2)
     - wiring (fF)
   * - ``rxlpf_load1``
     - 32 a side of 2 fingers in 8 rows
     - 130
     - 168
     - 170.1 x 131.5
     - 22440
     - 3037
   * - ``rxlpf_load2``
     - 32 a side of 1 finger in 8 rows
     - 125
     - 98
     - 105.4 x 131.5
     - 13911
     - 1899
   * - ``rxlpf_load3``
     - 32 a side of 1 finger in 8 rows
     - 125
     - 98
     - 105.4 x 131.5
     - 13911
     - 1899

The drawn devices include the dummies. The area and the wiring capacitance
are the sign-off figures. ``signoff run signoff/rxlpf.toml --only
drc,lvs,pex`` passed DRC, LVS and extraction for all three cells, and LVS
matched every device and the nine ports in the configured order. Of the
wiring capacitance, outp of ``rxlpf_load1`` carries 272 fF and outn 276 fF,
most of it to avdd and vbp.

The three cells together draw about 50000 um2, about twice the estimate of
the area budget for the loads and the replica. The fixed pfets' gates cover
51 to 60% of the block of fixed rows and 30 to 37% of the cell, and the nfet
rows fill only the middle of their band.

What is not built
-----------------

The capacitor array has no layout yet, so the rows hold on the schematic and
their extracted items are pending. The bench holds all four kinds of cell
beside the transconductors, so sign-off gives the loop rows an extracted item
only once every one of them is drawn. The bench runs on the extracted cells
unchanged then, because it breaks each loop at two ports of the load cell. The
extracted stage already runs it on the extracted units, load cells, replica and
bias cell with the schematic ``rxlpf_caps`` (see ``doc/rxlpf_benches.rst``,
Runs on extracted cells).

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
     - pfet w 8 / l 8 um on ``vbp``, 14 fingers a unit
     - 56
     - 28
     - 28
   * - steered
     - pfet w 6 / l 2 um on ``vsteer``
     - 6
     - 3
     - 3
   * - amplifier mirror
     - pfet w 6 / l 2 um from ``na`` into ``cmo``, for the cell
     - 2
     - 7
     - 5
   * - diode at ``cmo``
     - pfet w 6 / l 2 um, for the cell
     - 8
     - 3
     - 5

The amplifier senses the node at transistor gates, so no resistor touches a
node. Each side has an nfet pair (w 6 / l 2 um) against ``vcm`` on two tail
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
     - 45.85
     - 2.986
     - 4.957
     - 2444
     - 1472
     - 15.1
   * - 2
     - 86.61
     - 6.123
     - 10.432
     - 2251
     - 1321
     - 12.5
   * - 3
     - 45.85
     - 3.248
     - 5.082
     - 2247
     - 1436
     - 17.1

Replica
-------

``rxlpf_replica`` (``templates/rxlpf_replica.spice.j2``) contains one
``rxlpf_gm`` with both inputs at ``vcm`` and both outputs on the net ``r``, so
``r`` carries one unit's two sides of tail current at the units' own tail
VDS. The fixed load of those two sides (28 fingers on ``vbp``) and a stand-in
for their steered share feed ``r``. The stand-in is 3 steered fingers on a
diode of 5, which one tail finger feeds through a sense device at ``vcm``, so
each finger carries what a load cell's steered finger carries at balance.

An amplifier of its own (a pair of sense devices on one tail finger and a
mirror of 2 fingers) compares ``r`` with ``vcm`` and drives ``vbp``. The
gates of all fixed parts, about 250 fingers of 8 x 8 um, load ``vbp`` and
make it the dominant pole of the replica's loop. Two res_xhigh_po_1p41 bars
(100 kOhm in all) from ``r`` to ``vcm`` carry no current at balance and keep
the pole at ``r`` well above that loop's crossing. The fixed loads of every
node then carry 85% of their units' current at every corner, and each
node's loop corrects only what mismatch and output conductance leave.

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
     - 84.1
     - 77.5
     - 82.5
     - 1395
     - 1253
     - 1341
     - -0.29
     - -0.08
     - -0.15
   * - ss
     - 86.1
     - 79.3
     - 84.1
     - 1062
     - 955
     - 1032
     - -0.32
     - -0.08
     - -0.16
   * - ff
     - 83.0
     - 76.0
     - 81.6
     - 1871
     - 1690
     - 1783
     - -0.26
     - -0.07
     - -0.13
   * - ss_cold
     - 87.6
     - 81.1
     - 85.8
     - 1027
     - 927
     - 999
     - -0.28
     - -0.07
     - -0.14
   * - ff_hot
     - 83.2
     - 74.9
     - 81.1
     - 1774
     - 1588
     - 1688
     - -0.42
     - -0.12
     - -0.22
   * - ss_rclow
     - 86.4
     - 76.7
     - 83.3
     - 1711
     - 1557
     - 1642
     - -0.41
     - -0.11
     - -0.21
   * - ff_rchigh
     - 85.6
     - 79.6
     - 84.0
     - 1126
     - 1012
     - 1093
     - -0.25
     - -0.07
     - -0.12

Every node meets 60 degrees, 750 kHz and 20 mV at every corner and crossing;
the least margin is 74.9 degrees (node 2 at ff_hot) and the lowest crossing
927 kHz (node 2 at ss_cold). The sign-off run of this revision
(``signoff run signoff/rxlpf.toml``, on the schematics of the load cells, the
replica, the bias and the array with the extracted units) gives over the 30
samples at tt a least margin of 76.6 degrees, a lowest crossing of 1127 kHz
and static errors from -7.4 to +10.6 mV. Mismatch moves the static
error far more than the corners do, mostly at node 1, whose loop corrects the
largest current on the smallest G.

The measured crossings lie 3 to 6% under the hand figures at tt, and
``tests/test_loops.py`` holds them within 20%. The same file holds the
measurement to a second simulation: with 2 pF more on ``cmo`` of node 2 at
code 0, the bench gives 47.4 degrees, and a 5 mV step of that load cell's
``vcm`` overshoots by 20.2%, which a loop of an integrator and one more pole
shows at 48.0 degrees. The static error of the bench agrees with that of the
closed ``rxlpf_core`` at tt to within 0.05 mV.

The planted fault ``tests/faults/one_sense_tail.patch`` leaves each side of
every amplifier one tail finger. In a run at ss the lowest crossing fell to
373 kHz and node 1 sat 70 mV under ``vcm``, and signoff's fault run expects
row ``cm_ugf`` to fail.

Common mode at rest
-------------------

The loops stage (``python -m hodgmcsizer loops specs/rxlpf.toml``) runs the
operating point of the bench at every corner and crossing with probes of the
steered current and the node voltages, and adds a table to the sizing report
(``doc/reports/rxlpf_sizing.txt``). For each node it gives ``vcm``, ``vbp``,
the static error, the steered current of a side, the fixed loads' VSD at rest
against 0.22 V, and the window with the node's own peak swing. That swing is
the node's largest gain over the input by the ladder model at tt (1.52, 1.10
and 1.00 with the losses, against 1.58, 1.15 and 1 of the lossless ladder)
times the input's 50 mV peak of a side. The lowest common mode adds the
source swing of the units that read the node, scaled by the same gain.

In the run of this revision, with ``vcm`` from ``rxlpf_bias``, the steered
current is 15% of the node's current at tt (3.51 uA a side at node 1), the
loads keep at least 0.29 V of VSD everywhere, and every window is open. At
ss_rclow the window of node 1 is only 0.835 to 0.844 V, narrower than the
20 mV that the static-error rows allow, and node 1's common mode (0.850 V)
lies 6 mV over it there; at ss_cold it lies 8 mV under node 1's window. Both
stand in ``signoff/pending`` as ``hodgmcsizer:window`` (``doc/rxlpf_bias.rst``).

What is not built
-----------------

The load cells and the replica have no layout yet, so the rows hold on the
schematic and their extracted items are pending. The bench runs on
the extracted cells unchanged once they are drawn, because it breaks each loop
at two ports of the load cell.

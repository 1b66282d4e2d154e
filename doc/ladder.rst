Prototype and ladder stages
===========================

``rxlpf`` is a leapfrog simulation of the doubly terminated third-order
Butterworth ladder. Three integrator nodes stand for the ladder's two shunt
capacitors and its series inductor, and unit transconductors stand for the
couplings between them and for the two terminations. Two stages of
hodgmcsizer turn the specification into this network. The prototype stage
finds the normalized ladder values, and the ladder stage maps them onto
transconductors, sizes the load cells, gives every node its capacitance, and
predistorts the network so that it keeps the Butterworth poles although every
node has a loss. This guide describes both stages, the load cells and
``rxlpf_core`` that they feed, and the checks that hold the ladder's model to
ngspice.

Running the stages
------------------

The prototype stage needs only the specification. The ladder stage reads the
files of the tables, prototype and sizing stages under ``build/rxlpf/``, so it
runs after the sizing stage, because the node losses come from the sized unit.

::

   python3 -m hodgmcsizer prototype specs/rxlpf.toml
   python3 -m hodgmcsizer ladder specs/rxlpf.toml
   python3 -m hodgmcsizer netlist specs/rxlpf.toml
   python3 -m hodgmcsizer core specs/rxlpf.toml

``make rxlpf`` runs all of them in this order, between the stages of the
unit. The files they write are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - file
     - contents
   * - ``prototype.json``
     - order, type, the values g1 to gn and the ladder's poles
   * - ``ladder.json``
     - the mapping, the load cells, ``rxlpf_replica``, the hand figures of
       the common-mode loops, ``rxlpf_gmt``, the plates, and the node values
       and bias of every corner and crossing, which the netlist, benches,
       core and loops stages read
   * - ``ladder_report.txt``
     - the report described below, committed as
       ``doc/reports/rxlpf_ladder.txt``
   * - ``ladder_check.txt``
     - the lcapy model against ngspice on the linear network
   * - ``core_ac.txt``
     - the core testbench at tt, ss and ff, the lcapy model against it, and
       every node's conductance per side at every corner and crossing against
       the ladder record

Prototype
---------

The stage reads ``order`` and ``type`` from the ``[filter]`` section. It takes
the Butterworth poles from ``scipy.signal.buttap``, forms the input admittance
of the lossless ladder from the response's denominator, and expands it as a
continued fraction. Each quotient is one element, shunt capacitor first, and
the last one ends in the unit load termination. For order 3 the values are
g1 = 1, g2 = 2 and g3 = 1. The stage checks that the state matrix of the
ladder it found has scipy's poles within 1e-9 before it writes the file. It
builds Butterworth ladders of orders 2 to 7, and an order or type outside
these fails with a message that names the key.

Leapfrog mapping
----------------

A unit sinks current from its ``outn`` in proportion to ``inp - inn`` (the
pair device with gate ``inp`` has its drain on ``outn``). Wired straight, a
unit therefore adds to the node it drives, and crossing its two output wires
inverts it. Every node drives the next one straight and the one before it
crossed. The input is two units in parallel, which restores 0 dB in the
passband, and each end node has a termination unit fed back crossed onto
itself. The node table of order 3 is:

.. list-table::
   :header-rows: 1
   :widths: 10 14 12 12 14

   * - unit
     - cell
     - from
     - to
     - wiring
   * - xin1, xin2
     - rxlpf_gm
     - input
     - node 1
     - straight
   * - xt1
     - rxlpf_gm
     - node 1
     - node 1
     - crossed
   * - xf12
     - rxlpf_gm
     - node 1
     - node 2
     - straight
   * - xb21
     - rxlpf_gm
     - node 2
     - node 1
     - crossed
   * - xf23
     - rxlpf_gm
     - node 2
     - node 3
     - straight
   * - xb32
     - rxlpf_gm
     - node 3
     - node 2
     - crossed
   * - xt3
     - rxlpf_gmt
     - node 3
     - node 3
     - crossed

Four units land on node 1 and two on each of nodes 2 and 3, so node 1 carries
twice the current of the others.

Node values and losses
----------------------

Each node's differential capacitance is g Gm / wc, where Gm is the unit's
transconductance from the sizing stage and wc the cutoff in rad/s. A node side
carries twice the differential value, because the capacitors are grounded.

The stage works out, at every corner and crossing, the conductance and
capacitance that one side of each node carries:

* conductance: the output conductance of every unit that lands on the node,
  from the unit's small-signal model at that corner, and the drain
  conductance of the load cell's fixed and steered parts at the load's VSD at
  rest (avdd less the 0.8 V common mode);
* capacitance: the gates of the units that read the node (Cgd and the rest of
  Cgg times one less the share of the gate swing that the pair's source
  follows), the drains (Cgd and the drain junction) of the units and loads
  that land on it, the gate of the common-mode amplifier's sense device, a
  wiring estimate of 20 fF until the core is drawn, and at node 3 the 0.5 pF
  output load.

The unit's bias follows 1/R of the measured resistor pair at each corner, as a
constant-gm bias would set it. The loss of a node is its conductance per side
over 2 Gm.

Predistortion and the termination cell
--------------------------------------

A loss only adds damping. With identical units, no choice of node
capacitances brings the lossy ladder back to the Butterworth poles, and the
solver finds none even for a 1% loss at every node (a case in
``tests/test_ladder.py``). With equal end conductances e and no loss at node 2,
order 3 has the closed-form solution C1 = C3 = e and C2 = 2/e, and a test
holds the solver to it. The stage therefore
predistorts two things at tt:

* the termination of the last node becomes ``rxlpf_gmt``, a unit with the
  same devices and a longer degeneration string, so that its Gm is a share t
  of the unit's;
* the three node capacitances.

The poles fix three of these four values. The stage chooses t for the passband
gain nearest 0 dB, draws the string for it (resistor bars snap to 0.01 um),
and solves the capacitances again for the share that the drawn string gives.
The fixed capacitance of each node side is the required capacitance less the
parasitics at tt, drawn as the fewest equal square cap_mim_m3_1 plates of at
most 30 um.

Load cells
----------

Each node has its own load cell, ``rxlpf_load1`` to ``rxlpf_load3``, from one
template. Its ports are:

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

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
     - amplifier output, loaded by a pfet diode
   * - vsteer
     - input
     - gates of the steered part; ``rxlpf_core`` joins it to ``cmo``
   * - vbp
     - input
     - gate line of the fixed part, referenced to avdd and set by
       ``rxlpf_replica``
   * - vbn
     - input
     - tail bias of the amplifier, the units' tail line
   * - avdd, avss
     - supply
     - supply and ground

The fixed part carries 85% of the current that lands on the node, in pfet
fingers of w 8 um on the line ``vbp``. The stage gives it the fewest fingers
per unit that run at gm/ID of at least 12 at tt, and tries the lengths of
``fixed_l`` in ``[load]``, shortest first. It keeps the first length whose
loss spread stays within the limits below at every corner and crossing. The
steered part carries the other 15%, at L = 2 um, with its gates on
``vsteer``.

The common-mode amplifier senses the node at the gates of its sense
devices, and its output ``cmo`` sets the steered part. No resistor touches a
node. ``doc/rxlpf_load.rst`` describes the amplifier, the replica
``rxlpf_replica`` that sets ``vbp``, and the common-mode loops. The loss
report lists every amplifier's finger counts.

The loss report
---------------

``doc/reports/rxlpf_ladder.txt`` is written by
``python -m hodgmcsizer ladder specs/rxlpf.toml``, and a test fails when the
committed copy differs from the one the stage writes. It gives the mapping,
the load cells, the hand figures of the common-mode loops, the predistortion
with every node's loss, capacitance, parasitics and plates at tt, the study
of the fixed length, and every node's capacitance, Gm and loss at every
corner and crossing with the untrimmed cutoff, gain at 100 kHz and
attenuation at 4.5 MHz of the model.

The cost columns are what the losses' spread costs by the model: the same
corner's values with the losses of tt are the reference, and the report
gives the change of cutoff, of the gain at 100 kHz, and of the attenuation at
three times the cutoff, which is where 4.5 MHz lies once the trim centres the
cutoff. The limits are in the ``[ladder]`` section:

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - cost
     - limit
   * - cutoff
     - 2%
   * - passband gain
     - 0.3 dB
   * - attenuation
     - 1 dB

The report also costs each node's loss alone and names any node that is past
a limit. At the length that the stage chose (8 um), every corner and
crossing stays within the limits, and no node alone is past one. The worst
corners are ff_hot and ss_rclow, where the loads see 0.34 V of VSD at 85 C
and node 1 reaches a loss of 9.85% and 9.46%.

Checks of the model
-------------------

The ladder stage holds its lcapy model to ngspice, and ``make rxlpf`` and the
tests hold the model to the transistor-level core.

The lcapy model is the prototype's RLC network with the gyrator's R0 = 1/Gm:
each odd position is a shunt capacitor with its loss in parallel, each even
one a series inductor C R0^2 with its loss as a series resistance, the source
is twice the input behind R0, and the load is the termination's conductance.
It is built from the prototype's element order, not from the mapping. The
linear network that ngspice runs is built from the mapping, with a pair of
G elements for every unit, wired as in ``rxlpf_core``. It is written only for
this check. A wrong sign in the mapping therefore shows as a disagreement:
``tests/faults/drop_inversion.patch`` leaves the unit from node 2 to node 1
uncrossed, and the check fails by 20.3 dB in ``tests/test_ladder.py``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - check, at tt
     - limit
     - result
     - run
   * - lcapy against ngspice AC of the linear network, up to 4.5 MHz
     - 0.05 dB
     - 0.0000 dB
     - ladder stage
   * - the same, f3db
     - 0.5%
     - -0.020%
     - ladder stage
   * - lcapy against the transistor-level core, f3db
     - 3%
     - +0.62%
     - core stage
   * - the same, attenuation at 4.5 MHz
     - 0.5 dB
     - -0.13 dB
     - core stage
   * - ladder stage's f3db against the core's
     - 10%
     - +0.62%
     - ``tests/test_core.py``
   * - every node's conductance per side in ngspice against the ladder
       record
     - 10%
     - -0.1% at each node
     - core stage, ``tests/test_core.py``

The f3db of ngspice is found by linear interpolation in log frequency between
points 100 to a decade apart, which reads about 0.02% low on a Butterworth
curve.

The node check drives 1 uA differentially at 1 kHz into one node at a time.
Its deck holds each node's load cell, the units that land on the node with
their inputs at ``vcm``, and ``rxlpf_replica``, with the tails on the
testbench bias reference described below. The core stage runs it at every
corner and crossing and writes the result into ``build/rxlpf/core_ac.txt``.
In the run of this revision every node stayed within 1.0% of the ladder
record, and the largest difference was -1.0% at node 1 at ff_hot. A node
past 10% at tt stops the stage, and one past it at another corner or
crossing is reported.

rxlpf_core and its testbench
----------------------------

``rxlpf_core`` holds the eight units (seven ``rxlpf_gm`` and one
``rxlpf_gmt``), the three load cells and ``rxlpf_replica``. The replica sets
the fixed loads' gate line ``vbp``, which is a net inside the core and not a
port. The ports of ``rxlpf_core`` are:

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - port
     - direction
     - description
   * - inp, inn
     - input
     - differential input
   * - n1p, n1n, n2p, n2n, n3p, n3n
     - inout
     - the two sides of nodes 1 to 3, with node 3 as the output
   * - vcm
     - input
     - common-mode reference of the load cells and the replica
   * - vbn
     - input
     - tail line of the units, the amplifiers and the replica
   * - avdd, avss
     - supply
     - supply and ground

The core stage runs the project's own testbench at tt, ss and ff. It drives
the input about ``vcm``, puts each node side's fixed capacitance at C0 as the
plates above (no trim yet), loads each output with 0.5 pF, and feeds the
tails from a testbench bias reference, an ideal current into a diode of the
tail's fingers at the value that the ladder stage gives for that corner. This
ideal source belongs to the testbench only. The fixed loads' gate line comes
from ``rxlpf_replica`` inside the core. At the operating point the testbench
also prints each node's common-mode error, its common mode less ``vcm``. The
results from ``python3 -m hodgmcsizer core specs/rxlpf.toml``, as written to
``build/rxlpf/core_ac.txt``, are:

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 20 20

   * - corner
     - f3db (MHz)
     - gain at 100 kHz (dB)
     - attenuation at 4.5 MHz (dB)
     - idd (uA)
   * - tt
     - 1.5085
     - +0.002
     - 28.50
     - 165.0
   * - ss
     - 1.1681
     - -0.133
     - 34.87
     - 158.0
   * - ff
     - 2.0063
     - +0.060
     - 21.25
     - 165.4

The untrimmed cutoff lies outside 1.35 to 1.65 MHz at ss and ff, as DR-1 in
``doc/design_review.rst`` expects. The passive spread of the kit moves it
further than the specification allows, and only the trim can bring it back.
The model predicts 1.1608 and 1.9929 MHz there, 0.6% and 0.7% under the core,
and the tests hold the two within 3% at both corners. ``idd`` counts the core
with its replica. ``tests/test_core.py`` holds it within 3% of a count of the
50 tail fingers on ``vbn`` (four in each of the eight units and the
replica's unit, two a side in each amplifier, and one each in the replica's
amplifier and stand-in), which gives 164.7 uA at tt from the drain current
in ``ladder.json``.

What is not built
-----------------

The layouts of the load cells, of ``rxlpf_replica`` and of the core are not
drawn, so the common-mode rows are held on the schematic only. The core's own
testbench (``templates/core_ac.sp.j2``) keeps its testbench reference and a
fixed ``vcm`` of 0.80 V, so that the core can be compared with its ladder model
apart from the bias. The benches of the block take both from ``rxlpf_bias``
(``doc/rxlpf_bias.rst``). Each part that is not built stands in
``signoff/pending``.

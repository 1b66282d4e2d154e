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
     - the mapping, the load cells, ``rxlpf_gmt``, the plates, and the node
       values and bias of every corner and crossing; the netlist stage and the
       core testbench read it
   * - ``ladder_report.txt``
     - the report described below, committed as
       ``doc/reports/rxlpf_ladder.txt``
   * - ``ladder_check.txt``
     - the lcapy model against ngspice on the linear network
   * - ``core_ac.txt``
     - the core testbench at tt, ss and ff, and the lcapy model against it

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
* capacitance: the gates of the units that read the node, the drains (Cgd and
  the drain junction) of the units and loads that land on it, the gate of the
  common-mode amplifier's sense device, a wiring estimate of 20 fF until the
  core is drawn, and at node 3 the 0.5 pF output load.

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
     - amplifier output, the drain of its pfet diode
   * - vsteer
     - input
     - gates of the steered part; ``rxlpf_core`` joins it to ``cmo``
   * - vbp
     - input
     - gate line of the fixed part, referenced to avdd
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

The amplifier senses the node at transistor gates. Each side has an nfet pair
against ``vcm`` with a tail of one finger of the unit's tail. The node-side
drains go to avdd, and the ``vcm``-side drains of both pairs feed a pfet
diode of the steered size at ``cmo``. When the node's common mode rises, the
diode current falls, ``cmo`` rises and the steered part gives the node less
current. The diode has as many fingers as make every node's steered part a
whole number of fingers. No resistor touches a node.

The loss report
---------------

``doc/reports/rxlpf_ladder.txt`` is written by
``python -m hodgmcsizer ladder specs/rxlpf.toml``, and a test fails when the
committed copy differs from the one the stage writes. It gives the mapping,
the load cells, the predistortion with every node's loss, capacitance,
parasitics and plates at tt, the study of the fixed length, and every node's
capacitance, Gm and loss at every corner and crossing with the untrimmed
cutoff, gain at 100 kHz and attenuation at 4.5 MHz of the model.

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
and node 1 reaches a loss of about 9%.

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
uncrossed, and the check fails by 20.8 dB in ``tests/test_ladder.py``.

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
     - +1.44%
     - core stage
   * - the same, attenuation at 4.5 MHz
     - 0.5 dB
     - -0.35 dB
     - core stage
   * - ladder stage's f3db against the core's
     - 10%
     - +1.44%
     - ``tests/test_core.py``
   * - node 1 conductance against an AC run of the load cell and four units
     - 10%
     - 1.1%
     - ``tests/test_core.py``

The f3db of ngspice is found by linear interpolation in log frequency between
points 100 to a decade apart, which reads about 0.02% low on a Butterworth
curve.

rxlpf_core and its testbench
----------------------------

``rxlpf_core`` holds the eight units, seven ``rxlpf_gm`` and one
``rxlpf_gmt``, and the three load cells, each as repeated instances. Its ports
are ``inp``, ``inn``, the six node nets ``n1p`` to ``n3n``, ``vcm``, the bias
inputs ``vbn`` and ``vbp``, ``avdd`` and ``avss``. The replica that sets
``vbp`` is not built yet.

The core stage runs the project's own testbench at tt, ss and ff. It drives
the input about ``vcm``, puts each node side's fixed capacitance at C0 as the
plates above (no trim yet), loads each output with 0.5 pF, and feeds the
tails and the fixed loads from a testbench bias reference: an ideal current
into a diode of the tail's fingers and an ideal current out of a pfet diode of
one fixed finger, both at the values the ladder stage gives for that corner.
These ideal sources belong to the testbench only. The results from
``python3 -m hodgmcsizer core specs/rxlpf.toml`` are:

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 20 20

   * - corner
     - f3db (MHz)
     - gain at 100 kHz (dB)
     - attenuation at 4.5 MHz (dB)
     - idd (uA)
   * - tt
     - 1.5207
     - +0.011
     - 28.28
     - 111.5
   * - ss
     - 1.1742
     - -0.097
     - 34.78
     - 106.5
   * - ff
     - 2.0307
     - +0.067
     - 20.92
     - 111.1

The untrimmed cutoff lies outside 1.35 to 1.65 MHz at ss and ff, as DR-1 in
``doc/design_review.rst`` expects. The passive spread of the kit moves it
further than the specification allows, and only the trim can bring it back.
The model predicts 1.1578 and 1.9988 MHz there, 1.4% and 1.6% under the core,
and the tests hold the two within 3% at both corners. ``idd`` counts the core
and the testbench's pfet diode, and it agrees with a count of the units'
and amplifiers' currents within 0.02% at tt.

What is not built
-----------------

The replica that sets ``vbp``, the tails at L of at least 4 um, the loop-break
bench of each node's common-mode loop, the node losses measured at every
corner, and the layouts of the load cells and the core are not built. Each
stands in ``signoff/pending``. A hand estimate from the tt tables puts the
common-mode loop of nodes 2 and 3 under the 750 kHz that the architecture asks
for at trim code 7, so the amplifier will change when its loop is measured.

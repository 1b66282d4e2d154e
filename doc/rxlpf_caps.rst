Capacitor array rxlpf_caps
==========================

``rxlpf_caps`` holds the grounded node capacitors of both sides of the three
ladder nodes and the 3-bit cutoff trim. Each node side has a fixed part of
large cap_mim_m3_1 plates and three binary-weighted switched groups of one,
two and four units. A unit's top plate sits on the node and its bottom plate
goes to ``avss`` through its own nfet_01v8_lvt switch, whose gate is the trim
bit. All three nodes share the code, and every code step adds the same share
of each node's nominal capacitance, so the nodes keep their ratios and the
code moves the cutoff without changing the response's shape.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - n1p, n1n, n2p, n2n, n3p, n3n
     - inout
     - the six node nets of ``rxlpf_core``; ``n3p`` and ``n3n`` are the outputs
       of ``rxlpf``
   * - trim0, trim1, trim2
     - input
     - trim code, avdd logic levels; bit b switches 2^b units of every side
   * - avss
     - supply
     - bottom plates of the fixed parts, sources of the switches

Span and steps
--------------

The trim spans 0.75 to 1.30 of C0 in eight codes, where C0 is a side's whole
capacitance in the ladder record at tt: its plates, the gates and drains of
the units and the load cell on the node, the wiring estimate and, at node 3,
the 0.5 pF output load. The step is 0.55 C0 / 7, about 0.079 C0. Code 0 must
give exactly 0.75 C0 with the parasitics counted, so the fixed part of a side
is

.. math::

   C_{fixed} = 0.75\, C_0 - C_{par} - 7\, \frac{C_u C_{off}}{C_u + C_{off}},

where C_par is the side's parasitic and the last term is the seven units
whose switches are open, each in series with its switch's drain capacitance
C_off. The unit C_u is the square whose closed switch adds one step,
C_u minus its open share. At node 3 the output load is part of C_par, so it
comes out of the fixed part only and the switched units stay the size that
the node's own C0 asks for. The bottom-plate parasitics of the drawn array
are not in the schematic. They add to the open share after extraction, where
the tool re-centres the fixed part from the extracted cutoffs (pending as
``hodgmcsizer:trim``).

The switch is the device that the tables stage measures (w 2 / l 0.15 um):
603 ohm and 1.05 fF at tt, 906 ohm at ss. One switch a unit puts the unit's
zero far above 50 MHz at ss.

Sizes
-----

The netlist stage writes the cell from ``templates/rxlpf_caps.spice.j2`` with
the sizes that ``hodgmcsizer/cells/caps.py`` computes from the ladder record
and the tables stage's MIM figures at tt. The figures below are from
``python -m hodgmcsizer netlist specs/rxlpf.toml`` of this revision.

.. list-table::
   :header-rows: 1

   * - node
     - C0 (fF)
     - parasitic (fF)
     - fixed plates (um)
     - unit (um, fF)
     - zero at ss (MHz)
   * - 1
     - 3897.3
     - 287.7
     - 2 x 25.48
     - 12.24, 307.0
     - 506
   * - 2
     - 8091.7
     - 229.3
     - 4 x 26.85
     - 17.69, 636.5
     - 245
   * - 3
     - 4055.3
     - 726.0
     - 2 x 23.87
     - 12.49, 319.5
     - 486

By this count every node gives 0.7499 to 0.7500 C0 at code 0 and 1.2995 to
1.2997 C0 at code 7, and the six sides hold 21.6 pF of array at code 0 and
39.2 pF at code 7.

Checks
------

``tests/test_caps.py`` holds every node's capacitance at all eight codes to
the span within 0.1% of C0, every zero above 50 MHz at ss, and the zero of a
10.5 um unit to a hand calculation. It also measures the built cell in
ngspice at tt, from the AC current into each of the six nets at 1 MHz with
the trim sources at code 0 and code 7. Every side agrees with the count of
units within 0.1% (node 1, for example, 2634.9 fF counted against 2632.8 fF
measured at code 0, and 4776.8 against 4776.8 fF at code 7). A parasitic larger than 0.75 C0, or a step that needs
a unit beyond the generator's 30 um, stops the netlist stage with a message.

What is not built
-----------------

The array has no layout yet. The architecture draws all six sides as one
common-centroid array with a ring of dummy units over the transistor rows,
which stands in ``signoff/pending`` as ``hodgmcsizer:caparray`` with
``hodgmcsizer:layout:rxlpf_caps``.

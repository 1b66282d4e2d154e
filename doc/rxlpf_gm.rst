rxlpf_gm: unit transconductor
=============================

``rxlpf_gm`` is the unit transconductor of ``rxlpf``. It is an nfet_01v8_lvt
differential pair with two split tail current sources and a degeneration
resistor between the two sources. The tails carry no DC current through the
resistor, so the degeneration costs no headroom, and the short-circuit
transconductance of one side is

.. math::

   G_m = \frac{g_m}{2 + n\,g_m R}, \qquad n = 1 + g_{mb}/g_m .

The body term appears because the pair's sources move with the signal. The
cell sinks current from its outputs and owns no load. Every filter node of
``rxlpf`` is driven by repeated instances of this cell, so the gain and the
pole positions depend on ratios of identical cells, with one exception. The
termination of the last node is ``rxlpf_gmt``, the same cell with a longer
degeneration string, whose Gm is the share of the unit's that the ladder
stage's predistortion asks for (0.8715 at tt, see ``doc/ladder.rst``). Its
pair, tails and layout are those of ``rxlpf_gm``, and signoff holds it to DRC,
LVS and extraction as a cell of its own.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - inp, inn
     - input
     - differential input, gates of M1 (inp) and M2 (inn)
   * - outp, outn
     - output
     - drains of M2 and M1. A rise of inp - inn lowers the current that the
       cell sinks from outp, so the current into the outp node rises by
       Gm (inp - inn)
   * - vbn
     - input
     - gate of both tails, from a diode-connected nfet of the bias mirror
   * - avss
     - supply
     - sources of the tails, substrate taps of the cell's p+ ring, and the
       body of every device

Circuit
-------

.. list-table::
   :header-rows: 1

   * - instances
     - device
     - connection
   * - XM1a, XM1b
     - nfet_01v8_lvt, one finger each
     - outn, inp, sa, avss
   * - XM2a, XM2b
     - nfet_01v8_lvt, one finger each
     - outp, inn, sb, avss
   * - XT1a, XT1b
     - nfet_01v8_lvt, one finger each
     - sa, vbn, avss, avss
   * - XT2a, XT2b
     - nfet_01v8_lvt, one finger each
     - sb, vbn, avss, avss
   * - XR1, XR2, XR5, XR6
     - res_high_po_0p69
     - series string from sa to sb
   * - XR3, XR4
     - res_xhigh_po_1p41
     - centre of the same string

The degeneration string is the series pair of the bias resistor. Its
res_high_po to res_xhigh_po ratio is 2.47 / 0.51 = 4.84, which cancels the
model cards' tc1 on silicon. The kit's ngspice model of res_xhigh_po applies no
temperature coefficient, so in simulation the string drifts at the
res_high_po share of +0.51e-3/K. The string is split symmetrically (two
res_high_po bars, two res_xhigh_po bars, two res_high_po bars) so that both
ends land on the same side of the resistor row.

Every size is a field of ``GmSizes`` in ``hodgmcsizer/cells/gm.py``. The
stages read them from ``build/rxlpf/sizing.json``, which the sizing stage
writes from the gm/ID tables (``doc/tables.rst``).

.. list-table:: Sizes from the sizing stage
   :header-rows: 1

   * - devices
     - size
   * - XM1a, XM1b, XM2a, XM2b
     - w 4 um, l 2 um
   * - XT1a, XT1b, XT2a, XT2b
     - w 8 um, l 4 um
   * - XR1, XR2, XR5, XR6
     - l 11.37 um
   * - XR3, XR4
     - l 1.61 um

The tails' length is ``tail_l`` in the ``[unit]`` section of
``specs/rxlpf.toml``. At 4 um and the table width closest to the target
gm/ID of 18 (8 um), the sizing report puts the tails at gm/ID 14.38 and the
whole string at 28.38 kOhm (gm R 2.80, for the target of 2.75 that the
stage's HD3 search chose).

Hand calculation
----------------

A hand calculation in ``hodgmcsizer/firstcut.py`` sizes the same cell from six
numbers read off single ngspice runs of the kit's tt models, and the tests
hold the sizing stage's current, gm and resistance within 10% of the same
calculation at the gm/ID and gm R targets that the stage chose. The
decks are in ``doc/handcalc/``, and they load the models from
``$PDK_ROOT/sky130A``, which ngspice expands from the environment.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - deck
   * - ID/W of nfet_01v8_lvt at gm/ID 14, L 1 um, VDS 0.6 V, VSB 0.15 V
     - 2.10 uA/um
     - ``pair_density.sp``
   * - gmb/gm at the same point
     - 0.162
     - ``pair_density.sp``
   * - ID/W of nfet_01v8_lvt at gm/ID 18, L 2 um, VDS 0.15 V
     - 0.393 uA/um
     - ``pair_density.sp``
   * - res_high_po_0p69, per um and for both contacts
     - 471 ohm/um and 526 ohm
     - ``resistors.sp``
   * - res_xhigh_po_1p41, per um
     - 1482 ohm/um
     - ``resistors.sp``

The test ``tests/test_handcalc.py`` runs both decks and holds the constants
of ``firstcut.py`` within 1% of what they print.

Note that gm in ``pair_density.sp`` is the model's own gm. The ngspice
``deriv`` of the drain current against the swept gate voltage returned a
complex vector in that run and gave gm/ID about 15% high, so it is not used.

The calculation starts from node 1 of the ladder, where C1 = g1 Gm / wc. With
a differential node capacitance of 2 pF and fc = 1.5 MHz, one unit needs
Gm = 18.85 uS. The steps are:

.. list-table::
   :header-rows: 1

   * - step
     - result
   * - gm = Gm (2 + n gm R) with gm R = 2 and n = 1.162
     - 81.5 uS
   * - ID = gm / 14
     - 5.82 uA a side
   * - R = 2 / gm
     - 24.5 kOhm, of which 20.3 kOhm res_high_po and 4.2 kOhm res_xhigh_po
   * - pair W = ID / 2.10 uA/um
     - 2.77 um, drawn as 2 x 1.4 um, L = 1 um
   * - tail W = ID / 0.393 uA/um
     - 14.8 um, drawn as 2 x 7.4 um, L = 2 um
   * - res_high_po bars, 4 in series
     - l = 9.68 um
   * - res_xhigh_po bars, 2 in series
     - l = 1.42 um

``python3 -m hodgmcsizer firstcut`` prints these steps and writes them to
``build/rxlpf/handcalc.txt``. The hand calculation's own sizes differ from the
sizing stage's, because the stage draws only table widths and lengths (4 / 2 um
pair units, chosen for the unit's output conductance, and 8 / 4 um tail
fingers), sets the tail reference for the tails' real VDS, and sizes for the
gm R target of 2.75 that its HD3 search chose instead of the 2 above.

Operating point at tt
---------------------

The bench ``hodgmcsizer/templates/gm_bench.sp.j2`` holds both inputs and both
outputs at a common mode of 0.8 V, feeds the tails from a 1:1 diode-connected
reference driven by the sizing stage's tail reference of 6.788 uA (vbn
0.533 V in ``doc/reports/rxlpf_sizing.txt``), and sweeps the differential
input over +/-2 mV to find Gm. The same bench runs on the
schematic and on the netlist that ``signoff extract`` writes from the layout.
The table below is ``build/rxlpf/gm_op.txt``, printed by ``make rxlpf``
(stage ``python3 -m hodgmcsizer op``) on this revision's sizes, with
ngspice 45 and the kit's tt section at 27 C. The sizing stage's column is
from ``doc/reports/rxlpf_sizing.txt``.

.. list-table::
   :header-rows: 1

   * - figure
     - sizing stage
     - schematic
     - extracted
   * - pair gm
     - 98.75 uS
     - 98.91 uS
     -
   * - pair gmb
     - 16.79 uS
     - 16.81 uS
     -
   * - pair ID
     - 6.589 uA
     - 6.590 uA
     -
   * - pair gm/ID
     - 14.99 /V
     - 15.01 /V
     -
   * - pair Vgs
     - 0.592 V
     - 0.592 V
     -
   * - tail VDS
     - 0.208 V
     - 0.208 V
     - 0.208 V
   * - unit Gm
     - 18.85 uS
     - 18.85 uS
     - 18.85 uS

The same stage also runs the DC transfer and the noise of the schematic and
compares them with the sizing stage's HD3 and noise (``doc/tables.rst``). The
tests in ``tests/test_gm_op.py`` hold the first cut's own operating point to
the hand calculation, and the extracted Gm to the schematic Gm within 2%, in
every CI run.

Layout
------

``hodgmcsizer/cells/gm.py`` places the devices, and
``hodgmcsizer/layout/magic.py`` writes a Magic Tcl script from
``hodgmcsizer/templates/layout.tcl.j2``. Every device is drawn by the
kit's Magic generators (``sky130::sky130_fd_pr__nfet_01v8_lvt`` and the two
poly resistors) with their own guard rings turned off. The script wires them,
labels the ports and writes ``build/rxlpf/rxlpf_gm.gds``.

The cell is symmetric about its vertical axis. From top to bottom it
contains:

* the inp and inn buses on met2,
* the pair row, in the order dummy, M1, M2, M2, M1, dummy, so that each side's
  centroid lies on the axis and both outer units see a dummy neighbour,
* a channel of met2 buses (outn, outp, sa, sb, avss) that the met1 stubs of
  the pair, the tails and the resistor ends reach with a via each,
* the bottom row with tail 1 on the left, the resistor string in the middle
  and tail 2 on the right,
* the vbn bus on met2, which each tail's gate pads reach through a met1 drop
  0.64 um wide (two wire widths) from the middle of the first pad,
* a p+ substrate ring on li and met1, tied to avss, around the whole cell.

Dummies have gate, source and drain on avss, and the sign-off LVS drops them.
The drop to the vbn bus is kept narrow because a drop as wide as the gate
pad of a 4 um tail is large metal1, which breaks the spacing of rule
met1.3ab. The layout writer refuses a drawing in which two nets' met1 or met2
come closer than 0.14 um, before Magic runs. The cell carries no deep n-well
of its own, because the whole of ``rxlpf`` sits in one deep n-well at the top
level.

Sign-off
--------

``signoff run signoff/rxlpf.toml`` holds ``rxlpf_gm`` and ``rxlpf_gmt`` to
DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic extraction
and netgen) and extraction. In the run of this revision both cells passed
all three. ``rxlpf_gm`` measured 922.16 um2 with 51.5 fF of extracted wiring
capacitance and ``rxlpf_gmt`` 1018.45 um2 with 52.1 fF, and LVS matched
14 devices and 6 ports of each in the configured port order.

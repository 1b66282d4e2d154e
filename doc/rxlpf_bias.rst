Bias cell rxlpf_bias
====================

``rxlpf_bias`` sets every tail current of ``rxlpf`` and makes its common-mode
level ``vcm``. A constant-gm beta multiplier with a start-up circuit gives a
current whose transconductance, in a device at the pair's density and length,
follows 1/R. A pfet mirror carries that current into the bias-mirror
reference device, whose gate is the line ``vbn`` of every tail in the units,
the load cells' amplifiers and the replica. A replica of the input device on
a tail copy, with an offset string, makes ``vcm``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vbn
     - output
     - gate line of every tail, from the bias-mirror reference device
   * - vcm
     - output
     - common-mode level, drives gates only, with a MIM decoupling capacitor
   * - avdd
     - supply
     - 1.2 V analog supply
   * - avss
     - supply
     - analog ground

Circuit
-------

The multiplier's diode ``XM1`` is one side of the unit's pair (2 fingers of
w 4 / l 2 um), so every device at that density and length has the pair's
transconductance. Its ratioed device ``XM2`` has eight times the width and
stands on a resistor string of the degeneration's kind: four res_high_po and
two res_xhigh_po bars in the unit's order and proportion. A pfet mirror
(w 8 / l 8 um, 8 fingers a branch) closes the loop. Its length sets how far
the multiplier's current, and with it ``vbn`` and ``vcm``, follows ``avdd``
(see Supply rejection). The loop holds
gm R of the diode at about 1.34 (1.344 from the tables at tt in the bias
stage), so the pair's gm times the degeneration string, and with it the
unit's Gm times R, holds over the corners, and the cutoff follows 1/(RC).

The mirror's third branch feeds the bias-mirror reference device ``XB``, a
diode of the tail's two fingers (w 8 / l 4 um), whose gate is ``vbn``. Every
tail current of the block is mirrored from this one device, so tails and the
fixed loads, which the replica makes follow the tails, scale together when the
reference changes. No branch needs an nfet VGS and a pfet VSG in series: the
diode's branch stacks a pfet at its VSD on the nfet diode, and the ratioed
branch stacks the pfet diode on the nfet at its VDS and the string's drop.

The start-up circuit senses the multiplier through one threshold. A chain of
four long pfets (w 1 / l 8 um, gates at ``avss``) pulls the net ``x`` up, and
the sense device ``XS`` (gate on the diode's net ``ng``) pulls it down once
the multiplier conducts. While ``x`` is high, the injector ``XI`` pulls the
pfet gate line down and starts the loop. In operation ``x`` sits within a few
millivolts of ground and the injector carries no current; the pull-up draws
0.2 to 0.7 uA.

``vcm`` is the top of the replica. A fourth mirror branch feeds the offset
string (the degeneration's kind again), under it a pair device
(2 fingers of w 4 / l 2 um) as a diode, and under that a tail copy of three
tail fingers with its gate on ``vbn``. The copy can carry 1.5 times the
current that reaches it, so it sits at its knee, a few tens of millivolts of
VDS that follow the tail's own. ``vcm`` is therefore the pair's VGS with its
body effect at the pair's current density, plus the tail's VDS, plus the
string's drop. That drop is the multiplier's current times R, which follows
1/(gm/ID) of the multiplier's diode, so it moves from 0.76 to 1.22 of its tt
value over the corners and crossings of the bias stage's run. A 30 um
cap_mim_m3_1 plate decouples ``vcm`` to ``avss``.

Sizing
------

The bias stage (``python -m hodgmcsizer bias specs/rxlpf.toml``, in
``hodgmcsizer/cells/bias.py``) sizes the cell after the ladder stage. Its
fixed choices are in the ``[bias]`` section of ``specs/rxlpf.toml``.

1. It sizes the multiplier from the gm/ID tables at tt. The diode's VGS is
   where a finger reaches the pair's gm, the ratioed device's VGS is where
   its fingers carry the same current with the string's drop as VSB, and the
   string is the drop over the current. The string's bars are the unit's
   bars scaled to that resistance.
2. It runs the cell alone in ngspice at every corner and crossing, and
   models ``vcm`` at each as the run's value less the offset's drop, plus a
   drop of the replica's feed current times the offset string at that
   corner's resistor ratio.
3. It takes the offset string whose least distance from ``vcm`` to an edge
   of any node's window, with that node's peak swing, is greatest over every
   corner and crossing, and runs again. The third run is the one reported.

The report (``doc/reports/rxlpf_bias.txt``, a copy of
``build/rxlpf/bias_report.txt``) prints the multiplier current, ``vbn``,
``vcm``, its distance to both edges of every node's window and its output
resistance at every corner and crossing, and the block's predicted supply
current. In the run of this revision:

.. list-table::
   :header-rows: 1

   * - corner
     - Iref (uA)
     - vbn (V)
     - vcm (V)
     - node 1 window distance (mV, low / high)
     - Rout (kOhm)
     - predicted supply (uA)
   * - tt
     - 6.778
     - 0.533
     - 0.781
     - +17.7 / +123.9
     - 48.1
     - 192.1
   * - ss
     - 6.519
     - 0.523
     - 0.798
     - +31.1 / +46.8
     - 54.5
     - 184.6
   * - ff
     - 6.924
     - 0.549
     - 0.763
     - +7.2 / +201.4
     - 40.8
     - 196.4
   * - ss_cold
     - 4.820
     - 0.568
     - 0.766
     - -4.5 / +78.1
     - 53.3
     - 136.6
   * - ff_hot
     - 9.196
     - 0.511
     - 0.804
     - +31.0 / +40.6
     - 41.2
     - 260.4
   * - ss_rclow
     - 9.420
     - 0.553
     - 0.849
     - +22.9 / -4.1
     - 39.4
     - 266.6
   * - ff_rchigh
     - 4.903
     - 0.530
     - 0.731
     - +5.9 / +233.6
     - 53.5
     - 139.3

The tables give 6.784 uA for the multiplier at tt and ngspice 6.778 uA. The
offset string has bars of l 9.19 and 1.3 um, and the drop model of the second
pass predicts the third run's ``vcm`` within 0.19 mV at every corner and
crossing. No string keeps ``vcm`` inside node 1's window everywhere: the
window at ss_rclow is 18.8 mV wide and lies high, while at ss_cold the
offset's drop is smallest. The best string leaves ``vcm`` 4.5 mV under node
1's lowest edge at ss_cold and 4.1 mV over its highest edge at ss_rclow, and
inside every window of nodes 2 and 3. The window is the
sizing stage's guide, and the hd3 bench decides. At both crossings HD3 holds
6 dB inside its row, -47.3 dBc at ss_cold and -50.7 dBc at ss_rclow
(``doc/reports/rxlpf_crossings.txt``).

Checks
------

``tests/test_bias.py`` holds the offset choice to a hand-solved case of two
crossing edges and to either order of the corners, a ``vcm`` just past each
window edge to the report's flag, the multiplier's current from the tables to
the ngspice run within 3%, the drop model's ``vcm`` to the run within 3 mV, the output
resistance of ``vcm`` to the sum of the string, the pair device's 1/gm and the
tail copy's resistance within 15%, and the injector to no current at every
corner. ``tests/test_block.py`` runs the supply bench at tt and finds
``vcm`` in the whole block within 5 mV of the cell alone, and the block's
current within 10% of the prediction (191.86 uA against 192.08 uA in the
clean-clone run of this revision).

Start-up
--------

``benches/startup.sp`` ramps ``avdd`` from 0 in 10 us and in 10 ms, and lets
it dip to 0 V for 50 us and come back in 10 us. ``benches/startup_forced.sp``
starts at full supply from the multiplier held in its zero-current state:
its ``.ic`` holds the pfet gate line at ``avdd`` and the diode's net and
``vbn`` at ground for the initial operating point, and the transient lets
them go. Both decks write ``avdd`` and the multiplier's drop ``v(rs)``, which
is its current times R, and the post step ``hodgmcsizer/benches/startup.py``
prints for each case the reference current at the end over its operating
point (``*_end``) and the time from ``avdd`` reaching 1.14 V until it stays
within 2% of that point (``*_settle_us``, zero where it settles before
``avdd`` gets there).

Each case also judges the whole block at its end. The decks keep ``vcm`` of
their own operating point, and each case writes ``vcm`` and the six node nets
to ``startup_CASE_nodes.txt``. The post step prints ``*_vcm_end``, ``vcm`` at
the end over its operating-point value, and ``*_cm_mv``, the common mode of a
node pair less ``vcm`` at the end, taken from the pair with the largest error
and signed. Both decks also carry the filter benches' starting guesses and
their check of the state after the ``op`` (see ``doc/rxlpf_benches.rst``).
The rows ``start_*`` of ``signoff/rxlpf.toml`` hold every case to these limits
at tt, ss and ff:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - rows
     - figure
     - limit
   * - ``start_fast``, ``start_slow``, ``start_dip``, ``start_forced``
     - ``*_end``
     - 0.95 to 1.05
   * - ``start_*_settle``
     - ``*_settle_us``
     - at most 200 us
   * - ``start_*_vcm``
     - ``*_vcm_end``
     - 0.98 to 1.02
   * - ``start_*_cm``
     - ``*_cm_mv``
     - -20 to 20 mV

``make crossings`` runs both decks at every corner and crossing
(``doc/reports/rxlpf_crossings.txt``). Its run of this revision ended every
case with the reference current within 0.0001 of its operating point,
``vcm`` at 1.0000 of its own, and every node pair's common mode between
-0.37 and -0.21 mV from ``vcm``. The forced case starts from the zero-current
state with the guesses in place, and its settling times are these:

.. list-table::
   :header-rows: 1

   * - corner
     - forced (us)
   * - tt
     - 0.996
   * - ss
     - 0.916
   * - ff
     - 0.785
   * - ss_cold
     - 0.889
   * - ff_hot
     - 0.533
   * - ss_rclow
     - 0.432
   * - ff_rchigh
     - 0.865

The ramps and the dip settle before ``avdd`` reaches 1.14 V at every corner
and crossing (0 us). With the earlier mirror (l 2 um), the reference in the
10 ms ramp at ff and ff_rchigh still moved by more than 2% while ``avdd`` rose
from 1.14 V to 1.26 V and settled 90 and 110 us after the crossing, and the
forced case settled in 0.04 to 0.10 us. The longer mirror makes the current
follow ``avdd`` less and start more slowly. The fast cases run with steps of at most
0.1 us: with 1 us steps, ngspice left the resistor strings' inner nodes at
tens of volts in the 10 us ramp at ss_cold and the dip at ff_hot, a solution
that no circuit reaches, and the post step refuses a reference outside the
supply's range so that such a run fails rather than passes.

Without its start-up circuit, a run of the cell alone stayed in the
zero-current state from the forced start at tt and did not start from the
10 us ramp at ss_cold, so the forced case does test the start-up circuit.

Supply rejection
----------------

Without mismatch the two sides of the block are equal, and the gain from
``avdd`` to the differential output is zero. With mismatch, a supply move
becomes a differential current in three ways: through ``vbn``, which sets
every tail; through ``vcm``, which sets the node common mode, the amplifiers'
reference and the input common mode; and directly, through the loads, whose
sources sit on ``avdd`` and whose gate lines follow it. The multiplier's and
the mirror's output conductance make ``vbn`` and ``vcm`` follow ``avdd``, and
the psrr row is judged at the least rejection from 10 Hz to 1 MHz, which lies
at 1 MHz in every sample taken apart here.

The supply path study (``python -m hodgmcsizer supplypath specs/rxlpf.toml``,
in ``hodgmcsizer/benches/supply_path.py``, which ``make crossings`` runs last)
measures each share. It runs the psrr bench on ngspice's seeds 1 to 30 at ss,
ss_rclow and ff_hot, and at the least sample of each runs a study deck, never
a signed-off cell. The deck wires ``rxlpf_core``, ``rxlpf_bias`` and
``rxlpf_caps`` as ``rxlpf`` does, in the same order, so that a seed draws the
same mismatch as in the benches, and brings the core's ``vbn`` and ``vcm`` out
through links of 1 mOhm. After the psrr bench's own trim search it takes the
supply gain four times: as the block has it, with ``vbn`` held at its
operating value by an ideal source in place of its link, with ``vcm`` held as
well, and with ``vcm`` held alone. The part through a line is the gain less
the gain with that line held, and the direct part is the gain with both held.
A share is a part's projection on the whole gain, so the three add up to one
where the parts close. ``tests/test_supply_path.py`` runs the study and the
psrr bench at ss_rclow with seed 10 and holds the study's whole gain to the
bench's at 10 Hz and 1 MHz within 0.1% (6.2328e-3 and 7.9087e-3 in both), and
checks the shares on hand cases.

The parts close within 0.1% at 10 Hz. At 1 MHz they leave 6 to 26% of the
whole, because a held line also loses what the core feeds back into it
(the replica's resistor current into ``vcm`` and the gate capacitance on
``vbn``). The first table was taken with the study deck of this revision on the
netlists of the multiplier with its earlier mirror (w 8 / l 2 um, 2 fingers a
branch), at seed 10, the least sample of each of these corners in the psrr
bench then. The second is ``doc/reports/rxlpf_supply_path.txt``.

.. list-table:: Earlier mirror (l 2 um), seed 10
   :header-rows: 1

   * - corner
     - point
     - supply gain
     - PSRR (dB)
     - vbn share
     - vcm share
     - direct share
   * - ss
     - 10 Hz
     - 3.793e-3
     - 48.18
     - +0.177
     - -0.040
     - +0.863
   * - ss
     - 1 MHz
     - 6.904e-3
     - 42.47
     - +0.174
     - +0.328
     - +0.317
   * - ss_rclow
     - 10 Hz
     - 7.898e-3
     - 41.16
     - +0.056
     - -0.211
     - +1.154
   * - ss_rclow
     - 1 MHz
     - 1.373e-2
     - 35.80
     - +0.152
     - +0.354
     - +0.479
   * - ff_hot
     - 10 Hz
     - 5.458e-3
     - 44.72
     - +0.079
     - -0.136
     - +1.058
   * - ff_hot
     - 1 MHz
     - 9.427e-3
     - 39.47
     - +0.152
     - +0.360
     - +0.433

.. list-table:: Mirror of this revision (l 8 um), least sample of each corner (seed 10)
   :header-rows: 1

   * - corner
     - point
     - supply gain
     - PSRR (dB)
     - vbn share
     - vcm share
     - direct share
   * - ss
     - 10 Hz
     - 2.583e-3
     - 51.62
     - +0.157
     - +0.003
     - +0.839
   * - ss
     - 1 MHz
     - 3.012e-3
     - 49.77
     - +0.069
     - +0.314
     - +0.424
   * - ss_rclow
     - 10 Hz
     - 6.233e-3
     - 43.48
     - +0.048
     - -0.086
     - +1.038
   * - ss_rclow
     - 1 MHz
     - 7.909e-3
     - 40.89
     - +0.073
     - +0.307
     - +0.590
   * - ff_hot
     - 10 Hz
     - 3.821e-3
     - 48.03
     - +0.073
     - -0.035
     - +0.961
   * - ff_hot
     - 1 MHz
     - 4.600e-3
     - 45.94
     - +0.055
     - +0.329
     - +0.541

With the earlier mirror, ``vbn`` and ``vcm`` carried half of the gain at
1 MHz at every corner taken apart, and the least rejection lay there. The
multiplier's and mirror's pfets therefore went from l 2 um to l 8 um, with
8 fingers a branch so that each branch keeps its W/L of 8 and its headroom
(``[bias]`` in ``specs/rxlpf.toml``). The gain at 1 MHz fell by 2.3 times at
ss and 1.7 times at ss_rclow, and at ss it now lies near its DC value. What is
left is mostly the direct part, which holds the loads' own answer to
``avdd`` and which neither line carries.

The rejection stage predicts the supply gain at DC at tt from the mismatch of
the matched groups (see ``doc/rxlpf_benches.rst``, Supply gain from mismatch).
Its table in ``doc/reports/rxlpf_sizing.txt`` gives 5.62e-4 at DC, of which
the steered loads take 47% and the units' tails 38% of the power, against an
rms of 6.42e-4 of the psrr bench over ngspice's seeds 1 to 30 at tt in
``tests/test_rejection.py``.

The least PSRR over ngspice's seeds 1 to 30 (``make crossings``,
``doc/reports/rxlpf_crossings.txt``), before and after the change:

.. list-table::
   :header-rows: 1

   * - corner
     - earlier mirror (dB)
     - this revision (dB)
   * - tt
     - 47.97 (seed 10)
     - 55.81 (seed 10)
   * - ss
     - 42.47 (seed 10)
     - 49.77 (seed 10)
   * - ff
     - 50.03 (seed 10)
     - 57.21 (seed 10)
   * - ss_cold
     - two draws on another state
     - 52.71 (seed 10)
   * - ff_hot
     - 39.47 (seed 10)
     - 45.94 (seed 10)
   * - ss_rclow
     - 35.80 (seed 10)
     - 40.89 (seed 10)
   * - ff_rchigh
     - one draw on another state
     - 56.34 (seed 11)

Every sample now holds the 40 dB row, and every sample at tt, ss and ff holds
48 dB on the schematic, which leaves layout about a third of the 46 dB budget's
supply gain at ss (4.64e-3 at 1 MHz against the schematic's 3.01e-3). One
sample at ff_hot and five at ss_rclow lie under 46 dB. The draw at ss_rclow
with ngspice's seed 91024, which read 39.81 dB on the earlier mirror, reads
42.27 dB. The crossings short of 46 dB stand in ``signoff/pending`` as
``hodgmcsizer:crossings``, with these attempts. Each ran on scratch copies of
the built netlists, none of which is kept in the repository, as a single-code
psrr deck with seed 10, at code 7 at ss_rclow (the psrr bench's code there)
and code 0 at ss (the bench picks code 1 with this draw, where it reads 42.47
and 49.77 dB before and after the change):

.. list-table::
   :header-rows: 1

   * - attempt
     - ss_rclow (dB)
     - ss (dB)
     - verdict
   * - earlier mirror (l 2 um)
     - 35.80
     - 43.04
     - the starting point
   * - mirror at l 4 um
     - 37.29
     - 45.28
     - less than l 8 um
   * - mirror at l 8 um
     - 40.89
     - 48.73
     - taken
   * - steered loads at l 4 um, twice as wide, with the earlier mirror
     - 39.58
     - 47.36
     - loop margin 55.0 deg at ff_hot, node 2, on the mirror at l 8 um
   * - steered loads twice as wide
     - 33.50
     - 42.17
     - worse
   * - sense pairs at l 4 um, twice as wide, on the mirror at l 8 um
     - 40.52
     - not run
     - no gain
   * - loop target 1.8 MHz, on the mirror at l 8 um
     - 40.97
     - 50.32
     - 0.1 dB, with the loop margin down to 60.8 deg at ff_hot

At ss_rclow the block runs at 1.14 V with ``vcm`` 0.85 V, so its loads have
0.29 V of VSD and the largest output conductance of any corner. The direct
part there is the mismatch of the loads' answer to ``avdd``, which the
steered loads' mismatch and the loops' modest DC gain turn into a
differential current. Lengthening the steered loads lowers it, but their gate
capacitance then sits on the loops' second pole, which R3-1 keeps out of the
loop for the 60 deg row.

Layout
------

``hodgmcsizer/cells/bias_layout.py`` places the cell from the sizes in
``build/rxlpf/bias.json``, and ``python -m hodgmcsizer layout specs/rxlpf.toml``
writes its Magic Tcl script and ``build/rxlpf/rxlpf_bias.gds`` beside those of
the units. Every transistor and resistor comes from the kit's generators, one
generator device for each schematic instance, and the decoupling capacitor
``XC`` from ``sky130::sky130_fd_pr__cap_mim_m3_1``. The rows are built with
``hodgmcsizer/layout/rows.py``.

The cell keeps the port convention of the cells that the core and the top
place. Its axis is x = 0 and its bottom edge y = 0. The ports ``vbn``,
``vcm``, ``avdd`` and ``avss`` are met2 buses in that order just above the
ring's bottom side, and each runs across the whole cell to the outer edges
of the p+ tap ring. From the bottom up the cell holds these parts.

* The multiplier row has the diode ``XM1`` and the ratioed ``XM2`` in common
  centroid, with a dummy at each end. The start-up sense device ``XS`` and
  the injector ``XI`` stand beyond the dummies.
* The reference row has ``XB`` and the tail copies ``XK`` interdigitated as
  K B K B K, with a dummy at each end and the replica's pair devices ``XQ``
  beyond them. The two resistor strings stand to its left, and their ends
  reach its met2 buses.
* The start-up row holds the four pull-ups in series, at the right near the
  trunks of ``avdd`` and ``x``.
* Four mirror rows hold ``XP1`` to ``XP4``, two fingers of each in every row
  and a dummy at each end. Each row is mirrored about the axis, and the order
  of the four outputs in the half row turns by one place from row to row, so
  that every output takes every place once and its centroid lies at the
  block's centre.

Met1 trunks beside the rows join each net's buses. ``vcm``, ``vbn``, ``rs``
and ``rg`` run on the left, ``avdd``, ``pg``, ``ng`` and ``x`` on the right.
A diode's drain bus and gate bus lie apart in its row and meet only at the
trunk. Every avss bus reaches the tap ring with a via on both sides. The MIM
lies over the two nfet rows with its cap centred on the axis. A met3 apron
joins its bottom plate to the ``avss`` port through a row of via2, and a met4
lead takes its top plate to the left, down through a met3 pad to the ``vcm``
port. Nothing else in the cell uses met3 or met4.

The benches read or force ``rs``, ``pg`` and ``ng`` inside the cell by name,
so each carries a label on its met2 bus in the multiplier row that names the
net and makes no port. ``vbn`` and ``vcm`` are ports.

``signoff run signoff/rxlpf.toml --only drc,lvs,pex`` passes on the cell in
the run of this revision. DRC finds no violation, LVS matches 76 devices and
4 ports in the configured order (the 12 dummies are dropped), and the
extraction gives 1299 fF of wiring capacitance. The cell measures 100.67 um
by 91.38 um, 9199.2 um2. ``tests/test_bias_layout.py`` checks that the
drawing holds every schematic device once, the common-centroid orders of the
three matched rows, each port labelled once on a met2 bus that reaches both
edges of the cell with nothing else on met2 there, the labels of the named
nets, and the wire spacing. Its Magic run checks the port and name labels in
the saved cell.

What is not built
-----------------

The cell's layout passes DRC, LVS and extraction, but no bench has run on
its extracted netlist yet, so its rows hold on the schematic. The reference
current of the start-up bench is read as the multiplier's drop, a voltage
that the extracted netlist keeps. The settling of ``vbn``, which carries the
gates of every tail, is not a figure of the bench.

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
6 dB inside its row, -46.7 dBc at ss_cold and -50.7 dBc at ss_rclow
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
current within 10% of the prediction (192.46 uA against 192.49 uA).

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

``signoff sim`` of both decks at tt on the schematic gave 1.00003 for
``vcm_end`` in every case, and -0.236 mV (fast and dip) and -0.237 mV (slow
and forced) for ``cm_mv``. The forced case still starts from the
zero-current state with the guesses in place: its reference drop is 0.25 uV at
the start of the transient, and it settles in 0.097 us, as in the last run of
``make crossings``.

``make crossings`` runs both decks at every corner and crossing
(``doc/reports/rxlpf_crossings.txt``). Its last run, before the end-state
figures existed, ended every case at 1.0000 of its operating point, with these
settling times:

.. list-table::
   :header-rows: 1

   * - corner
     - 10 us ramp (us)
     - 10 ms ramp (us)
     - dip (us)
     - forced (us)
   * - tt
     - 0
     - 0
     - 0
     - 0.097
   * - ss
     - 0
     - 0
     - 0
     - 0.102
   * - ff
     - 0.100
     - 90
     - 0.200
     - 0.088
   * - ss_cold
     - 0
     - 0
     - 0
     - 0.094
   * - ff_hot
     - 0
     - 0
     - 0
     - 0.079
   * - ss_rclow
     - 0
     - 0
     - 0
     - 0.041
   * - ff_rchigh
     - 0.100
     - 110
     - 0
     - 0.079

The multiplier settles within a fraction of a microsecond of its start, or
before ``avdd`` reaches 1.14 V. In the 10 ms ramp at ff and ff_rchigh, whose
supply is 1.26 V, the reference still moves by more than 2% while ``avdd``
rises from 1.14 V to its end, so it settles 90 and 110 us after the crossing,
to the 10 us step of that run. The fast cases run with steps of at most
0.1 us: with 1 us steps, ngspice left the resistor strings' inner nodes at
tens of volts in the 10 us ramp at ss_cold and the dip at ff_hot, a solution
that no circuit reaches, and the post step refuses a reference outside the
supply's range so that such a run fails rather than passes.

Without its start-up circuit, a run of the cell alone stayed in the
zero-current state from the forced start at tt and did not start from the
10 us ramp at ss_cold, so the forced case does test the start-up circuit.

What is not built
-----------------

The cell has no layout yet (``hodgmcsizer:layout:rxlpf_bias``), so its rows
hold on the schematic. The reference current of the start-up bench is read as
the multiplier's drop, a voltage that the extracted netlist keeps. The
settling of ``vbn``, which carries the gates of every tail, is not a figure of
the bench.

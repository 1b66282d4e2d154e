Benches of rxlpf
================

Every specification row of ``rxlpf`` is measured by a plain ngspice deck in
``benches/``. The benches stage writes each deck from a Jinja2 template in
``hodgmcsizer/templates/``, and a test holds every committed deck equal to a
fresh build, so you must copy a deck over after you change its template or the
design. ``signoff`` runs the committed decks at tt, ss and ff and over 30
mismatch samples, and supplies the models, the cells, the temperature and
``{vdd}``.

Every deck of the filter instantiates ``rxlpf`` whole, bias included. It drives
the input common mode from ``vcm`` through an ideal unity buffer, splits one
differential source into the two inputs by ideal halves (``ac`` keeps one
source a side), loads each output with the tool's 0.5 pF and drives the trim
pins from sources at ``{vdd}`` or 0. These are elements of the testbench, never
of a signed-off cell.

Trim search
-----------

Each deck that measures the filter first searches its trim code, from the
shared template ``trim_search.j2``. It sweeps the AC response from 10 kHz to
20 MHz at each of the eight codes, switching the code by ``alter`` on the trim
pins' sources inside one parse, so that the mismatch draw stays the same and no
code costs a re-parse. The -3 dB point of a code is taken against its gain at
100 kHz, and a code whose response does not fall that far keeps 1e12 Hz. The
code whose -3 dB point lies closest to 1.5 MHz is chosen and printed as
``code``, and the deck sets it before it measures. A run in which no code falls
3 dB prints no figure, so its row fails. The search's measures are listed under
``may_fail`` in ``signoff/rxlpf.toml``.

Operating point
---------------

Every filter deck sets ``.option noopiter gminsteps=0``, so that each
operating point ramps the sources from zero (source stepping) instead of
solving at full supply at once. With some mismatch draws, the direct solve
lands on states that no supply ramp reaches. At ff_rchigh with ngspice's
mismatch seed 2, ``vcm`` sat at 2.09 V with 377 uA of supply current, and at
tt with seed 11 two nodes sat 0.5 and 0.74 V below ``avss`` with 41 dB of
passband loss. A transient ramp of the supply from zero settles the tt draw at
the normal state, and source stepping finds the normal state for both draws.
``tests/test_block.py`` runs the supply bench at ff_rchigh with seed 2 and the
ac bench at tt with seed 11, and holds both to the normal state.

Source stepping is not proof against such states either. Before the starting
guesses below, the psrr bench on ngspice's seeds 1 to 30 at every corner and
crossing (210 runs outside sign-off) landed on one at ss_cold with seeds 1 and
15 and at ff_rchigh with seed 2, each in a solve after the first, while the
supply bench found the normal state there. Three other settings were tried on
the same 210 runs. Gmin stepping first (``.option noopiter``) fails at tt with
seed 11, which sign-off runs. Forty source steps fail at ss_cold with seed 3
and did not finish the run at ss_cold with seed 8 in 8 minutes. Solving the
first operating point by source stepping and every later one by the direct
solve fails at ten draws.

The loop bench ``cmloop`` sets the same option. With the multiplier's mirror
at l 8 um, its direct solve at ff put the nodes 0.28 to 1.25 V under ``vcm``,
and source stepping finds the normal state there. The loop bench carries no
check of the state, but such a state fails its row ``cm_error``.

Starting guesses
~~~~~~~~~~~~~~~~

Every deck that instantiates ``rxlpf`` (``ac``, ``noise``, ``hd3``,
``psrr``, ``supply``, ``startup`` and ``startup_forced``) gives the solver the
tool's operating point at tt as a starting guess, with a ``.nodeset`` on each
net below. The benches stage takes the values from the sizing record and the
names from the modules that write ``rxlpf.spice`` and ``rxlpf_core.spice``, so
the guesses follow a renamed net.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - net
     - guess
   * - ``vcm``
     - ``vcm`` of the bias cell's run at tt (``build/rxlpf/bias.json``)
   * - ``xdut.vbn``
     - ``vbn`` of the same run
   * - ``xdut.xcore.vbp``
     - ``{vdd}`` less the fixed loads' VSG of node 1
       (``build/rxlpf/ladder.json``)
   * - ``xdut.xcore.cm1`` to ``cm3``
     - ``{vdd}`` less the steered loads' VSG of each node
   * - ``xdut.n1p``, ``xdut.n1n``, ``xdut.n2p``, ``xdut.n2n``, ``outp``,
       ``outn``
     - ``vcm`` of the bias cell's run

The check of the state
~~~~~~~~~~~~~~~~~~~~~~

After every operating point, each of these decks checks the state of the block
with the macro ``check`` of ``guess.j2``. Every net of the table must lie
between ``avss`` - 50 mV and ``avdd`` + 50 mV, and the common mode of each node
pair must lie within 50 mV of ``vcm``. A passed check prints ``state: ok``. A
failed check prints one line that names every net outside the rails with its
level and every node pair off ``vcm`` with its common mode less ``vcm``, and
then quits ngspice, so that the run prints no figure and its rows fail::

   state: failed xdut.n2n=-0.562266 outn=-0.120316 cm_error(xdut.n2p,xdut.n2n)=-0.474598

An ac or noise analysis solves its own operating point, and a separate ``op``
before it is no proxy for that state. At ss_cold with ngspice's mismatch seed
1, an ``op`` at trim code 0 found the normal state and the AC analysis right
after it, on the same circuit, gave -66 dB of passband gain, while the same AC
analysis run first found the normal state. The decks therefore set
``.option keepopinfo``, which makes ngspice keep the operating point of every
ac and noise analysis in a plot just before the analysis's own, and the check
reads that plot. It also requires the plot to hold exactly one point, so that
it never reads a sweep. The hd3 deck checks the first point of its transient,
which is the transient's operating point, and the supply and start-up decks
check after their ``op``.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - deck
     - checks
     - where
   * - ``ac``
     - 8
     - the AC operating point of every code of the trim search
   * - ``noise``
     - 9
     - the search, then the operating point of ``.noise``
   * - ``hd3``
     - 9
     - the search, then the first point of the transient
   * - ``psrr``
     - 10
     - the search, then each of the two AC runs
   * - ``supply``
     - 1
     - the ``op`` at code 0
   * - ``startup``, ``startup_forced``
     - 1
     - the ``op`` before the cases

ngspice-45 ignores a ``.nodeset`` on a net that does not exist and prints
``Warning : Nodeset on non-existent node - NET, ignored`` (``IC on
non-existent node`` for an ``.ic``). A ``let`` of a missing vector fails with
``Error: RHS "v(NET)" invalid`` and leaves its vector as it was, and an ``if``
on a missing vector reads false. The check therefore sets each level to 1e9
before it reads the net, so that a missing net prints as ``NET=missing`` and
fails.

Two readers hold a run to its checks. The post steps of the hd3 and start-up
benches read the run's output ``run.log`` in ``$SIGNOFF_DIR``, and
``runs.run`` of the tool (the tests, ``make crossings`` and the noise budget)
reads ``NAME.log`` in its work folder. Each fails a run whose output holds the
warning for a missing net, a failed or garbled state line, or a count of state
lines other than the number of checks in its deck. The loop bench's post step
and the tool's runs of decks without the check (the loop bench, the noise
budget's per-device deck and the response deck of ``tests/test_block_ac.py``)
fail on the warning alone.

``tests/test_state.py`` runs the committed supply deck on the stand-in
``tests/cases/state_standin.spice``, whose every net is held by its own
source. A net 51 mV past either rail fails and one 49 mV inside passes, a node
pair's common mode 51 mV from ``vcm`` fails and one 49 mV from it passes, two
nets past a rail are both named with their levels in either order, and a net
taken out of the stand-in fails both on the warning and as missing. The
stand-ins of the ac, noise, psrr and hd3 tests pass every check of their decks.

A second solve
~~~~~~~~~~~~~~

Neither way of solving finds the normal state for every draw. On ngspice's
seeds 1 to 30 of the psrr bench at every corner and crossing (210 runs), with
the multiplier's mirror at l 8 um, source stepping landed on another state at
ss_cold with seeds 7, 8, 14, 16, 25 and 27, while the direct solve from the
starting guesses failed only at ff with seed 13, and gmin stepping first failed
there too. The start-up deck's ``op`` at ff, without mismatch, failed by the
direct solve and passed by source stepping. Each deck therefore solves by
source stepping, and an analysis whose check fails is run once more with
ngspice's ``optran 0 1 1 100n 50u 0`` (gmin stepping, then source stepping,
then a transient of 50 us, which lets the common-mode loops settle) and
checked again. Only the second check can fail the run. The first prints
``state: retry`` with the state it found, and the second ``state: ok after
retry`` or ``state: failed``. The deck then returns to source stepping. The
reader counts one ending a check, so a deck still prints exactly as many
endings as it has checks, and a second solve that no failed first solve
preceded is refused.

``tests/test_block.py`` runs the psrr bench with ``runs.run`` at five hard
draws. At ss_cold with seeds 1 and 15 and at ff_rchigh with seed 2, which had
read -15.02, -106.16 and 25.98 dB before the starting guesses, every first
solve now finds the normal state. At ss_cold with seeds 7 and 8 the first
solve of some analyses fails and the second passes, and the test holds each
draw to that. The same file holds the ac bench at tt with seed 11 and the
supply bench at ff_rchigh with seed 2 to the normal state.
``tests/test_state.py`` reads a retry followed by a pass, a retry followed by
a failure, a pass after retry with no retry before it, a retry alone and a
garbled retry line.

The benches
-----------

.. list-table::
   :header-rows: 1
   :widths: 10 45 25 20

   * - bench
     - what it runs
     - figures
     - rows
   * - ``ac``
     - trim search, then the chosen code's figures from the same sweep
     - ``code``, ``f3db_mhz``, ``att4m5_db`` (gain at 100 kHz less gain at
       4.5 MHz), ``gain_db`` at 100 kHz
     - ``f3db``, ``f3db_mc``, ``stopband``, ``stopband_mc``, ``gain``
   * - ``noise``
     - trim search, then ``.noise`` of the differential output against the
       differential source, integrated from 10 kHz to 1.5 MHz and referred to
       the input; the densities go to ``noise_density.txt``
     - ``code``, ``vnoise_uvrms``
     - ``noise``, ``noise_mc``
   * - ``hd3``
     - trim search, then a transient of 200 mVpp differential at 300 kHz for
       14 periods with a fixed step of 1/128 of a period; the post step takes
       the FFT of whole periods after the first 10
     - ``code``, ``hd3_dbc`` of the output, ``node1_hd3_dbc`` of node 1
     - ``hd3``, ``hd3_mc``
   * - ``psrr``
     - trim search, then the differential gain and, with the input at rest and
       1 V of AC on ``avdd``, the gain from ``avdd`` to the differential
       output, both from 10 Hz to 1 MHz
     - ``code``, ``psrr_db``, the least ratio of the two
     - ``psrr`` (30 samples at each corner)
   * - ``supply``
     - operating point at code 0, because the switches' gates draw no current
     - ``idd_ua``, ``vcm_v``
     - ``idd``, ``idd_mc``
   * - ``cmloop``
     - the loop-break AC of every node's common-mode loop at codes 0 and 7
       (see ``doc/rxlpf_load.rst``)
     - ``pm_min_deg``, ``ugf_min_khz``, ``cm_error_worst_mv``
     - ``cm_*`` of the project's own
   * - ``startup``, ``startup_forced``
     - supply ramps, a dip and the forced zero-current start (see
       ``doc/rxlpf_bias.rst``)
     - ``*_end``, ``*_settle_us``, ``*_vcm_end``, ``*_cm_mv``
     - ``start_*`` of the project's own

The noise sweep runs at 50 points a decade. From 10 kHz it would end at
1.4454 MHz, so it starts at 9910.4 Hz, a fraction of a step low, and its last
point falls on 1.5 MHz.

The hd3 post step
~~~~~~~~~~~~~~~~~

``python -m hodgmcsizer.benches.hd3 benches/hd3.sp`` reads the deck's shape
line, the run's output and the wave file of the run in ``$SIGNOFF_DIR``. It
refuses a run that fails the check of the state (see Operating point), a
record that is garbled, truncated, not on the tone's grid or shorter than the
settling periods plus four, and a tone that has not settled. The last two windows of two
periods each must agree within a thousandth of the fundamental and within 1 dB
of HD3. It also refuses a fundamental more than 6 dB from the input's, which
is what a dead block or a missing tone gives. ``hd3_dbc`` and ``node1_hd3_dbc``
are negative, so they are listed under the bench's ``as_printed``.

Node 1 is probed as ``xdut.n1p`` and ``xdut.n1n``. The extracted top cell must
therefore carry labels on those nets.

The PSRR floor
~~~~~~~~~~~~~~

Without mismatch the two sides of the block are equal, and the gain from
``avdd`` to the differential output is an exact zero. The deck floors that gain
at 1e-9 before the ratio, so such a run prints about 180 dB instead of voiding.
The row is judged on its mismatch samples.

Second checks
-------------

Each figure that sign-off does not simulate a second time is compared once
with a hand calculation or a second simulation.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - figure
     - check
     - test
   * - ``hd3_dbc``
     - On a stand-in whose cubic is known, the post step gives -47.01 dBc,
       the hand calculation -47.05 dBc and ngspice's ``fourier`` -47.03 dBc.
       A slow pole in the stand-in is refused as a tone that has not settled.
     - ``tests/test_hd3.py``
   * - ``vnoise_uvrms``
     - The integral of the bench's own input-referred density agrees with the
       printed figure within 2%, and the output density over the gain of an
       AC sweep in the same run agrees with the input density within 0.1% at
       every frequency. An RC stand-in gives the hand figure of its resistors.
     - ``tests/test_noise.py``
   * - ``psrr_db``
     - At ngspice's mismatch seed 1 at tt, a 10 mV supply tone at the
       frequency of the least rejection gives the printed figure within 1 dB
       in one parse. A stand-in with a known coupling from ``avdd`` gives its
       hand figure in both senses.
     - ``tests/test_psrr.py``
   * - the response
     - The lcapy transfer function of the sized ladder at the chosen code,
       with the tables' conductances, against the ngspice AC of ``rxlpf`` at
       tt, within the limits of the core comparison (3% of cutoff, 0.5 dB of
       attenuation and of the response up to 4.5 MHz).
     - ``tests/test_block_ac.py``
   * - predictions
     - The ladder stage's input-referred noise and the bias stage's current
       against the benches at tt within 10%, the sizing stage's noise of the
       units against the noise budget's units group within 10%, and the
       sizing stage's HD3 at tt against the hd3 bench within 3 dB.
     - ``tests/test_block.py``
   * - the supply gain at DC
     - The rejection stage's prediction against the rms of the supply gain
       at 10 Hz over 30 samples of the psrr bench at tt (see Supply gain
       from mismatch).
     - ``tests/test_rejection.py``

Figures of this revision
------------------------

The sign-off run of this revision (``signoff run signoff/rxlpf.toml`` in
``make test`` on a clean clone, on the schematic, without a layout) gave these
figures. The extracted items of every row stay open in ``signoff/pending``
until the block is laid out. The psrr samples are ngspice's seeds 1 to 30, so
sample 10 is the draw that ``make crossings`` and the supply path study name
seed 10.

.. list-table::
   :header-rows: 1
   :widths: 16 18 12 12 12 30

   * - row
     - limit
     - tt
     - ss
     - ff
     - worst of 30 samples at tt
   * - ``f3db``, ``f3db_mc``
     - 1.35 to 1.65 MHz
     - 1.5294
     - 1.5652
     - 1.5493
     - 1.5156 (sample 2) and 1.5536 (sample 19)
   * - ``stopband``, ``stopband_mc``
     - at least 25 dB
     - 28.12
     - 27.26
     - 27.89
     - 27.80 (sample 17)
   * - ``noise``, ``noise_mc``
     - at most 200 uVrms
     - 129.16
     - 155.01
     - 101.97
     - 129.96 (sample 7)
   * - ``hd3``, ``hd3_mc``
     - at most -40 dBc
     - -53.39
     - -54.57
     - -50.33
     - -52.47 (sample 2)
   * - ``idd``, ``idd_mc``
     - at most 300 uA
     - 191.86
     - 185.23
     - 194.60
     - 200.83 (sample 10)
   * - ``psrr``
     - at least 40 dB
     - 55.81
     - 49.77
     - 57.21
     - least of 30 samples at each corner (sample 10 at each)
   * - ``gain`` (stretch)
     - -0.5 to 0.5 dB
     - +0.015
     - -0.129
     - +0.064
     - not a row over mismatch

The loop rows give at least 74.9 deg of margin and 936 kHz at tt, ss and ff,
and 75.1 deg and 1167 kHz over the samples, with a static error of at most
17.1 mV in size (sample 10). Every start-up case ends within 0.0001 of its
operating point, with ``vcm`` at 1.0000 of its own and every node pair within
0.26 mV of ``vcm``, and the forced start settles in at most 0.996 us.

At the four crossings (``make crossings``, ``doc/reports/rxlpf_crossings.txt``,
run on this revision) the cutoff lies from 1.4617 to 1.5453 MHz, the noise at
most 141.0 uVrms, the supply current at most 267.8 uA (ss_rclow), and HD3 at
300 kHz at most -47.3 dBc (ss_cold). Node 1's own HD3 with the tone at its
peak is at most -52.4 dBc. PSRR over ngspice's seeds 1 to 30 holds the 40 dB
row at every corner and crossing, with the least at ss_rclow (40.89 dB) and
ff_hot (45.94 dB). One sample at ff_hot and five at ss_rclow lie under 46 dB,
the limit with 6 dB of margin, and stand in ``signoff/pending`` as
``hodgmcsizer:crossings`` (see ``doc/rxlpf_bias.rst``, Supply rejection).

Noise budget
------------

``python -m hodgmcsizer budget specs/rxlpf.toml`` runs the noise bench at tt
and then its ``.noise`` analysis again at the chosen code with ngspice's
per-device summary. It groups every noisy element of the block into the units,
the loads, the common-mode amplifiers, the bias and the trim switches, and
writes each group's share of the output noise power and its input-referred rms
into ``doc/reports/rxlpf_noise.txt``. The groups must add up to the whole within
1%. Without mismatch the bias and the amplifiers reach both sides alike, so
they read as zero in this run.

Supply gain from mismatch
-------------------------

Without mismatch the gain from ``avdd`` to the differential output is zero,
so the psrr row rests on how mismatch turns a supply move into a differential
current. The rejection stage (``python -m hodgmcsizer rejection
specs/rxlpf.toml``, which ``make rxlpf`` runs after the loops stage) predicts
the rms of that gain at DC over mismatch at tt. It appends its table to the
sizing report (``doc/reports/rxlpf_sizing.txt``) and keeps its figures in
``build/rxlpf/rejection.json``.

A matched group is one kind of device on the P side of one instance against
the same kind on its N side. The stage reads the groups from the built
schematics, so a rebuild with other sizes or finger counts changes them too.

.. list-table::
   :header-rows: 1

   * - cell
     - group
     - P side
     - N side
   * - ``rxlpf_gm``, ``rxlpf_gmt``
     - pair
     - ``XM1*`` (gate ``inp``)
     - ``XM2*``
   * -
     - tail
     - ``XT1*``
     - ``XT2*``
   * - ``rxlpf_load1`` to ``rxlpf_load3``
     - fixed
     - ``XFp*``
     - ``XFn*``
   * -
     - steered
     - ``XSp*``
     - ``XSn*``
   * -
     - sense
     - ``XAp``
     - ``XAn``
   * -
     - sense vcm
     - ``XVp``
     - ``XVn``
   * -
     - sense tail
     - ``XTp*``
     - ``XTn*``

The kit draws its transistor mismatch as a threshold shift of every instance,
so a gate offset stands for it exactly. The stage works in four steps:

1. It writes copies of the cells that hold groups into
   ``build/rxlpf/rejection/cells``, each with a zero-volt source in series
   with the gates of every group's P side. The copies take the cells' place
   only in this study.
2. It runs the committed psrr bench at tt without mismatch on those copies,
   in four decks at once. After the bench's own trim search and figures, each
   deck sets every group's source to +1 mV and then -1 mV and takes the
   supply gain at 10 Hz, the bench's lowest frequency, and it checks the
   block's state after every analysis as the bench does. A group's
   sensitivity is the change of the gain over the 2 mV.
3. A second deck draws the kit's mismatch (ngspice's seed 1) on 200 fingers
   of each group's device, each at the operating point of the group's first
   P finger, and a finger's sigma is the spread of their currents over its
   gm. Every finger is an instance of its own with its own draw, so a group
   of N fingers a side has N times less offset power on each side, and the
   sigma of the difference is the finger's times the root of 2/N.
4. The groups are independent, so the predicted rms gain is the root sum of
   squares of each group's sensitivity times its sigma, and each group's
   share is its part of that power.

The amplifiers' sense pairs and their tails read as zero. Their drains meet on
``na`` and ``cmo``, and ``cmo`` drives the steered part of both sides alike, so
their mismatch moves only the node's common mode. The amplifiers' pfets
(``XN``, ``XM``, ``XD``), the replica and the bias cell have no P and N sides,
so they form no group. They reach the output only through the mismatch of a
group, as when the steered loads turn a common-mode current that follows
``avdd`` into a differential one, and that path is in the group's
sensitivity.

In the run of this revision the prediction at tt is 5.62e-4. The steered
loads take 47.2% of the power, the units' tails 37.6%, the units' pairs 9.7%
and the fixed loads 5.6%, and the steered loads of node 1 are the largest
group (30.1%). ``tests/test_rejection.py`` runs the committed psrr bench at tt on
ngspice's mismatch seeds 1 to 30, five at once, and takes each sample's supply
gain at 10 Hz. Their rms is 6.42e-4, and the test holds the prediction within
a factor of 2 of it either way. The same file checks the model's arithmetic
by hand and refuses a missing or garbled line of every run.

Crossings
---------

``make crossings`` runs every bench at every corner and at the four crossings
of the supply and temperature range, outside CI. The psrr bench runs there on
ngspice's mismatch seeds 1 to 30. The hd3 bench runs twice, at 300 kHz, where
the output's HD3 is judged, and with the tone at node 1's peak, where node 1's
own HD3 is judged, because the filter removes most of the output's third
harmonic there. Each is held 6 dB inside the row's -40 dBc, and the report
prints both beside each node's window and the sizing stage's prediction. The
figures are in ``doc/reports/rxlpf_crossings.txt`` and the trim study in
``doc/reports/rxlpf_trim.txt``.

Runs on extracted cells
-----------------------

``python -m hodgmcsizer extracted specs/rxlpf.toml`` runs ``signoff extract``
on every cell that its runs need (``rxlpf_gm``, ``rxlpf_gmt``, the three load
cells, ``rxlpf_replica``, ``rxlpf_bias`` and ``rxlpf_core``) and holds each
extracted netlist to the ports of its schematic. It then runs each bench below
at tt, ss and ff twice, once on the schematics and once with the extracted
netlists in their place, and writes both beside each other into
``doc/reports/rxlpf_extracted.txt``. ``rxlpf_caps`` stays schematic until
``signoff/rxlpf.toml`` lists its layout, and the stage extracts it for the loop
bench from then on. The stage fails with the names of the needed cells that
have no layout in ``signoff/rxlpf.toml``. To run on the drawn cells alone, name
them with ``--cells``, for example ``--cells rxlpf_gm,rxlpf_gmt``, and the
report's second line then says which cells stayed schematic.

The core's AC bench (``hodgmcsizer/benches/core_ac.py``) runs with the
extracted ``rxlpf_core`` in place of its schematic and keeps its testbench bias
reference. The report gives the cutoff with its shift in percent, the
attenuation at 4.5 MHz and the supply current.

Signoff extracts ``rxlpf_core`` flat, so the node bench of the core stage,
which instantiates each node's cells apart, cannot run on it. The stage
instead drives a differential current into each node of the whole core in turn
with its inputs at ``vcm``, reads every node's voltage, and inverts the
impedance matrix. The real part of each diagonal entry is the node's
conductance with every other node held, which the report calls self. At nodes
1 and 3 it also holds twice the Gm of the termination unit, so you should read
a shift there against about 40 and 34 uS at tt, not against the loss. The node
bench still runs on the schematic and on the extracted load cells, units and
replica, and the report gives its loss beside self. On the schematic the two
methods must agree within 1% at node 2, which no unit terminates, or the stage
fails. At nodes 1 and 3 the report holds half of self less loss beside the Gm
of ``rxlpf_gm`` and ``rxlpf_gmt`` in the ladder record.

The loop bench is the committed ``benches/cmloop.sp``, with the extracted
units, load cells, replica and bias cell and the schematic ``rxlpf_caps``. The
report gives each node's phase margin and unity-gain frequency at codes 0 and
7. A run fails when its output lacks a figure, when its log warns of a net
that does not exist, or when a node's common mode lies more than 50 mV from
``vcm``. Every deck runs ngspice on one thread, at most three at once, and the
whole stage took from 1 min 33 s to 1 min 45 s on this machine with every cell
extracted.

Signoff extracts capacitance only, and the extracted devices carry the
schematic's sizes, so the conductances at 1 kHz do not move. The run of
``python -m hodgmcsizer extracted specs/rxlpf.toml`` on this revision, in
``doc/reports/rxlpf_extracted.txt``, put the cutoff at tt from 1.5085 MHz on
the schematic to 1.3705 MHz extracted (-9.15%), and at ss and ff by -8.38% and
-10.00%. The loops keep at least 71.31 deg of phase margin (node 2 at code 0 at
ff) and 894.4 kHz of unity-gain frequency (node 3 at code 7 at ss), with the
unity-gain frequency down by up to 13.00% (node 1 at code 0 at ff).

Architecture review findings of rxlpf
=====================================

This page is the project's table of the findings of the architecture review of
``rxlpf``, the fully differential 1.5 MHz third-order Butterworth gm-C filter.
For each finding you can read its failing case in one line, its severity, the
fix that the design carries, and what covers it in this repository today. That
is a test or a run that exists, or else the row of ``signoff/pending`` that
stands for the finding until its part is built. Built so far are the tables,
sizing, prototype, ladder and bias stages, the unit transconductor ``rxlpf_gm``
and its termination variant ``rxlpf_gmt`` with their layouts, the schematics
of the load cells, ``rxlpf_replica``, ``rxlpf_core``, ``rxlpf_bias``,
``rxlpf_caps`` and the top cell ``rxlpf``, and the loop-break, ac, noise,
hd3, psrr, supply and start-up benches. No layout of the block exists yet, so
the rows hold on the schematic and findings about the layout are still
covered only by a pending row.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 16 30 7 22 20

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The +/-20% trim cannot hold f3db at ss and ff.
     - The MIM and resistor spread of the kit puts the untrimmed cutoff at
       0.757 to 1.376 of typical, so with a 0.8 to 1.2 trim ss reaches only
       about 1.34 MHz against the 1.35 MHz floor.
     - serious
     - Three bits spanning 0.75 to 1.30 C0, passive spread measured in ngspice,
       re-centring after extraction, large plates for the fixed part.
     - ``tests/test_passives.py`` measures the spread at every corner and
       crossing and holds it to the review's numbers (``doc/tables.rst``).
       ``rxlpf_caps`` spans 0.75 to 1.30 C0 with plates for the fixed part
       (``tests/test_caps.py``, ``doc/rxlpf_caps.rst``). Rows ``f3db`` and
       ``f3db_mc`` hold on the schematic at tt, ss and ff (codes 3, 1 and 7)
       and over 30 samples. The trim study ``doc/reports/rxlpf_trim.txt``
       puts every corner and crossing inside the window, at least 74 kHz from
       an edge, and shows that a 0.8 to 1.2 span leaves it at ff (1.70 MHz).
       Re-centring after extraction is pending as ``hodgmcsizer:trim``.
   * - DR-2
     - Binding rows with samples ran at tt only.
     - The binding rows had ``samples = 30`` and no corner list, so signoff
       judged them at tt alone and never at ss or ff.
     - serious
     - Each binding row written at the corners and again over mismatch, psrr
       with samples at every corner.
     - ``signoff/rxlpf.limits.toml`` writes every binding row at the three
       corners and again with ``samples = 30`` at tt, and ``psrr`` with 30
       samples at every corner. The sign-off run holds every binding row on
       the schematic at tt, ss and ff and over its samples, psrr over 30
       samples at each corner (least 42.5 dB at ss). The extracted items
       stay open until the block is laid out.
   * - DR-3
     - Integrator loss from load and drain conductance.
     - An L = 1 um load (gds/ID 0.22 to 0.33 /V) costs node 1 up to 0.24 of
       Gm, so the stopband reads 24.7 dB at ff with code 7.
     - serious
     - Loads with L of at least 2 um and at most 5% loss, conductances in the
       ladder and lcapy models, predistortion.
     - The ladder stage takes every node's conductance from the tables at
       every corner and crossing, predistorts the node capacitances and the
       termination (``rxlpf_gmt``) at tt, and costs the losses' spread in
       ``doc/reports/rxlpf_ladder.txt`` (``doc/ladder.rst``). R3-1 replaced
       the 5% rule by these costs. ``tests/test_ladder.py`` holds the
       predistortion to the Butterworth poles and the lcapy model to ngspice
       on the linear network, and ``tests/test_core.py`` holds the model to
       the transistor-level core at tt (f3db within 3%, attenuation at
       4.5 MHz within 0.5 dB) and every node's conductance to an AC run.
       ``rxlpf:spec:stopband`` and ``hodgmcsizer:row:gain`` are pending.
   * - DR-4
     - Common-mode window at ss, -40 C, 1.14 V judged by Vdsat.
     - A load at 0.15 V of VSD gives about -41 dBc of HD3 by itself, and a
       pair Vgs of 0.754 V closes the planned window.
     - serious
     - Window judged by load linearity, pair near gm/ID 14, tail in weak
       inversion, window printed at every corner and crossing.
     - The sizing report (``doc/reports/rxlpf_sizing.txt``) prints the window
       at every corner and crossing with the 0.22 V load bound, and the test
       ``tests/test_sizing.py`` holds its flag of an empty window. ``make
       crossings`` runs the ac bench at every crossing
       (``doc/reports/rxlpf_crossings.txt``). There the hd3 bench decides
       the window, and HD3 holds 6 dB inside the limit at every corner and
       crossing (R4-2).
   * - DR-5
     - The quarter-width reference fault may void the run instead of failing
       the row.
     - At four times the current the stack needs about 1.5 V, so a failed
       search measure voids the run, which signoff counts as a crash.
     - serious
     - Tails and load fixed parts scale from one reference, ac bench to 20 MHz
       with its search measures under may_fail, fault run on the schematic
       before layout.
     - ``rxlpf_bias`` mirrors every tail from one reference device, and the
       ac bench sweeps to 20 MHz with its search measures under ``may_fail``.
       The fault ``tests/faults/quarter_reference.patch`` runs on the
       schematic in every sign-off run, and row ``f3db`` catches it at tt, ss
       and ff with a cutoff of 2.52, 1.91 and 3.47 MHz at code 7.
   * - DR-6
     - Node 3 cannot keep the shared trim ratio with the 0.5 pF load.
     - The load leaves 15.2 units of MIM at node 3, and scaled switched units
       move it 0.825 to 1.175 while the other nodes move 0.8 to 1.2.
     - minor
     - Load taken out of the fixed part of node 3 only.
     - ``rxlpf_caps`` counts the load in node 3's parasitic and sizes its
       switched units from its own C0, so every node steps by the same share
       (``tests/test_caps.py``, within 0.1% of C0 at every code, and against
       ngspice within 0.1%). The extracted array is pending as
       ``hodgmcsizer:caparray`` and ``hodgmcsizer:trim``.
   * - DR-7
     - Start-up never simulated at ss, -40 C, 1.14 V.
     - There the nfet and pfet thresholds add to 1.25 V, above the supply, and
       the ramp was planned at the three corners only.
     - minor
     - Single-threshold start-up, no nfet Vgs and pfet Vsg in series, ramps at
       both low-supply crossings.
     - The start-up of ``rxlpf_bias`` senses the multiplier through the one
       threshold of its sense device, and no branch stacks an nfet VGS on a
       pfet VSG (``doc/rxlpf_bias.rst``). The start-up benches run at tt, ss
       and ff in sign-off (rows ``start_*``) and at every corner and crossing
       through ``make crossings``, where every case ends at its operating
       point and settles within 100 us.
   * - DR-8
     - Supply current per unit too low.
     - About 8 uA per unit was budgeted, but a 19 uS unit at gm R = 1 needs
       6.3 uA per side at tt and 8.7 uA at ff, 85 C, 1.14 V.
     - minor
     - Budget from Gm = gm/(2 + gm R), worst case at ff, 85 C, 1.14 V.
     - The bias report predicts the block's current at every corner and
       crossing (192.5 uA at tt), and ``tests/test_block.py`` holds the
       supply bench at tt to it within 10% (192.5 uA). Rows ``idd`` and
       ``idd_mc`` hold on the schematic (at most 195.6 uA at the corners,
       217.3 uA over the samples).
   * - DR-9
     - Capacitor area left out dummies and spacing.
     - Six arrays with a dummy ring each need 324 units, or 42000 to
       47000 um2 at the unit pitch of the kit rules.
     - minor
     - One shared common-centroid array with one dummy ring, placed over the
       transistor rows.
     - ``hodgmcsizer:caparray``, ``hodgmcsizer:row:area``

Cases from a second reading of the plan
---------------------------------------

A second reading of the plan gave one more case, held as a rule that the
start-up bench must follow.

.. list-table::
   :header-rows: 1
   :widths: 5 16 33 10 22 14

   * - id
     - finding
     - failing case
     - status
     - rule for the part
     - covered by
   * - R2-1
     - The only start-up test is a 10 us ramp, which can start the bias
       without a working start-up circuit.
     - The beta multiplier has a stable zero-current state. A 10 us ramp to
       1.14 V pushes about 57 nA through the pfet diode via about 0.5 pF of
       gate-line capacitance, enough to start the loop by itself, while a
       10 ms ramp gives only 57 pA, so only the start-up circuit can start it.
       A weak single-threshold start-up at ss and -40 C would pass the 10 us
       bench and fail in use.
     - followed
     - The start-up bench ramps avdd in 10 us and in 10 ms, restarts after a
       supply dip, and starts once at full supply from the multiplier forced
       into its zero-current state, at every corner and crossing.
     - ``benches/startup.sp`` and ``benches/startup_forced.sp`` run all four
       cases (rows ``start_*`` at tt, ss and ff; ``make crossings`` at every
       crossing). Without its start-up devices the cell stayed at zero
       current from the forced start at tt and did not start from the 10 us
       ramp at ss_cold, so the bench does test the start-up circuit.

Review of the load cells, common-mode loops and hierarchy
---------------------------------------------------------

A later review of the load cells, the common-mode loops and the hierarchy gave
seven findings. Their fixes are in the architecture. R3-1 replaces the 5% loss
rule of DR-3.

.. list-table::
   :header-rows: 1
   :widths: 5 18 28 7 20 22

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R3-1
     - Node-1 loss, the loop's second pole and area cannot all be met with
       one kind of load.
     - L = 2 um loads give node 1 a loss of 10.6 to 15.8% at ss, -40 C,
       while L = 8 um loads put the loop's second pole near 0.67 MHz and take
       20000 to 23000 um2.
     - serious
     - Long fixed loads outside the loop and a short steered part inside it,
       loss limits from the ladder model's costs.
     - The load cells (``tests/test_loads.py``) and the loss report
       ``doc/reports/rxlpf_ladder.txt``, whose fixed length of 8 um keeps
       the costs within 2%, 0.3 dB and 1 dB at every corner and crossing
       (``tests/test_nodes.py``). The steered part's loop is measured by the
       loop-break bench ``benches/cmloop.sp``, which signoff runs for the
       rows ``cm_pm`` and ``cm_ugf`` at tt, ss and ff and over 30 samples;
       ``make crossings`` runs it at every corner and crossing into
       ``doc/reports/rxlpf_crossings.txt`` (least margin 74.9 degrees, least
       unity-gain frequency 927 kHz). The core stage measures every node's
       conductance in ngspice at every corner and crossing within 1.0% of the
       ladder record (``tests/test_core.py``). The extracted rows wait for
       the load cells' layouts, and the area is pending as
       ``hodgmcsizer:row:area``.
   * - R3-2
     - Tails and loads do not scale together.
     - Loads fed through an nfet to pfet-diode chain carry 1.08 to 1.28 times
       a tail's current, so node 1 sat 66 mV under ``vcm`` at ss, -40 C.
     - serious
     - Fixed gate line from a replica held at ``vcm``, tails with L of at
       least 4 um, static error within 20 mV.
     - ``rxlpf_replica`` sets the fixed line ``vbp`` in ``rxlpf_core``, and
       the tails of ``rxlpf_gm`` have L = 4 um (``tests/test_loads.py``,
       ``doc/rxlpf_load.rst``). The rows ``cm_error`` and ``cm_error_mc``
       hold every node's static error within 20 mV at tt, ss and ff and over
       30 samples, and the sizing report prints it with the steered current
       at every corner and crossing. ``tests/test_loops.py`` holds the loop
       bench's static error to the closed core at tt.
   * - R3-3
     - The hierarchy gives the loop-break bench no point to break the loop.
     - The loop passes through one net inside the load cell, so a bench on the
       extracted cell has nowhere to insert its probe.
     - serious
     - The amplifier output and the steered gates are two ports, joined in
       ``rxlpf_core``.
     - ``cmo`` and ``vsteer`` are ports of every load cell
       (``tests/test_loads.py``), and ``rxlpf_core`` joins them through
       ``cm1`` to ``cm3`` (``tests/test_core.py``). ``benches/cmloop.sp``
       breaks each loop between these two ports by double injection
       (``tests/test_loops.py``). The extracted stage runs it unchanged on
       the extracted units, load cells, replica and bias cell with the
       schematic array at tt, ss and ff (``doc/reports/rxlpf_extracted.txt``,
       ``tests/test_extracted.py``), and signoff's item ``cm_ugf/schematic``
       runs it the same way.
   * - R3-4
     - The source swing is 25 mV, not 17 mV.
     - With gm R = 2 the sources follow half of the gate swing.
     - minor
     - Lower end of the window raised to about 0.815 V.
     - The sizing report's window takes the source swing from the unit's
       small-signal model (22.7 mV at tt), and ``tests/test_sizing.py`` holds
       it to a DC sweep of the cell (20.0 mV). The loops stage scales it with
       each node's peak swing in the window of every node.
   * - R3-5
     - Node 1 peaks at 1.58 times the input near the cutoff.
     - A full-scale tone swings 79 mV a side at node 1, not 50 mV.
     - minor
     - The window uses each node's peak swing, and the datasheet states the
       linear range near the cutoff.
     - The loops stage adds each node's window with its own peak swing to the
       sizing report at every corner and crossing (node 1 peaks at 1.52
       times the input with its losses, and the lossless ladder's 1.58 is
       held by ``tests/test_loops.py``). ``vcm`` lies 4.1 mV over node 1's
       window at ss_rclow and 5.2 mV under it at ss_cold
       (``doc/reports/rxlpf_bias.txt``). The hd3 bench decides the window: HD3
       holds 6 dB inside the limit at every corner and crossing, node 1 at
       its peak included (``doc/reports/rxlpf_crossings.txt``). The
       datasheet is pending as ``hodgmcsizer:datasheet``.
   * - R3-6
     - One load cell name stood for three sizings.
     - Node 1 carries four units' current and node 2 twice the capacitance.
     - minor
     - ``rxlpf_load1`` to ``rxlpf_load3`` from one template.
     - ``signoff/rxlpf.toml`` lists the three cells, and
       ``tests/test_core.py`` checks each built schematic.
   * - R3-7
     - The noise remainder subtracted rms values.
     - 200 less 115 uVrms is not what is left for flicker noise and the loads.
     - minor
     - 164 uVrms left, the root of 200 squared less 115 squared.
     - The noise bench measures the whole block (129.2 uVrms at tt, 155.0 at
       ss), and the budget stage splits it into its groups
       (``doc/reports/rxlpf_noise.txt``): at tt the units take 62.7% of the
       power and the loads 37.3%, and 152 uVrms are left under the row.

Review of the bias reference, vcm replica, trim steps, benches and window
------------------------------------------------------------------------

A later review of the bias reference, the ``vcm`` replica, the trim steps, the
benches and the window gave eight findings. Their fixes are in the
architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 18 28 7 20 22

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R4-1
     - A ``vcm`` replica centred at tt sits above every window at the ss
       transistors with low passives, and the offset's drop is not constant.
     - The replica's part rises by about 70 mV to ss_rclow and the drop by
       1.37 times, putting ``vcm`` near 0.94 V against a window of 0.835 to
       0.844 V.
     - serious
     - Offset set by the worst case over every corner and crossing, drop
       computed from the multiplier current at each; -3 dB point taken
       against the gain at 100 kHz.
     - The bias stage runs ``rxlpf_bias`` at every corner and crossing and
       takes the offset whose least distance to any window edge is greatest
       (``tests/test_bias.py``). ``vcm`` is 0.787 V at tt and 0.849 V at
       ss_rclow (``doc/reports/rxlpf_bias.txt``); no offset fits node 1's
       window at both ss_cold and ss_rclow, and the best misses it by 5.2 and
       4.1 mV. The hd3 bench decides, and HD3 holds 6 dB inside the limit
       there (R4-2). The ac bench takes the -3 dB point against its own gain
       at 100 kHz (``tests/test_ac.py``) and finds a code at every corner and
       crossing, including ss_rclow, whose passband reads -0.53 dB.
   * - R4-2
     - The window misses the worst HD3 at the cold crossings with high
       passives.
     - -42.3 to -42.6 dBc at ss, -40 C, 1.14 V and -41.0 to -41.4 dBc at ff,
       -40 C with high passives, whatever ``vcm`` is.
     - serious
     - hd3 bench at every corner and crossing, 6 dB inside the limit;
       sizing stage predicts HD3 at each and sizes the unit for the worst.
     - The sizing stage predicts the output's HD3 at every corner and
       crossing from the unit's DC transfer carried through the ladder
       (``hodgmcsizer/distortion.py``, held to hand calculations by
       ``tests/test_distortion.py``), and takes the unit of least current
       whose worst prediction lies 7.5 dB inside the limit (the 6 dB margin
       and a 1.5 dB allowance for the prediction). It chose gm R 2.75 and a
       pair of w 4 / l 2 um (``doc/reports/rxlpf_sizing.txt``). On the unit
       before, the prediction read 0.2 to 1.0 dB low against the bench at
       tt, ff, ss_cold and ff_rchigh. ``make crossings`` gives -47.3 dBc at
       ss_cold, the worst, and -48.1 dBc at ff_rchigh
       (``doc/reports/rxlpf_crossings.txt``), and rows ``hd3`` and
       ``hd3_mc`` hold on the schematic. ``tests/test_block.py`` holds the
       prediction at tt to the bench within 3 dB.
   * - R4-3
     - A tone at node 1's peak is judged at the output.
     - At 1.55 MHz the output reads -61.3 dBc while node 1 reads -56.6 dBc.
     - serious
     - At the peak frequency, judge node 1's own differential HD3.
     - The hd3 bench prints node 1's own HD3 beside the output's, and
       ``make crossings`` runs a copy of the bench with the tone at node 1's
       peak (1.596 MHz by the ladder record), where node 1's own HD3 is
       judged 6 dB inside the limit. Its worst is -51.8 dBc at ss_cold.
   * - R4-4
     - An eight-code search with a reset per code costs about 20 s a run.
     - 222 searched runs would take about 37.7 minutes on 2 cores.
     - serious
     - Codes switched by ``alter`` of the trim pins' sources inside one
       parse; no search in the supply bench.
     - ``benches/ac.sp`` switches the codes by ``alter`` in one parse
       (``templates/ac.sp.j2``), and ``tests/test_ac.py`` holds its search to
       a stand-in of known cutoffs, with the chosen code above the aim in one
       case and below it in the other. A search of the whole block took 3 to
       7 s at tt, ss and ff. ``benches/supply.sp`` runs one operating point at
       code 0. With the noise, hd3 and psrr benches added, a clean-clone CI
       run took 1233 s on the 8 cores of this machine, 544 s of it in the
       sign-off's spec check (before them, 591 s and 203 s).
   * - R4-5
     - hd3_dbc meets a lone max only by being negative.
     - signoff fails a negative figure against a lone max unless told.
     - minor
     - Listed under the bench's ``as_printed``.
     - ``signoff/rxlpf.toml`` lists ``hd3_dbc`` and ``node1_hd3_dbc`` under
       the hd3 bench's ``as_printed``, and the sign-off run judges them
       (-53.5, -54.5 and -50.5 dBc at tt, ss and ff on the schematic).
   * - R4-6
     - A PSRR run without mismatch takes the decibels of an exact zero.
     - ngspice voids the run.
     - minor
     - Supply path's gain floored at 1e-9.
     - ``benches/psrr.sp`` floors the supply path's gain, and
       ``tests/test_psrr.py`` runs it at tt without mismatch, where it prints
       179.7 dB instead of voiding, and on stand-ins just over and just under
       the floor. Row ``psrr`` is judged on its 90 samples.
   * - R4-7
     - The loop rows are judged at a fixed 0.80 V.
     - The replica's ``vcm`` differs from 0.80 V at every corner.
     - minor
     - The loop bench takes ``vcm`` and the bias from ``rxlpf_bias``.
     - ``benches/cmloop.sp`` holds ``rxlpf_bias`` and ``rxlpf_caps``, so
       rows ``cm_pm``, ``cm_ugf`` and ``cm_error`` are judged at the replica's
       ``vcm`` (0.763 to 0.797 V at tt, ss and ff).
   * - R4-8
     - The budget's worst supply current is not at ff, 85 C.
     - The core with its replica draws 228 uA at the ss transistors with
       low passives and the bias adds 40 to 48 uA.
     - minor
     - About 270 uA there, under 300 uA.
     - Rows ``idd`` and ``idd_mc`` at tt, ss and ff and over the samples;
       ``make crossings`` runs the supply bench at every crossing
       (``doc/reports/rxlpf_crossings.txt``), where the worst is 267.8 uA at
       ss_rclow, as the bias stage predicts (266.6 uA). The unit sized for
       HD3 (R4-2) raised the current by about 12%.

   * - R5-1
     - On the extracted netlist the benches' guesses, checks and probes name
       nets that do not exist, and ngspice ignores them with a warning.
     - A ``.nodeset`` or ``.ic`` on a missing net is ignored, and an ``if``
       on a missing vector reads false, so a guard passes any state.
     - serious
     - Label every net that a deck reads or forces, name every use so that
       the extracted paths equal the deck's, and fail a run on a missing
       vector or a "non-existent node" warning.
     - On the schematic's names: every filter deck sets its starting guesses
       and checks the state after every operating point (``guess.j2``), and
       ``tests/test_state.py`` holds the check to a net 49 and 51 mV past
       a rail, a common mode 49 and 51 mV from ``vcm``, a missing net (on
       the warning and as missing), a missing or garbled state line and a
       second solve, and every checked net to a net of the schematic. The
       post steps and ``runs.run`` refuse the warning. The cells' part:
       every use in the core's Magic Tcl carries its schematic instance's
       name (``tests/test_core_layout.py``), ``vbp``, ``cm1`` to ``cm3``,
       ``rs``, ``pg`` and ``ng`` carry labels (``tests/test_core_layout.py``,
       ``tests/test_bias_layout.py``), and ``tests/test_net_names.py`` finds
       every net that the benches name inside ``xcore`` and ``xbias`` in the
       netlists that ``signoff extract`` writes of ``rxlpf_core`` and
       ``rxlpf_bias``. The top cell's labels and the test that removes one
       from a copy of the top wait for the top layout (``hodgmcsizer:top``).
   * - R5-2
     - The CI time budget cannot hold once every row runs on the extracted
       netlist.
     - The schematic spec check alone takes about 3100 core-seconds.
     - serious
     - Time one extracted ac, psrr and hd3 run, rebuild the budget in
       core-seconds, extract once and rebuild only what a fault changes.
     - Waits for the top layout (``hodgmcsizer:top``).
   * - R5-3
     - The switched units' bottom plates float at code 0, and the supply
       budget gave layout no share.
     - 10 fF of P and N difference under node 3 adds about 1.4e-3 of supply
       gain at 1 MHz at ss.
     - serious
     - An avss plane under every switched unit, no avdd or signal wire under
       the units, the array mirrored about the rows' axis, and a layout
       share checked after extraction.
     - The schematic's share: the supply path study
       (``doc/reports/rxlpf_supply_path.txt``, ``doc/rxlpf_bias.rst``)
       takes the least psrr sample of ss, ss_rclow and ff_hot apart into the
       parts through ``vbn``, through ``vcm`` and direct, and the mirror at
       l 8 um brought the least sample at ss to 49.77 dB at 1 MHz
       (3.01e-3 of supply gain), which leaves layout about a third of the
       46 dB budget's gain there. The array's part waits for its layout
       (``hodgmcsizer:caparray``).
   * - R5-4
     - A p+ ring without its contacts passes a check of shapes and LVS.
     - ``vsub`` ties to nothing on the schematic.
     - serious
     - The ring check proves contacts on every side and ``vsub`` as the ring's
       only net, with a planted fault that removes them.
     - Waits for the ring check (``hodgmcsizer:ringcheck``) and its faults.
   * - R5-5
     - The area budget counted gate area, so the transistors do not fit
       under the array.
     - The loads and replica carry about 20300 um2 of gate and about
       26000 um2 drawn.
     - minor
     - Budget drawn area per cell, from the generators.
     - The area stage prints every drawn cell's bounding box, its device
       count and its generators' device boxes in the sizing report
       (``doc/reports/rxlpf_sizing.txt``), checked by ``tests/test_area.py``
       against a GDS of known boxes. The core and the bias cell take
       113065 um2, of which the device boxes are 36660 um2, so the
       transistors do not fit under the array of about 30000 um2 (see
       ``doc/layout.rst``). The stretch row ``area`` stays pending.
   * - R5-6
     - The noise row of the budget still said 85 uVrms left.
     - The remainder subtracted rms values.
     - minor
     - 164 uVrms left, as in the ladder's budget.
     - The plan, and ``doc/reports/rxlpf_noise.txt`` for the budget at tt.
   * - R5-7
     - 5e-3 of supply gain against a gain of 0.93 is 45.4 dB, not 46 dB.
     - The budget was stated as a supply gain.
     - minor
     - The budget is stated as PSRR in dB.
     - ``make crossings`` counts the samples under 46 dB, the row's 40 dB
       with 6 dB of margin (``psrr.MARGIN_DB``), at every corner and
       crossing, and ``tests/test_crossing_reports.py`` holds the count at
       45.99 and 46.0 dB.

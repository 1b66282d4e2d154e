Architecture review findings of rxlpf
=====================================

This page is the project's table of the findings of the architecture review of
``rxlpf``, the fully differential 1.5 MHz third-order Butterworth gm-C filter.
For each finding you can read its failing case in one line, its severity, the
fix that the design carries, and what covers it in this repository today. That
is a test or a run that exists, or else the row of ``signoff/pending`` that
stands for the finding until its part is built. Only the unit transconductor
``rxlpf_gm`` and the tables and sizing stages are built so far, so most
findings are covered only by a pending row.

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
       The trim itself is pending as ``hodgmcsizer:trim``, with
       ``rxlpf:spec:f3db`` and ``rxlpf:spec:f3db_mc``.
   * - DR-2
     - Binding rows with samples ran at tt only.
     - The binding rows had ``samples = 30`` and no corner list, so signoff
       judged them at tt alone and never at ss or ff.
     - serious
     - Each binding row written at the corners and again over mismatch, psrr
       with samples at every corner.
     - ``signoff/rxlpf.limits.toml`` writes every binding row at the three
       corners and again with ``samples = 30`` at tt, and ``psrr`` with 30
       samples at every corner. The spec check of the sign-off run lists these rows as
       open.
   * - DR-3
     - Integrator loss from load and drain conductance.
     - An L = 1 um load (gds/ID 0.22 to 0.33 /V) costs node 1 up to 0.24 of
       Gm, so the stopband reads 24.7 dB at ff with code 7.
     - serious
     - Loads with L of at least 2 um and at most 5% loss, conductances in the
       ladder and lcapy models, predistortion.
     - ``hodgmcsizer:load``, ``hodgmcsizer:ladder``,
       ``rxlpf:spec:stopband``, ``hodgmcsizer:row:gain``
   * - DR-4
     - Common-mode window at ss, -40 C, 1.14 V judged by Vdsat.
     - A load at 0.15 V of VSD gives about -41 dBc of HD3 by itself, and a
       pair Vgs of 0.754 V closes the planned window.
     - serious
     - Window judged by load linearity, pair near gm/ID 14, tail in weak
       inversion, window printed at every corner and crossing.
     - The sizing report (``doc/reports/rxlpf_sizing.txt``) prints the window
       at every corner and crossing with the 0.22 V load bound, and the test
       ``tests/test_sizing.py`` holds its flag of an empty window. The
       crossing runs are pending as ``hodgmcsizer:crossings``, with
       ``rxlpf:spec:hd3``.
   * - DR-5
     - The quarter-width reference fault may void the run instead of failing
       the row.
     - At four times the current the stack needs about 1.5 V, so a failed
       search measure voids the run, which signoff counts as a crash.
     - serious
     - Tails and load fixed parts scale from one reference, ac bench to 20 MHz
       with its search measures under may_fail, fault run on the schematic
       before layout.
     - ``hodgmcsizer:fault:quarter_ref``, ``hodgmcsizer:bias``,
       ``rxlpf:spec:f3db``
   * - DR-6
     - Node 3 cannot keep the shared trim ratio with the 0.5 pF load.
     - The load leaves 15.2 units of MIM at node 3, and scaled switched units
       move it 0.825 to 1.175 while the other nodes move 0.8 to 1.2.
     - minor
     - Load taken out of the fixed part of node 3 only.
     - ``hodgmcsizer:trim``, ``hodgmcsizer:caparray``
   * - DR-7
     - Start-up never simulated at ss, -40 C, 1.14 V.
     - There the nfet and pfet thresholds add to 1.25 V, above the supply, and
       the ramp was planned at the three corners only.
     - minor
     - Single-threshold start-up, no nfet Vgs and pfet Vsg in series, ramps at
       both low-supply crossings.
     - ``hodgmcsizer:bias``, ``hodgmcsizer:startup``,
       ``hodgmcsizer:crossings``
   * - DR-8
     - Supply current per unit too low.
     - About 8 uA per unit was budgeted, but a 19 uS unit at gm R = 1 needs
       6.3 uA per side at tt and 8.7 uA at ff, 85 C, 1.14 V.
     - minor
     - Budget from Gm = gm/(2 + gm R), worst case at ff, 85 C, 1.14 V.
     - In part the sizing report, which gives the current budget of the
       block at every corner and crossing from the tables (5.85 uA per side
       at tt, 9.03 uA at ss_rclow), and the operating-point run of
       ``rxlpf_gm`` at tt, which agrees with it. Rows ``rxlpf:spec:idd`` and
       ``rxlpf:spec:idd_mc`` are pending.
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

A second reading of the plan gave one more case. Nothing was simulated for it,
because the bias is not built, so it is held for the plan as a rule that the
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
     - held for the plan (nothing simulated, because the bias is not built)
     - The start-up bench ramps avdd in 10 us and in 10 ms, restarts after a
       supply dip, and starts once at full supply from the multiplier forced
       into its zero-current state, at every corner and crossing.
     - ``hodgmcsizer:startup``

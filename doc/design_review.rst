Design review faults
====================

Each fault found in the design review of the architecture, with the fix in driftaudit
and the test or run that covers it. A fault whose part is not built yet says so and
names its row in ``signoff/pending``. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 46 40

   * - id
     - severity
     - fix, or reason for none
     - covered by
   * - B1
     - high
     - Decks load the models with the include lines of the ``.lib PROCESS`` section of
       ``libs.tech/combined/sky130.lib.spice``, with absolute paths (``models.tcl``). No
       glob over ``continuous/``.
     - ``tests/models.test``: nfet_01v8 W=1 L=0.15 at Vgs = Vds = 1.6 V, direct includes
       against the ``.lib`` line, agree within 0.1 % at tt, ss and ff (365.49, 310.80 and
       431.06 uA by both routes in the run that wrote the test).
   * - B2
     - high
     - The timed path is to start at the shifter input with an ideal ramp at the low rail,
       every later cell in the VPWR domain. Not built yet.
     - Nothing yet. Pending row ``own:sta:paths``.
   * - L1
     - high
     - Every transient's start and end level and every DC operating point is checked
       against the rail the function gives (10 %), and a job that fails the check leaves
       its cell unwritten. lsbuf_lh_isowell_4 is simulated on a copy with ``a_424_82#``
       joined to VGND, written to ``build/CORNER/`` and given to sign-off by the
       ``netlist`` key, and the kit findings report the floating rail.
     - ``tests/measure.test``, ``tests/power.test`` (each bound just inside and just past),
       ``tests/shifters.test`` (the kit's subcircuit fails the DC check with A low, the
       joined copy passes), ``tests/findings.test``. In the CI sample run sign-off's logic
       check passes on the joined copy at every corner.
   * - L2
     - high
     - The deck fault (the shifter input stage fed from VPWR while the input still swings to
       the low rail) is planted on lsbuf_lh_hl_isowell_tap_2 and on lsbuf_lh_isowell_4 and
       judged at the crossing corner, where both are written. The related_power_pin fault
       is planted on tap_2's A.
     - Sign-off ``faults`` in the CI sample run: both deck faults are caught by the fall
       delay item of ``arcs`` at tt_025C_1v80_lv1v20 (75 ps in the table against 1188 ps in
       ngspice for tap_2). The related_power_pin fault on tap_2's A is caught by the own pg
       audit of the written library (``bin/driftaudit pgaudit`` names
       ``related_power_pin``), also in sign-off ``faults``.
   * - L3
     - medium
     - The window of each point is the lead, the ramp and twice the shipped delay plus slew
       there. The output must be within 1 % of its rail at the end, else the point is rerun
       with the window doubled, at most three times, then fails. Every point echoes its
       index, so a missing value is tied to its point.
     - ``tests/plan.test`` (window sizing, reruns counted to the fourth try),
       ``tests/measure.test``. The CI sample run reruns points at every corner and ends
       with no failed job.
   * - L4
     - medium
     - ``signoff/left_out`` is read by the writer and paired with its pending row. A
       left-out corner has no ``lib`` in ``signoff/driftaudit.toml``.
     - ``tests/leftout.test``, ``tests/report.test``. The CI sample leaves out
       ss_n40C_1v28, ss_100C_1v60 and ss_150C_1v60_lv1v20 this way.
   * - L5
     - medium
     - Every leakage state of every cell at every CI corner is compared with a second run, a
       plain ``.op`` deck whose printed branch currents are read, within 5 % or 1 pW. States
       under 1 pW are reported as under the floor, not as agreement. The check fails unless
       some cell has two states over 5 pW that differ by more than two times, where a
       doubled or swapped state would show.
     - ``bin/driftaudit crosscheck`` in ``make test``: in the CI sample run of the seven
       cells, 93 states agree and 27 are under the floor (all 20 states at ss_n40C_1v28
       among them). isobufsrc_8 gives the telling pair at tt_025C_1v80, ff_n40C_1v95,
       ss_100C_1v60 and both own corners, and lsbuf_lh_isowell_4 at the crossing corner.
       ``tests/power.test`` tests the bound and the pair rule.
   * - M1
     - high
     - A corner that misses the kit median is left out and listed with its figure.
     - Drift run of the CI sample, seven cells on plain netlists: tt_025C_1v80 14.41 %,
       ss_n40C_1v28 22.85 %, ff_n40C_1v95 13.92 %, ss_100C_1v60 23.27 %, against 25 %. With
       the three isolation cells alone the two ss corners missed (27.10 % and 25.87 %) and
       were left out; the medians by cell in ``reports/ci-sample.md`` show that
       isobufsrc_8, inputiso1p_1 and inputiso0n_1 still carry more than 25 % at
       ss_n40C_1v28, and isobufsrc_8 and lsbuf_lh_isowell_4 at ss_100C_1v60.
   * - M2
     - high
     - The report is to attribute the drift per arc class to parasitics and to the model
       revision. Not built yet.
     - Nothing yet. Pending row ``own:report:figures``.
   * - R1
     - high
     - An own corner is written only while its anchor passes the kit median with the same
       netlists, models and method. The left-out check fails when an own corner is present
       over a failing or missing anchor item, and when a row is no longer true.
     - ``tests/leftout.test``. With the three isolation cells the anchor ss_100C_1v60
       missed at 25.87 % and the hot corner was left out, while its tables passed sign-off's
       arcs there, the case the fault describes. With all seven cells the anchor passes at
       23.27 %, so the hot corner is written and its sample committed, and the left-out
       check holds that state in every run.
   * - R2
     - medium
     - Each input-pin power group carries a ``when`` holding only the states in which its
       edge cannot move the output (``SLEEP`` for A of isobufsrc_8, ``!A`` for SLEEP), and
       a pin whose every edge moves the output gets none. One active cycle's energy in
       OpenSTA is compared with ngspice.
     - ``bin/driftaudit cycle`` in ``make test``: isobufsrc_8 at tt_025C_1v80_lv1v20, slew
       0.07 ns, load 10 fF, A up and down with SLEEP low. On the written library OpenSTA
       gives 0.1472 pJ against 0.1483 pJ from ngspice (-0.74 %, bound 5 % or 1 fJ). On the
       kit's own tt_025C_1v80 tables, whose input-pin groups have no ``when``, the same
       check gives 0.1806 pJ (+21.8 %), the double count the fault describes
       (``tests/cycle.test``).
   * - O1
     - high
     - lpflow_clkinvkapwr_1 is characterised and written with the other cells. Tables whose
       refined index is longer than the template get a template of their own shape, since
       abc asserts on a mismatch.
     - ``bin/driftaudit synth`` in ``make test``: ``abc -liberty`` maps the clamp design
       onto each of the six written libraries of the CI sample run, to one isobufsrc_8 and
       one inputiso1p_1. ``tests/synth.test`` shows the failure without the inverter.
   * - O2
     - medium
     - Each table starts on exactly the shipped ``index_1`` and ``index_2``, including
       loads past ``max_capacitance``, and refinement only adds points between them.
     - ``tests/liberty.test`` (the ss_100C_1v60 load index of isobufsrc_8 reaches 0.920 pF
       against a max_capacitance of 0.264 pF), ``tests/table.test`` (shipped points must
       stay in the index).
   * - C1
     - high
     - The writer puts every measured cell and corner into ``build/lib-all``, which only the
       drift run reads. ``signoff/left_out`` governs ``build/lib`` and the ``lib`` keys of
       ``signoff/driftaudit.toml``.
     - ``tests/report.test``. The drift run of the CI sample gives the
       ``ss_100C_1v60/plain`` item while that corner is left out of ``build/lib``.

Design review faults
====================

Each fault found in the design review of the architecture and in the review of the landed
slices, with its failing case, the fix in driftaudit and the test or run that covers it.
Faults B1 to C1, S1 to S6, P1 to P5 and LR1 to LR5 carry the ids of the design review. CR1
to CR14 are the failing cases of the code review of main at cfd7a9a, by their number there,
and its items 11, 12 and 13 are S1, S5 and S6. RS1 to RS15 are the items of the review of
the study and the stage files at 00a96a4, by their number there. K1 and K2 were found later. A fault whose part is not
built yet says so and names its row in ``signoff/pending``. Figures name the run that made
them.

.. list-table::
   :header-rows: 1
   :widths: 5 6 27 31 31

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by

   * - B1
     - high
     - A glob over ``libs.tech/combined/continuous/`` loads all five
       ``parameters_fet_*.spice``, the last one read wins, so ss and ff decks simulate
       tt devices, and ``test.spice`` ends the deck.
     - Decks load the models with the include lines of the ``.lib PROCESS`` section of
       ``libs.tech/combined/sky130.lib.spice``, with absolute paths (``models.tcl``). No
       glob over ``continuous/``.
     - ``tests/models.test``: nfet_01v8 W=1 L=0.15 at Vgs = Vds = 1.6 V, direct includes
       against the ``.lib`` line, agree within 0.1 % at tt, ss and ff (365.49, 310.80
       and 431.06 uA by both routes in the run that wrote the test).
   * - B2
     - high
     - inputiso1p_1 in the low domain in front of the shifter would be timed from a 1.6
       V library at a 1.2 V supply, about 15 % short on the path.
     - The timed path is to start at the shifter input with an ideal ramp at the low
       rail, every later cell in the VPWR domain. Not built yet.
     - Nothing yet. Pending row ``own:sta:paths``.
   * - L1
     - high
     - lsbuf_lh_isowell_4 on the kit SPICE simulates without error but does not switch,
       so its DC figures would be reported as measurements.
     - Every transient's start and end level and every DC operating point is checked
       against the rail the function gives (10 %), and a job that fails the check leaves
       its cell unwritten. lsbuf_lh_isowell_4 is simulated on a copy with ``a_424_82#``
       joined to VGND, written to ``build/CORNER/`` and given to sign-off by the
       ``netlist`` key, and the kit findings report the floating rail.
     - ``tests/measure.test``, ``tests/power.test`` (each bound just inside and just
       past), ``tests/shifters.test`` (the kit's subcircuit fails the DC check with A
       low, the joined copy passes), ``tests/findings.test``. In the CI sample run
       sign-off's logic check passes on the joined copy at every corner.
   * - L2
     - high
     - The deck and related_power_pin faults planted on a cell that is left out change
       no item and are never caught.
     - The deck fault (the shifter input stage fed from VPWR while the input still
       swings to the low rail) is planted on lsbuf_lh_hl_isowell_tap_2 and on
       lsbuf_lh_isowell_4 and judged at the crossing corner, where both are written. The
       related_power_pin fault is planted on tap_2's A.
     - Sign-off ``faults`` in the CI sample run: both deck faults are caught by the fall
       delay item of ``arcs`` at tt_025C_1v80_lv1v20 (75 ps in the table against 1188 ps
       in ngspice for tap_2). The related_power_pin fault on tap_2's A is caught by the
       own pg audit of the written library (``bin/driftaudit pgaudit`` names
       ``related_power_pin``), also in sign-off ``faults``.
   * - L3
     - medium
     - A fixed ``tstop`` cuts off slow points at 5 ns and 10 ns input slews, ngspice
       still exits 0, and an energy window cut short reads low.
     - The window of each point is the lead, the ramp and twice the shipped delay plus
       slew there. The output must be within 1 % of its rail at the end, else the point
       is rerun with the window doubled, at most three times, then fails. Every point
       echoes its index, so a missing value is tied to its point.
     - ``tests/plan.test`` (window sizing, reruns counted to the fourth try),
       ``tests/measure.test``. The CI sample run reruns points at every corner and ends
       with no failed job.
   * - L4
     - medium
     - A cell that misses sign-off ``arcs`` is already in the written library, and a
       missed delay cannot be pending in kind models.
     - ``signoff/left_out`` is read by the writer and paired with its pending row. A
       left-out corner has no ``lib`` in ``signoff/driftaudit.toml``.
     - ``tests/leftout.test``, ``tests/report.test``. An earlier CI sample run of the
       three isolation cells left out ss_n40C_1v28, ss_100C_1v60 and ss_150C_1v60_lv1v20
       this way.
   * - L5
     - medium
     - At ss_n40C_1v28 every leakage state is under 0.4 pW, so the 5 % or 1 pW bound
       accepts a doubled or swapped state.
     - Every leakage state of every cell at every CI corner is compared with a second
       run, a plain ``.op`` deck whose printed branch currents are read, within 5 % or 1
       pW. States under 1 pW are reported as under the floor, not as agreement. The
       check fails unless some cell has two states over 5 pW that differ by more than
       two times.
     - ``bin/driftaudit crosscheck`` in ``make test``: in the CI sample run of the seven
       cells at cfd7a9a, 93 states agree and 27 are under the floor (all 20 states at
       ss_n40C_1v28 among them). isobufsrc_8 gives the telling pair at tt_025C_1v80,
       ff_n40C_1v95, ss_100C_1v60 and both own corners, and lsbuf_lh_isowell_4 at the
       crossing corner. ``tests/power.test`` tests the bound and the pair rule.
   * - M1
     - high
     - On plain netlists the method missed the 25 % kit median at both ss corners with
       five of the cells (27 % and 29 %).
     - A corner that misses the kit median is left out and listed with its figure.
     - Drift run of the CI sample, seven cells on plain netlists, in the run of
       ``.ci/run`` on a clean clone at 1dfd1ca: tt_025C_1v80 14.03 %, ss_n40C_1v28
       22.36 %, ff_n40C_1v95 13.55 %, ss_100C_1v60 21.78 %, against 25 %. With the three
       isolation cells alone the two ss corners missed (27.10 % and 25.87 %) and were
       left out. The medians by cell in ``reports/ci-sample.md`` show the isolation cells
       above 25 % at ss_n40C_1v28. The full run (``make full`` at add5859,
       ``reports/full-drift.md``) passes at all 16 shipped corners, from 12.36 %
       (ff_n40C_1v56) to 22.46 % (ss_n40C_1v76), so no corner is left out.
   * - M2
     - high
     - The ss drift is mostly a revision of the device models, which no choice of
       netlist or method here removes.
     - The report is to attribute the drift per arc class to parasitics and to the model
       revision. The study gives the drift per class on plain netlists, and the split is
       not built yet.
     - ``tests/study.test`` (``study-class-*``) for the figures per class. Nothing yet
       for the split. Pending row ``own:report:attribution``.
   * - R1
     - high
     - The hot corner was held by ``arcs`` alone, which cannot see what the plain
       netlists and models lack, while its anchor misses the kit median.
     - An own corner is written only while its anchor passes the kit median with the
       same netlists, models and method. The left-out check fails when an own corner is
       present over a failing or missing anchor item, and when a row is no longer true.
     - ``tests/leftout.test``. With the three isolation cells the anchor ss_100C_1v60
       missed at 25.87 % and the hot corner was left out while its tables passed
       sign-off's arcs there. With all seven cells the anchor passes, so the hot corner
       is written and its sample committed, and the left-out check holds that state in
       every run.
   * - R2
     - medium
     - Input-pin ``internal_power`` without a ``when`` applies to every edge, so OpenSTA
       counts the inverting input stage of isobufsrc_8 twice.
     - Each input-pin power group carries a ``when`` holding only the states in which
       its edge cannot move the output (``SLEEP`` for A of isobufsrc_8, ``!A`` for
       SLEEP), and a pin whose every edge moves the output gets none. One active cycle's
       energy in OpenSTA is compared with ngspice.
     - ``bin/driftaudit cycle`` in ``make test``: isobufsrc_8 at tt_025C_1v80_lv1v20,
       slew 0.07 ns, load 10 fF, A up and down with SLEEP low, in the CI sample run of
       ``tests/run`` on a clean clone of main at 75bf6d4 OpenSTA gives 0.1472 pJ against
       0.1483 pJ from ngspice (-0.73 %, bound 5 % or 1 fJ). On the kit's own
       tt_025C_1v80 tables, whose input-pin groups have no ``when``, the same check
       gives +21.8 % (``tests/cycle.test``, ``cycle-kit``).
   * - O1
     - high
     - With the six cells alone Yosys's abc cannot find an inverter and crashes on any
       design.
     - lpflow_clkinvkapwr_1 is characterised and written with the other cells. Tables
       whose refined index is longer than the template get a template of their own
       shape, since abc asserts on a mismatch.
     - ``bin/driftaudit synth`` in ``make test``: ``abc -liberty`` maps the clamp design
       onto each of the six written libraries of the CI sample run, to one isobufsrc_8
       and one inputiso1p_1. ``tests/synth.test`` shows the failure without the
       inverter.
   * - O2
     - medium
     - A load index capped at ``max_capacitance`` differs from the kit's and loses the
       points beyond ``max_transition``.
     - Each table starts on exactly the shipped ``index_1`` and ``index_2``, including
       loads past ``max_capacitance``, and refinement only adds points between them.
     - ``tests/liberty.test`` (the ss_100C_1v60 load index of isobufsrc_8 reaches 0.920
       pF against a max_capacitance of 0.264 pF), ``tests/table.test`` (shipped points
       must stay in the index).
   * - C1
     - high
     - A corner left out of ``build/lib`` has no file for the drift run's ``lib``, so
       sign-off errors and the left-out check can never hold.
     - The writer puts every measured cell and corner into ``build/lib-all``, which only
       the drift run reads. ``signoff/left_out`` governs ``build/lib`` and the ``lib``
       keys of ``signoff/driftaudit.toml``.
     - ``tests/report.test``. The drift run of the CI sample gives the
       ``ss_100C_1v60/plain`` item while that corner is left out of ``build/lib``.
   * - S1
     - high
     - With the crossing sample read first and the shipped tt_025C_1v80 library second,
       OpenSTA names our isobufsrc_8 but times it and books its leakage from the shipped
       file, without a warning.
     - The cycle check reads the shipped library of the anchor first and ours last, and
       fails unless the isobufsrc_8 leakage OpenSTA reports is ours, naming the library
       whose value it got. The README has a section on reading the written library
       beside the shipped one.
     - ``tests/cycle.test`` (``cycle-order-*`` with OpenSTA in both orders,
       ``cycle-leakage-*``). In the CI sample run of ``.ci/run`` on a clean clone at
       1dfd1ca the check passes with our leakage of 5.47e-12 W reported. With the order
       reversed OpenSTA reports the shipped 1.054e-11 W and the check names the shipped
       file (``cycle-order-reversed``).
   * - S2
     - high
     - At ss_100C_1v60 the shipped ``cell_leakage_power`` is 437 to 3385 times ours, and
       the report showed it as one median.
     - The study gives the kit's ``cell_leakage_power`` over ours per cell at every
       shipped corner, and simulates one state of lsbuf_lh_hl_isowell_tap_2 (A) and of
       isobufsrc_8 (A&!SLEEP) again at ss_100C_1v60 and tt_025C_1v80 on the plain SPICE,
       on the layout from ``signoff extract`` and on the older ``libs.tech/ngspice``
       models, beside the kit's value. It says that no netlist and model here reproduces
       the shipped hot leakage. A cell beyond a factor of two either way, both figures at
       least 1 pW, is a finding.
     - ``tests/study.test`` (``study-class-leakage-*``, ``study-leakage-*``). In the
       study of the CI sample run of ``.ci/run`` on a clean clone at 1dfd1ca the kit is
       439 to 3385 times ours at ss_100C_1v60, and at the two states it is 327 and 624
       times ours, while the extracted layout gives 1.16 and 1.40 times and the older
       models 0.18 and 0.19 times. In the full run at add5859 (``reports/full-drift.md``,
       section Readings) the median over the cells above 1 pW departs by more than two
       times at ff_100C_1v65, ff_100C_1v95, ff_n40C_1v76, ff_n40C_1v95, ss_100C_1v40,
       ss_100C_1v60 and tt_100C_1v80, every 100 C corner above by 20 to 730 times, and
       every cell lies under the floor at four cold ss corners.
   * - S3
     - medium
     - The hot library's delays are 0.61 to 0.83 times the shipped ss_100C_1v60 tables,
       so a path through it is shorter than with the shipped cells.
     - The study gives the anchor's signed median per arc class beside each own corner,
       saying that the own corner is held to ngspice only. The first comment of every
       written library names the models file and section and the netlists, and above
       125 C states that every figure is a model extrapolation.
     - ``tests/study.test`` (``study-class-anchor``, ``study-class-table-rows``),
       ``tests/writer.test`` (``writer-comment-*``). In the study of the CI sample run of
       ``.ci/run`` on a clean clone at 1dfd1ca the kit at ss_100C_1v60 is slower than
       ours by a median of 28.4 % on rise delays, 24.1 % on fall delays, 17.9 % on rise
       slews and 26.2 % on fall slews.
   * - S4
     - medium
     - Given our library alone, abc builds ordinary logic (a 4-bit counter) from
       isolation and always-on cells.
     - The flow-like Yosys check is to instantiate the clamp cells and map ordinary
       logic onto the shipped library with the lpflow cells ``dont_use``. Not built yet.
     - Nothing yet. Pending row ``own:synth:flow``.
   * - S5
     - medium
     - In the kit SPICE the PMOS devices of clkbufkapwr_2 and clkinvkapwr_1 run from
       KAPWR in VPB, while the Liberty gives VPB as the ``related_bias_pin`` of VPWR,
       which reaches no device.
     - The pg audit compares each ``related_bias_pin`` with the wells of the devices on
       each supply, from the netlist, on the shipped and the written libraries, with the
       fix a designer can make (tie VPB to KAPWR). The writer moves ``related_bias_pin :
       VPB`` from VPWR to the backup_power pin of an always-on cell.
     - ``tests/pgaudit.test`` (``pgaudit-bias-*``: the kit cells, consistent case
       netlists, both pg_pin orders, an absent, empty or garbled bias pin, a well on an
       internal net), ``tests/writer.test`` (``writer-always-on-*``). In the run at
       75bf6d4 the audit of the 16 shipped corners raises the row 32 times (both cells
       at every corner), and the pg audit of the six written libraries raises none.
   * - S6
     - high
     - After refinement, simulated centres of isobufsrc_8 delay tables stayed over the
       full 5 % or 2 ps bound between grid points (at ss_100C_1v60, 2.58 ns and 34.9 fF,
       257.3 ps simulated against 243.2 ps interpolated).
     - Refinement tests every simulated point off the grid and serves points over the
       full bound before those over half of it, with one count of 16 added points per
       axis. An arc still over the bound when its count is spent is printed with its
       worst point and its cell is left out through a ``centre`` row of
       ``signoff/left_out``. ``bin/driftaudit centres`` reads every written table and
       every stored point.
     - ``tests/plan.test`` (``plan-refine-bend``: a bend that needs nine added slew
       points, ``plan-refine-limit-*``), ``tests/table.test`` (order and tiers),
       ``tests/centres.test``. In the run at 75bf6d4 no point is left over half the
       bound at any corner (19, 6, 42, 74, 19 and 95 before), and in the CI sample run
       of ``.ci/run`` on a clean clone at 1dfd1ca ``bin/driftaudit centres`` checks
       20794 stored points in the 240 tables of ``build/lib``, none over the bound.
   * - P1
     - high
     - A plain DC point of tap_2 with VPWRIN at 0 V lands on the latch's metastable
       point.
     - The study's power-down section (``decks/powerdown.sp``) ramps the input rail and A
       to 0 V in a transient from each powered input state and holds 1 s, rerunning with
       a tenfold hold while X, a latch node or a supply current still moves. A DC point or
       held state whose latch nodes (``a_714_47#``, ``a_620_911#``) lie within 10 % of
       VPWR of each other is rejected as metastable. A held X off its rails by more than
       10 % of VPWR, or held VPWR power above ten times the powered-on leakage, is a
       finding with its fix.
     - ``tests/study_powerdown.test`` (``study-powerdown-metastable``,
       ``study-powerdown-held-metastable``, ``study-powerdown-power-limit``,
       ``study-powerdown-second-run`` against a DC point from a nodeset). In the study of
       the CI sample (``reports/study.md``) tap_2 powered down from A low at
       tt_025C_1v80_lv1v20 holds X at 0 V and draws 1349 pW on VPWR, 146 times its
       powered-on leakage, where the plain DC point has both latch nodes at 1.595 V and
       7.1 pW.
   * - P2
     - medium
     - The kit sets ``max_transition`` to its worst table value cut to six decimals, so
       a plain comparison counts rounding as envelope breaks.
     - The envelope share counts a point only above ``max_transition`` by more than the
       file's printed resolution, the finest decimal place its limits carry (1e-6 ns in
       every kit and written file of the CI sample), on the kit's index points, with
       the refined points apart and the kit's share beside it.
     - ``tests/study.test`` (``study-envelope-threshold``, ``study-envelope-hand``,
       ``study-envelope-kit-shipped``: the kit's share at tt_025C_1v80 is 0 for all
       seven cells). In the study of the run at 4fe592d the kit's share is 0 at
       tt_025C_1v80, ss_n40C_1v28 and ff_n40C_1v95.
   * - P3
     - medium
     - An incomplete per-rail leakage split makes OpenSTA report 17.24 pW for 9.27 pW.
     - The two shifters are written with ``leakage_power`` and ``internal_power`` per
       ``related_pg_pin``. Each supply is booked with the primary_power pg_pin of its
       name or the one whose ``related_bias_pin`` names it (VPB with VPWR), and every
       rail is written for every ``when``, zeros included. The pg audit names a missing,
       unknown or doubled rail. ``bin/driftaudit rails`` runs ``report_power`` at input
       duty 0, 0.5 and 1 against a copy with the rails summed, and the crosscheck
       compares each rail's leakage and energy with its second run.
     - ``tests/rails.test`` (booking, the split writer, ``rails-one-point-tap2`` and
       ``rails-one-point-isowell`` against VPB tied to VPWR on one source: tap_2 with A
       low at tt_025C_1v80 gives 9.2328 pW on VPWR and 0.0757 pW on VPWRIN), the
       ``pgaudit-rails-*`` cases, fault ``leakage_rail_tap_2`` (caught by the pg audit), and
       the ``rails`` stage of ``tests/run`` (36 items at the six CI corners).
   * - P4
     - medium
     - At ss_n40C_1v28 both crossings are under 1 pW, so a finding would print a negative
       saving.
     - The crossing section reports a figure under 1 pW as under the floor with no
       ratio, gives the saving with its sign, and raises a finding only where the direct
       per-bit figure exceeds the shifted one by more than 1 pW.
     - ``tests/study_crossing.test`` (``study-crossing-ratio-floor``,
       ``study-crossing-ratio-under``, the finding cases at and past the floor, the
       negative saving, and the one-point runs against the receiver's devices alone and
       a settled transient). In the study of the CI sample run of ``.ci/run`` on a clean
       clone at 1dfd1ca (``reports/study.md``) the direct crossing at ss_n40C_1v28 is
       17.22 fW per bit and through tap_2 189.1 fW, with no ratio, a saving of
       -0.1719 pW and no finding.
   * - P5
     - medium
     - ``write_sdf`` with three digits moves a path by up to 0.9 ps.
     - SDF is to be written with six digits and compared within 0.1 ps. Not built yet.
     - Nothing yet. Pending row ``own:sta:paths``.
   * - LR1
     - high
     - ``signoff extract`` on lsbuf_lh_isowell_4 exits with "the port VGND is open", and
       ``joined = ["VGND"]`` alone leaves ``a_424_82#`` unmatched, so an extracted run
       would fail on every landing.
     - The extracted set is not built. Its ``[[cell]]`` for isowell_4 is to carry
       ``joined = ["VGND"]`` and ``schematic`` naming the joined copy.
     - Nothing yet. Pending row ``own:netlists:extracted``.
   * - LR2
     - high
     - A hold of inputisolatch_1 defined by a 10 % push-out has no value, because a D
       edge after the latch closes moves no output.
     - The latch is not built. Hold is to be the least offset at which Q keeps its
       stored level with any glitch under 10 % of the swing, and sign-off is to be told
       with ``differs``.
     - Nothing yet. Pending row ``own:cells:drives``.
   * - LR3
     - medium
     - Three more cells, the latch's constraints and the extracted set at tt would bring
       the CI sample to 47 to 60 minutes on two workers.
     - Not built. The constraint search is to start from a bracket around the kit's
       value, and CI is to stay under 40 minutes on two workers.
     - Nothing yet. Pending rows ``own:cells:drives`` and ``own:netlists:extracted``.
   * - LR4
     - medium
     - A sweep point anchored on process and VPWR alone matches two shipped corners, and
       the median over all cells passes while a shifter alone misses.
     - The sweep is not built. Its anchor is to match process, VPWR and temperature and
       be judged by the shifters' own median.
     - Nothing yet. Pending row ``own:corners:supplies``.
   * - LR5
     - medium
     - bleeder_1's SHORT input has a shipped capacitance and power tables, which a plan
       of pg_pins and leakage alone would leave out, so OpenSTA would load its driver
       with 0 fF.
     - bleeder_1 is not built. SHORT's capacitance and input power are to be measured as
       for any input and go to the own cross-checks.
     - Nothing yet. Pending row ``own:cells:drives``.
   * - CR1
     - high
     - With the inputiso0n_1 row dropped from ``left_out`` and its failing items kept in
       the drift report, the left-out check found no problem, so the cell would be
       written.
     - Every failing arcs item (delay, slew, capacitance, leakage, energy) and every
       failing reference item needs a ``left_out`` row for its cell at that corner or
       for the corner. A present corner without arcs items, and an item with an unknown
       status or a name that is no part, fail.
     - ``tests/leftout.test`` (``leftout-unlisted-1.1`` to ``1.8``, the failing item
       first and last among passing ones, ``leftout-item-1.1`` to ``1.5``,
       ``leftout-run-1.4``).
   * - CR2
     - high
     - A crosscheck that throws leaves an older ``build/report/CHECK.csv``, which the
       sample report read as current.
     - Each own check removes its figure file before it runs and writes the new one
       under a temporary name, and ``bin/driftaudit cycle`` removes ``cycle.txt``
       likewise. The sample report refuses any figure file older than the newest
       ``measured.tcl`` of its corners, naming both files.
     - ``tests/checks.test`` (``checks-run-stale``), ``tests/cycle.test``
       (``cycle-command-stale``), ``tests/report.test`` (``report-sample-stale``,
       ``-same-second``, ``-stale-newest``).
   * - CR3
     - high
     - ``max_capacitance`` with no task and ``energy`` with no point passed with 0 of 0,
       and a cell missing from the written library or an input pin without
       ``internal_power`` was skipped silently.
     - Each is a failure naming the corner, cell or pin. A part that
       ``signoff/left_out`` keeps out is counted as excluded, an output whose
       max_capacitance stays the shipped value and an input pin whose every edge moves
       the output are counted as notes.
     - ``tests/checks.test`` (``checks-maxcap-no-task``, ``checks-written-*``,
       ``checks-energy-pin-*``, ``checks-energy-arc-*``). In the CI sample run of
       ``.ci/run`` on a clean clone at 1dfd1ca: max_capacitance 16 passed and 26 notes,
       leakage 123 passed, 45 under the floor and 6 notes, energy 240 passed and 24
       notes.
   * - CR4
     - high
     - A cell missing from ``measured.tcl`` only printed to stderr and ``characterise``
       and ``write`` exited 0, and ``bin/driftaudit pgaudit`` audited only the cells a
       written library holds.
     - ``write_libraries`` names the corner and cell and fails. The pg audit of the
       written libraries fails on a described cell missing from ``build/lib`` unless
       ``signoff/left_out`` names it or its corner.
     - ``tests/report.test`` (``report-not-measured``, ``report-write-command-missing``,
       ``report-merge-keeps``), ``tests/pgaudit.test`` (``pgaudit-missing-*``,
       ``pgaudit-run-*``).
   * - CR5
     - medium
     - ``make full`` succeeded with no recipe.
     - The target fails and prints its pending row ``own:corners:full`` until the full
       run is built.
     - ``tests/make.test``.
   * - CR6
     - high
     - ``tests/run`` accepted SIGNOFF PARTIAL from a whole sign-off run.
     - Only SIGNOFF PASS or SIGNOFF OPEN passes the sign-off stage. The drift run, which
       runs with ``--only``, keeps its own stage.
     - ``tests/verdict.test`` (nine last lines, garbled and empty ones among them).
   * - CR7
     - medium
     - The sample report showed a missing reference item as not compared, turned a kit
       value of 0 into 0 % or 100 %, dropped unmatched kit states and groups from the
       medians silently, listed a failed cell as left out, and typed its bounds, corners
       and cell counts into the text.
     - A missing item, a failed or unrecorded cell and a garbled check file are errors.
       Kit zeros and unmatched kit entries are counted and printed. Bounds, corners,
       cells and the cycle cell are read from where they are defined, and the kit bound
       from sign-off's item text.
     - ``tests/report.test`` (``report-sample-no-reference-item``,
       ``report-relative-zero``, ``report-power-differences``,
       ``report-sample-failed-cell``, ``report-sample-definitions``,
       ``report-pg-audit-cells``).
   * - CR8
     - medium
     - Tests in ``decks.test``, ``power.test``, ``cycle.test`` and ``runner.test``
       passed on any error, and a level test in ``cycle.test`` checked one side.
     - Each test compares the message, and the levels are tested just inside and just
       past on both sides. Two of the new tests failed on the product (a garbled power
       in the leakage pair rule, a garbled table energy), and the product was fixed.
     - The rewritten tests, with ``power-telling-garbled-small``,
       ``power-energy-garbled-table``, ``cycle-window-*`` and ``cycle-grid-*-share``.
   * - CR9
     - medium
     - Three mutants survived: the input edge of an arc deck swapped, the own-check
       counts of the sample report, and the ``max_capacitance`` slew comparison.
     - The input edge comes from one procedure used by the deck and the energy table.
       The sample report is run on a small build. The slew comparison is a procedure of
       its own, two-sided, that refuses garbled input.
     - ``tests/plan.test`` (``plan-edge-*``: inputiso1p_1 A to X fall from an input
       fall, clkinvkapwr_1 A to Y rise from an input fall, and the other edges),
       ``tests/report.test`` (``report-sample-checks`` with two passing, one failing and
       one under-floor row), ``tests/checks.test`` (``checks-slew-1v55``,
       ``checks-slew-1v60`` against 1.5039 ns, the 2 ps floor at 0.03 ns).
   * - CR10
     - medium
     - The product set ``TMPDIR`` for its whole process, and only ``.ci/run`` applied
       the ``PDK_ROOT`` default.
     - Only the Yosys child gets ``TMPDIR=/tmp``. One lookup gives ``/opt/pdk`` when
       ``PDK_ROOT`` is unset and an error when it is empty.
     - ``tests/synth.test`` (``synth-tmpdir-*``), ``tests/corners.test``
       (``corners-pdk-root-*``), ``tests/models.test``, ``tests/netlist.test``. The CI
       runs start with ``PDK_ROOT`` and ``TMPDIR`` unset.
   * - CR11
     - high
     - Item 11 of the code review.
     - See S1.
     - See S1.
   * - CR12
     - medium
     - Item 12 of the code review.
     - See S5.
     - See S5.
   * - CR13
     - high
     - Item 13 of the code review.
     - See S6.
     - See S6.
   * - CR14
     - low
     - The later releases of the specification were not on ``signoff/pending``.
     - Rows ``own:cells:drives`` (the 27 other lpflow cells by name),
       ``own:netlists:extracted`` and ``own:corners:supplies``.
     - ``tests/leftout.test`` (``leftout-pending-1.4``, ``1.5``: own rows are not
       left-out rows, and the committed lists agree).
   * - RS1
     - high
     - With a reference CSV a day older than ``measured.tcl`` the study printed that old
       file's class medians, while the sample report refused the same file.
     - ``study::inputs``, in the context before any section runs, holds every library of
       ``build/lib-all``, the reference CSV of each anchor and the drift report to
       ``report::fresh`` against the newest ``measured.tcl`` read, and the drift files
       also against the libraries, because a ``write`` after the drift run replaces
       what it judged. The sample report holds its drift files to the libraries too.
     - ``tests/study_context.test`` (``study-inputs-*``: each file a second older, the
       same second, the later corner in both orders, a write after the drift run, an
       own corner's anchor, each input missing; ``study-run-stale``),
       ``tests/report.test`` (``report-sample-stale-library``,
       ``report-sample-library-same-second``, ``report-sample-no-library``).
   * - RS2
     - high
     - A written table with two of its four cell centres stored passed the centres check
       as "2 centres within the bound".
     - Every cell centre that ``table::centres`` gives for a written table must be among
       the stored points, placed as refinement places them (``table::grid_place``), or
       the table fails naming each missing centre, also where a centre row leaves its
       cell out.
     - ``tests/centres.test`` (``centres-missing-*`` just inside and just past the match
       on each axis, ``centres-check-partial``, ``centres-check-partial-left-out``,
       ``centres-check-pass`` with all four stored). ``bin/driftaudit centres`` on a copy
       of the CI sample build of ``.ci/run`` at 00a96a4: 480 tables passed, every one of
       their cell centres stored.
   * - RS3
     - low
     - A ``left_out`` list holding one centre row at 99 % printed "1 rows true", though
       the left-out check skips centre rows.
     - The tally counts only the rows the check judged, and gives centre rows as left to
       the centres check.
     - ``tests/leftout.test`` (``leftout-run-2.1`` to ``2.3``: a centre row alone, a
       judged row alone, and both).
   * - RS4
     - medium
     - The study's header said "make test at commit" of the checkout, even when
       ``bin/driftaudit study`` ran alone on a build made at another commit.
     - The writer puts ``run.tcl`` (commit, marked when the checkout has local changes,
       date and command) beside each library of ``build/lib-all``, and ``write`` records
       itself as a rewrite. The header names the command that ran, ``tests/run`` when it
       ran there, and the build's commit and date from the records, listing them when
       the corners differ. A missing or garbled record fails the study.
     - ``tests/study_context.test`` (``study-record-*``, ``study-checkout``,
       ``study-inputs-records``, ``study-inputs-no-record``), ``tests/study_report.test``
       (``study-report-command``, ``-run-alone``, ``-run-caller``, ``-build-one``,
       ``-build-commits`` in both orders, ``-build-rewrite``, ``-header``).
   * - RS5
     - medium
     - The README asked for both figures at least 1 pW before a leakage-ratio finding, and
       the code only for one, so ours at 0.3 pW against the kit's 1.5 pW raised one.
     - The README's rule, because a ratio over a figure under the leakage check's floor
       says nothing. The floor is ``checks::leakage_floor``, read by the code and the
       report text.
     - ``tests/study_classes.test`` (``study-class-leakage-floor``: 0.99 and 1.01 pW on
       each side with the kit larger and ours larger, ``-floor-readme``,
       ``-findings``, ``-table``).
   * - RS6
     - low
     - The worst-delay finding printed the worst point's input slew as the
       ``default_max_transition`` limit.
     - The legal pick carries the slew limit, and the finding prints it.
     - ``tests/study_worst.test`` (``study-worst-finding-limit``, a worst point at 0.8 ns
       against a limit of 1.2 ns).
   * - RS7
     - medium
     - The printed resolution came from the chosen cells' ``max_transition``, so
       ``-cells`` with clkbufkapwr_2 alone gave 1e-5 ns at tt_025C_1v80 against 1e-6 ns
       for all seven.
     - The resolution is the finest decimal place of every ``max_transition`` and
       ``default_max_transition`` in the file, read from its text whatever cells are
       chosen. A value or line it cannot read fails with file and line.
     - ``tests/study_envelope.test`` (``study-envelope-resolution-cells``: one cell
       against seven on the kit's tt_025C_1v80 file, ``-unchosen`` and
       ``-unchosen-garbled``: a finer or garbled value on a cell not chosen,
       ``-garbled``, ``-unread``).
   * - RS8
     - medium
     - The class figures mixed the kit's own entries with its interpolations at the
       points refinement added (515 of 1005 rise-delay points at ss_100C_1v60), so the
       rise-delay signed median read -23.3 % where the kit's 490 index points give
       -28.5 %.
     - Each row of the drift run's reference CSV is placed by our table's slew and load
       on the kit's index of the same arc. Figures, findings and histograms stand on the
       kit's index points, with the figures over every point and an every-class row
       beside them. A row that no table answers fails with file and line, and a 90th
       percentile rank on .5 is stated to round up.
     - ``tests/study_classes.test`` (``study-class-hand`` against a hand calculation of
       both sets, ``-added-point``, ``-tolerance``, ``-outside-index``,
       ``-no-kit-table``, ``-no-own-arc``, ``-garbled-index``, ``-percentile-half`` at 5,
       15 and 25 sizes in both orders). The study in the CI sample run of ``.ci/run`` on
       a clean clone at 1dfd1ca gave -28.4 % against -22.7 %, and 24.8 % against 21.8 %
       over every class at ss_100C_1v60, the second equal to sign-off's kit median.
   * - RS9
     - low
     - Two mutants survived: ``reach`` returning the first load when a row is already at
       the limit and its first interval does not rise, and ``checks::telling`` at
       exactly twice the smallest power.
     - Tests only. The study's ``reach`` is now ``table::reach`` (RS15), and
       ``checks::telling`` is unchanged because no test found a fault.
     - ``tests/table.test`` (``reach-first-interval-flat``, ``reach-below-first-load``),
       ``tests/checks.test`` (``checks-telling-twice``, ``-past-twice``, ``-at-floor``,
       ``-past-floor``, each in both orders; both ``>=`` mutants fail them).
   * - RS10
     - high
     - ``bin/driftaudit audit`` rewrote ``findings.csv`` from scratch, so an audit after
       the study lost its 47 rows, and a garbled file was overwritten without a word.
     - ``findings::replace`` is the one write of ``findings.csv``. Each stage replaces
       the rows of its own sources (audit: ``kit SPICE`` and ``CORNER Liberty``;
       pgaudit: ``written``; study: ``study``), a row of another source is refused, and
       a file that cannot be read fails and is left as it was.
     - ``tests/findings.test`` (``findings-audit-keeps-study``,
       ``findings-audit-then-study``, ``findings-audit-wrong-columns``, ``-short-row``,
       ``-open-quote``, ``-empty``, ``findings-replace-other-source``),
       ``tests/cli.test`` (``cli-audit-after-study``, ``cli-audit-garbled``). Study then
       audit on a copy of the CI sample build of ``.ci/run`` at 00a96a4, with the code
       of the change, kept 47 study rows and 166 audit rows.
   * - RS11
     - medium
     - Libraries, reports, records and CSVs were written straight to their path, so a
       stage stopped half way left a truncated file. The one temporary-name writer used
       a fixed name shared by every process, and with a folder at the target it moved
       the file into the folder and returned success.
     - Every such write goes through ``report::write_text``, which writes
       ``PATH.PID.new``, deletes it and names the path on any failure, refuses a folder
       at the target and renames into place. ``jobs.tcl`` is rewritten whole each pass.
     - ``tests/write.test`` (``write-locked-folder``, ``write-close-fails``,
       ``write-rename-fails``, ``write-no-temporary``, ``write-own-temporary`` and the
       normal writes). ``write``, ``report``, ``report -sample``, ``pgaudit``,
       ``cycle``, ``audit``, ``crosscheck`` and ``characterise -corners
       tt_025C_1v80_lv1v20`` on a copy of the CI sample build of ``.ci/run`` at
       00a96a4 gave outputs byte-equal to those of the code at c3320d9, before the
       change.
   * - RS12
     - medium
     - A centre simulated at exactly 0 ns and over the bound crashed the centres check
       with a division by zero, and ``characterise`` had the same division.
     - The 2 ps floor alone judges such a point, its error is given in ps, and a centre
       row cannot hold against it. ``characterise`` prints it in ps with no row.
     - ``tests/centres.test`` (``centres-compare-zero-past``, ``-zero-past-low``,
       ``-zero-inside``, ``centres-describe-zero``, ``centres-row-zero``),
       ``tests/plan.test`` (``plan-over-zero``, interpolated 2.5 ps above and below).
   * - RS13
     - medium
     - ``bin/driftaudit characterise -corners tt_999C_9v99`` printed the sentence and then
       a Tcl stack trace, and ``audit`` ignored ``-corners`` and ``-cells``.
     - The command line prints the message alone with exit 1 (``-debug`` keeps the
       trace), refuses an unknown corner or cell with the known ones listed, and
       ``audit`` refuses options it cannot honour. Each command calls one worker.
     - ``tests/cli.test`` (``cli-corner-unknown``, ``cli-corner-nokit``,
       ``cli-cell-unknown``, ``cli-debug``, ``cli-audit-corners``, ``cli-audit-cells``).
   * - RS14
     - low
     - The README gave ``make characterise`` halfway down, and only ``.ci/run``
       installed tcllib and gnuplot.
     - The README opens with a quick start. ``bin/setup`` holds the one package list,
       which the make targets and ``.ci/run`` call, and runs ``apt-get`` only when a
       package is missing, failing with a sentence without root or ``apt-get``.
     - ``tests/make.test`` (``make-setup-list``, ``-present``, ``-dry``, ``-no-apt``,
       ``-not-root``, ``-no-dpkg``). ``.ci/run`` runs it first.
   * - RS15
     - low
     - The study was one file of 1861 lines, and its ``reach`` repeated the table's own
       load-at-limit search.
     - ``lib/driftaudit/study/`` holds a file per section (context and the shared table
       readers, drift by class, leakage at the hot end, envelope, worst delay, report
       assembly), and its tests are split the same way. ``table::reach`` serves the
       study and ``max_capacitance``, which keeps its own error for a row already above
       the limit at the first load.
     - ``tests/table.test`` (``reach-*``, among them ``reach-first-interval-flat``, the
       surviving mutant of RS9). The study run on a copy of the CI sample build of
       ``.ci/run`` at 00a96a4 gave a ``study.md`` equal to that run's apart from its run
       line and the wall time of the one-point runs, and byte-equal ``study.csv``,
       ``findings.csv`` and histograms.
   * - K1
     - high
     - ngspice ran without the kit's ``ngbehavior=hsa``, so pfet_01v8_hvt at W = 1.0 um
       took the narrower bin, slowing rising outputs at ff.
     - Each run folder holds the kit's ``spinit`` as ``.spiceinit``.
     - ``tests/direct/kit_mode.test``, ``tests/runner.test``.
   * - K2
     - medium
     - Class findings called drift margin and offered the written library; the hot
       leakage went unqualified though the plain SPICE lacks junction leakage.
     - Findings keep the shipped tables; study and README say junction leakage is left out.
     - ``study-class-findings``, ``study-leakage-junction``.

# driftaudit

driftaudit is a library QA tool for the sky130_fd_sc_hd lpflow level-shifter, isolation and always-on cells. It reads the kit's shipped Liberty and SPICE, re-measures every timing table in ngspice 45 on the shipped index grids, and writes a fresh Liberty file per corner from its own measurements only. The same runs show how far the shipped tables drift from the kit's own device models, which matters most to a team working at high junction temperature.

## Quick start

```sh
make characterise
make test
```

The first writes the libraries of the CI sample under `build/lib` and `build/lib-all`, and the second runs the whole test and ends with its tally. Each target first installs the Debian packages it needs when one is missing, which takes root once (`sudo bin/setup`). ngspice 45, OpenSTA, Yosys, signoff and the kit must already be on the machine (section Requirements).

## Design

The flow runs one pass per corner and keeps its stages apart, each writing files under `build/` that the next one reads:

- **Read.** The Liberty reader takes the header and the audited cells out of the shipped file of the corner (or of its anchor, for our own corners), keeping every table's own index. The netlist reader copies each cell's subcircuit out of the kit's SPICE.
- **Plan and simulate.** One task per cell, timing group and output edge measures the delay and transition tables together, in every side state that the function allows, on exactly the shipped index. Each task becomes one deck from `decks/arc.sp` with a `.control` loop over its points. In each pass the arc and pin decks of one cell at one corner that share a circuit are joined into one ngspice process, so the models load once per cell and pass rather than once per table, and its log is cut back into one log per table before it is read. Each block of the joined deck switches off the input-charge integrators it does not record, so that it runs the circuit of its own table deck. A block that is missing or given twice fails its table by name, and a process that fails fails every table it held. Leakage keeps a deck of its own. At most N ngspice processes run at once (`-jobs N`, default `nproc`), each on one thread in its own folder. Every folder that ngspice runs in, those of the cycle check and the bare deck included, holds a copy of the kit's start-up file `libs.tech/combined/spinit` as `.spiceinit`, so every ngspice process runs in the kit's compatibility mode (`ngbehavior=hsa`), as sign-off's runs do. The kit's usual pull-up, a pfet_01v8_hvt of W = 1.0 um, lies on the border of two model bins, and in the default mode it takes the narrower one.
- **Measure.** Every point echoes its index with its crossing times and the output level at the start and end of the transient. An output that starts or ends away from its rail fails the job, and a crossing outside the window is rerun with the window doubled, at most three times.
- **Power.** The same arc decks integrate every supply current over the window, so each delay point also gives the arc's internal energy: the supply energy less the leakage of the states before and after the input crossing, less half of C_load V squared on each edge. A pin deck ramps each input in every state of the others at the smallest load for its capacitance (charge over swing, the larger over the states) and for the input-pin energy of the states in which the edge cannot move the output. Each input-pin power group carries a `when` holding only those states, so that OpenSTA never adds it to an arc's energy on the same edge. Leakage is a DC point per input state at gmin 1e-15, summed as V times I over every supply, and `cell_leakage_power` is the mean of the shipped `when` states.
- **Tabulate.** The centre of every grid cell is simulated and compared with bilinear interpolation of its corners, and so is every centre of an earlier pass that now lies on an index line. Where a point is off by more than half of the arc bound (2.5 % or 1 ps), the slew or load midpoint, whichever axis the table bends along, is added as a whole row or column and the new points are simulated. This goes on until no point is over half the bound or the arc has 16 added points on the axis it needs, the delay and transition tables of an arc sharing that count. Points over the full bound (5 % or 2 ps) get their rows and columns first, and the others wait while they do. An arc still over the full bound at the end is printed by `characterise` with its worst point and the `signoff/left_out` row (gate `centre`, paired with its pending row) that leaves its cell out at that corner. Every simulated point off the grid is kept in `build/CORNER/measured.tcl`. In the CI sample run of `.ci/run` on a clean clone at 1dfd1ca, the largest table needed 13 slew and 12 load points beyond the shipped index (isobufsrc_8, SLEEP to X fall, at ss_100C_1v60), so the count of 16 was never reached, and no point stayed over half the bound.
- **Write.** Each corner gets `build/lib-all/CORNER/lpflow__CORNER.lib` with every measured cell, and `build/lib/CORNER/lpflow__CORNER.lib` without the parts that `signoff/left_out` lists. The header, pins and pg_pins come from the shipped file with the corner's own conditions and rails, except `isolation_cell_data_pin`, which is derived on every isolation cell from the output's function: the inputs it reads other than the shipped enable pin. The kit's ss_n40C_1v76 file lacks it on all three isolation cells, so the kit audit names that file while our library of the corner carries the attribute. `std_cell_main_rail` is set on VPWR, and `max_capacitance` is the shipped value or, where smaller, the load at which the worst output slew reaches `max_transition`. Beside each library in `build/lib-all` the writer puts `run.tcl`, a record of the commit (marked "with local changes" when a tracked file differs), the date and the command that wrote it. `bin/driftaudit write` writes a record of its own, so a rewrite names itself rather than the characterisation. The two level shifters have two primary_power pg_pins each, so their `leakage_power` and arc `internal_power` are written once per `related_pg_pin` (VPWR and VPWRIN, or LOWLVPWR and VPWR), from the current and charge of each supply that the decks already record. A supply is booked with the pg_pin of its own name or with the one whose `related_bias_pin` names it (VPB with VPWR), and a supply at 0 V carries no power. Every rail is written for every `when`, zeros included, because OpenSTA 3.1.0 books a split that lacks a rail for one `when` wrongly and without a warning. Each rail's arc energy is net of that rail's leakage, and only the output's supply (VPWR) gives up half of C_load V squared, so the rails add up to the single figure. A shifter record measured before the supplies were kept apart stops the writer with a request to characterise the cell again. Every other cell keeps one group per `when` and related pin.
- **Judge.** The drift run (`signoff/drift.toml`) judges `build/lib-all` against the kit's tables and fresh ngspice runs. Its figures decide what `signoff/left_out` holds, and our left-out check fails when that list and the figures disagree. Sign-off proper (`signoff/driftaudit.toml`) then judges `build/lib`.

Device models are loaded with the include lines of the `.lib PROCESS` section of `libs.tech/combined/sky130.lib.spice`, copied with absolute paths, because a glob over its folder loads the wrong process.

## Cells

| cell (sky130_fd_sc_hd__) | function | device supplies | note |
|---|---|---|---|
| lpflow_isobufsrc_8 | X = A&!SLEEP | VPWR, VGND | isolation |
| lpflow_inputiso1p_1 | X = A\|SLEEP | VPWR, VGND | isolation |
| lpflow_inputiso0n_1 | X = A&SLEEP_B | VPWR, VGND | isolation |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | X = A | VPWRIN (input stage), VPWR, VGND | level shifter |
| lpflow_lsbuf_lh_isowell_4 | X = A | LOWLVPWR (input stage), VPWR, VGND | level shifter, simulated with `a_424_82#` joined to VGND |
| lpflow_clkbufkapwr_2 | X = A | KAPWR, VGND | always-on; VPWR reaches no device |
| lpflow_clkinvkapwr_1 | Y = !A | KAPWR, VGND | always-on; written because Yosys's abc needs an inverter |

`bin/driftaudit audit` runs the same pg_pin audit on the shipped Liberty of all 16 shipped corners, with the kit findings read from the SPICE, and writes every finding with the fix a designer can make to `build/report/findings.csv`. Its summary is committed as `reports/pg-audit.md`.

The kit's SPICE of lsbuf_lh_isowell_4 leaves its lower rail `a_424_82#` without a port, so X never falls in ngspice. driftaudit simulates a copy with the rail joined to VGND (`build/CORNER/`), gives sign-off the same file, and reports the join with the other kit findings.

## Corners

| corner | VPWR (V) | shifter input rail (V) | temperature (C) | anchor |
|---|---|---|---|---|
| tt_025C_1v80 | 1.80 | 1.80 | 25 | |
| ss_n40C_1v28 | 1.28 | 1.28 | -40 | |
| ff_n40C_1v95 | 1.95 | 1.95 | -40 | |
| ss_100C_1v60 | 1.60 | 1.60 | 100 | |
| tt_025C_1v80_lv1v20 | 1.80 | 1.20 | 25 | tt_025C_1v80 |
| ss_150C_1v60_lv1v20 | 1.60 | 1.20 | 150 | ss_100C_1v60 |

These six form the CI sample and are locked in `signoff/driftaudit.limits.toml`. An own corner is written only while its anchor passes the kit median. The hot corner lies above 125 C, so its figures are a model extrapolation. Its written leakage also leaves out the layout's junction leakage, which the plain SPICE does not carry, so at ss_150C_1v60_lv1v20 it is no figure for a power budget (section Study, Leakage at the hot end). What was written and left out, with the figures, is in `reports/ci-sample.md`.

The full run (`make full`, outside CI) adds the other twelve shipped corners: ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ss_100C_1v40, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44, ss_n40C_1v60, ss_n40C_1v76 and tt_100C_1v80, each with its rails as named. `-corners full` reads the corners from the names of the kit's Liberty files (the two `_ccsnoise` files repeat tt_025C_1v80 and ff_n40C_1v95) and adds the own corners. It stops when the kit's files and the corner table disagree, and `bin/driftaudit corners` checks the same list against `signoff/driftaudit-full.limits.toml`, the full run's own limits file. The full run uses the code of the CI sample with that list of corners, and its sign-off is `signoff/driftaudit-full.toml`. A corner or cell left out by the full run stands in `signoff/left_out` as in the CI sample, with its pending row under the key of the configuration that drops it (`driftaudit-full:liberty:...`, and `driftaudit:liberty:...` as well for a corner of the CI sample). The left-out check judges the rows of the corners its drift run covers and leaves the others to the run that covers them. The summary of the full run is `reports/full-drift.md`, and its cost `reports/full-cost.md`. In `make full` on a clean clone at add5859 every shipped corner passed the kit median (12.36 % to 22.46 %) and nothing was left out. Its stages took 1806 s with eight workers, and its sign-off ended in SIGNOFF PASS when run again on the same build at 4bcf971, the commit that holds the samples of the CI sample written in the same mode.

## Use

Two make targets do all the work:

| target | what it does |
|---|---|
| `make characterise` | runs `bin/driftaudit characterise` on the CI sample, which writes `build/lib/CORNER/*.lib`, `build/lib-all/CORNER/*.lib` and a one-screen summary per corner in `build/report/CORNER.md` |
| `make test` | runs every tcltest file, the kit findings, the CI sample, the own checks, the Yosys mapping, the drift run with its left-out check, the sample report, the study and `signoff run signoff/driftaudit.toml` with its planted faults; it fails unless sign-off ends in SIGNOFF PASS or SIGNOFF OPEN, and its last line is the tally |

Each of the other targets runs a single step:

| target | what it does |
|---|---|
| `make setup` | installs the Debian packages that `bin/setup` lists and finds missing |
| `make unit` | runs every tcltest file |
| `make drift` | runs `signoff run signoff/drift.toml --only reference,arcs`, the drift run of the CI sample |
| `make leftout` | runs `bin/driftaudit leftout check` on the report of the drift run |
| `make signoff` | runs `signoff run signoff/driftaudit.toml` |
| `make full` | runs `bin/full`, the stages of the CI sample on every corner (section Corners): characterise, the own checks, the drift run `signoff/drift-full.toml` with its left-out check, the study, `signoff run signoff/driftaudit-full.toml` and the summary `build/report/full-drift.md`; it records the wall and CPU time of each stage in `build/report/full-stages.csv`, and its last line is the verdict of sign-off |
| `make clean` | removes `build/` |

`make characterise JOBS=2` limits the pool to two ngspice processes, and so does `make test JOBS=2`.

`make test` runs every command of `bin/driftaudit` except `write`, the plain `report`, `report -full`, `corners` and `bare` (`make full` runs the second and third), and `-help` after a command lists its options:

| command | what it does |
|---|---|
| `audit` | audits the pg_pin data of the shipped Liberty of all 16 shipped corners and reads the kit findings from the SPICE, into `build/report/findings.csv` and `build/report/pg-audit.md` |
| `characterise` | simulates the corners (by default the CI sample) in ngspice, keeps every point in `build/CORNER/measured.tcl`, and writes `build/lib/CORNER/*.lib`, `build/lib-all/CORNER/*.lib` and `build/report/CORNER.md` |
| `write` | writes `build/lib` and `build/lib-all` again from `build/CORNER/measured.tcl`, without ngspice; the drift run must then be run again before the study |
| `report` | writes `build/report/CORNER.md` again from `build/CORNER/measured.tcl` |
| `report -sample` | writes `build/report/ci-sample.md` (committed as `reports/ci-sample.md`) from the measured records, the written libraries, the drift run and the own checks |
| `report -full` | writes `build/report/full-drift.md` (committed as `reports/full-drift.md`) from the same files of the full run, the study and `build/report/full-stages.csv` |
| `crosscheck` | runs the own checks of `max_capacitance`, leakage and energy at unseen points |
| `centres` | checks every simulated point between the grid points against the written tables |
| `cycle` | checks one active cycle of isobufsrc_8 in OpenSTA against ngspice |
| `rails` | checks the per-rail power of the level shifters in OpenSTA against a copy of each library with the rails summed |
| `synth` | maps the clamp design onto every written library with Yosys |
| `pgaudit` | audits the pg_pin data of every written library |
| `leftout check` | checks `signoff/left_out` against the report of the drift run, `signoff/pending` and `signoff/driftaudit.toml` (`-corners full -report build/signoff/drift-full/report.json -toml signoff/driftaudit-full.toml` for the full run) |
| `corners` | checks that the corners of the full run, read from the kit's Liberty files, are those of `signoff/driftaudit-full.limits.toml` |
| `bare` | writes `build/bare/CELL-CORNER.sp`, one ngspice deck that runs every transient of the last characterisation of one cell at one corner in one process, with the models loaded once; it measures the cost of the runner, and nothing reads its results |
| `study` | writes the study of the CI sample (section Study), or of the corners given with the drift run given by `-drift` |

`-corners` takes a list of corners or the name of a set: `ci`, the CI sample and the default, or `full`, every corner.

An error stops a command with its sentence alone and exit status 1, and `-debug` anywhere on the line adds the Tcl stack trace. A corner or cell that driftaudit does not know is refused with the list of the known ones. `audit` takes only `-build`, because it always audits the 16 shipped corners and every described cell, so that `findings.csv` and `pg-audit.md` describe the whole kit. Every other command likewise refuses, with its reason, a common option it has no use for (`-jobs` where no ngspice runs, `-corners` and `-cells` for `synth` and `cycle`, `-cells` for `pgaudit` and `rails`).

Three commands add rows to `build/report/findings.csv`, and each replaces only the rows of its own `source` column, so they can run in any order:

| command | source |
|---|---|
| `audit` | `kit SPICE` and `CORNER Liberty` for each shipped corner |
| `pgaudit` | `written CORNER` |
| `study` | `study CORNER` |

A `findings.csv` that cannot be read whole stops the command and is left as it was.

Every job that the pool starts states how many transients and DC points its deck runs, and `characterise`, `crosscheck`, `study` and `cycle` each append one row to `build/report/ngspice.csv` with the ngspice processes, transients, DC points and failed processes of that command (a row of zeros when it started none). `bin/full` starts the file afresh, and the summary of the full run gives its rows.

The own checks hold the figures that sign-off compares only roughly or not at all:

| check | bound | command |
|---|---|---|
| `max_capacitance` where the slew rule set it, against a second simulation at that load | 5 % or 2 ps | `bin/driftaudit crosscheck` |
| leakage per state against a second DC run (plain `.op` deck), and for the two shifters each rail of each state as well | 5 % or 1 pW; figures under 1 pW reported as under the floor | `bin/driftaudit crosscheck` |
| internal energy at points the tables never held (drawn with the corner's seed) against a direct run, the shifters' rails summed and each rail on its own | 5 % or 1 fJ | `bin/driftaudit crosscheck` |
| one active cycle of isobufsrc_8 in OpenSTA `report_power` against ngspice | 5 % or 1 fJ | `bin/driftaudit cycle` |
| `report_power` of one instance of each shifter in every written library, OpenSTA reading the anchor's shipped library first, at input duty 0, 0.5 and 1 (activity 0.2 in a 10 ns period): internal, switching, leakage and total against the same run on a copy with the rails summed into one group, and the leakage against our rails weighted by the duty; no warning anywhere | two units of the sixth decimal of `report_power -digits 6`, because OpenSTA keeps Liberty values in single precision | `bin/driftaudit rails` |
| Yosys `abc -liberty` maps the clamp design (`synth/clamp.v`) onto every written library, using isobufsrc_8 and inputiso1p_1 | no error | `bin/driftaudit synth` |
| pg_pin audit of every written library against the kit netlist (voltage_name, pg_type, related pins, the well that each `related_bias_pin` names, std_cell_main_rail, level-shifter and isolation attributes, and every `related_pg_pin` of a power group naming a primary_power pg_pin, with a split cell giving every rail in every group), with every described cell present unless `signoff/left_out` names the cell at that corner or the whole corner | no finding, no missing cell | `bin/driftaudit pgaudit` |
| every cell centre of every written table in `build/lib` and `build/lib-all` simulated and kept in `measured.tcl`, every simulated point between the grid points against the written table read as OpenSTA does, and every `centre` row of `signoff/left_out` still true | 5 % or 2 ps (a point simulated at 0 ns by 2 ps alone), no centre missing, and a row within 0.5 points of its worst point | `bin/driftaudit centres` |
| rise_transition of clkbufkapwr_2 (A to X) and the fall energy of isobufsrc_8 (SLEEP to X, A high) at ff_n40C_1v95 between grid points, run from the hand-written decks in `tests/cases/direct/` started with the lines of sign-off's `.spiceinit` (the kit's mode, `ngbehavior=hsa`) against `build/lib-all`, and a run whose log does not echo `ngbehavior=hsa` fails | 5 % or 2 ps, 5 % or 1 fJ | `tclsh8.6 tests/all.tcl 'direct/*.test'`, the stage of `tests/run` after characterise |

## Study

`bin/driftaudit study` turns the CI sample into the figures a designer reads at the edge of the library's range, as the cryogenic recharacterization study asks them (Abstract): how many table points break the library's own `max_transition`, how the worst delay of a level shifter moves with the operating point, and how far the shipped tables are from the device models. It reads `build/lib-all` of every characterised corner, so a left-out part is still reported and marked, the kit's Liberty of the same corners (of the anchor for an own corner) and the drift run, and writes `build/report/study.md`, `build/report/study.csv` and histograms as SVG under `build/report/study/`. Every figure a designer must act on is added to `build/report/findings.csv` with its fix. `reports/study.md` is the committed copy. Its header names the command that made it (and `tests/run` when it ran there) and the commit and date of the build it read, taken from the run records in `build/lib-all`, listing them when the corners differ. The study refuses a library, drift report or reference CSV older than the newest `build/CORNER/measured.tcl` it reads, as the sample report does, and a drift report or reference CSV older than the libraries.

| section | figures | read from |
|---|---|---|
| Drift by arc class | per shipped corner, for each class (delay rise, delay fall, slew rise, slew fall) and for every class together: the signed median of (ours - kit) / \|kit\|, the median and 90th percentile of its size, each on the kit's index points and over every point of the drift run, and a histogram of the kit's index points drawn by gnuplot; the anchor's figures beside each own corner; the power against the kit and the kit's `cell_leakage_power` over ours per cell | sign-off's `models/reference.CORNER.csv` of the drift run, `build/lib-all`, the kit's Liberty |
| Leakage at the hot end | one state of lsbuf_lh_hl_isowell_tap_2 and of isobufsrc_8 at ss_100C_1v60 and tt_025C_1v80 as a DC point on the plain SPICE, on the layout extracted by `signoff extract` and on the older `libs.tech/ngspice` models, beside the kit's value | direct ngspice runs in `build/study/` |
| Envelope share | per cell and corner, our transition points above the output pin's `max_transition` by more than the file's printed resolution, counted on the kit's index points, with the refined points apart and the kit's own share beside it | `build/lib-all`, the kit's Liberty |
| Worst delay | per cell and corner, the largest `cell_rise` or `cell_fall` on the kit's index points and within the legal envelope (load at most the written `max_capacitance`, input slew at most `default_max_transition`); for the two shifters, the worst legal delay and the delay at 0.1 ns and 5 fF at every corner | `build/lib-all`, with direct ngspice runs |
| Static power of a low-to-high crossing | per shifter and corner, the static power of sky130_fd_sc_hd__inv_1 in the VPWR domain driven directly from the low rail and through the shifter, in each input state and per bit, with their ratio and the saving | direct ngspice runs in `build/study/crossing/`, the kit's SPICE and Liberty |
| Input domain powered down | for both shifters at every studied corner, the state held after the input rail and A are ramped to 0 V in a transient from each powered input state (X, the latch nodes, VPWR power with VPB, input-rail power, the powered-on leakage and their ratio), and the plain DC point with the rail off | direct ngspice runs in `build/study/powerdown` |

The drift run holds every point of our refined tables, and at a point that refinement added it takes the kit's figure from the kit's table interpolated at our slew and load. The class figures are therefore given on the kit's index points, where both the slew and the load lie on the kit's index of the same arc, with the figures over every point beside them. The 90th percentile is the size of rank round(0.9 n) among the n sorted sizes, and a rank on .5 is rounded up. In the CI sample run of `.ci/run` on a clean clone at 1dfd1ca (`reports/study.md`), rise delays at ss_100C_1v60 have a signed median of -28.4 % on the 490 kit index points against -22.7 % over all 991 points, and the median size over every class is 24.8 % against 21.8 %, which is sign-off's kit median.

The kit prints `max_transition` as its worst in-range table value cut to 1e-6 ns (lsbuf_lh_hl_isowell_tap_2 X at tt_025C_1v80: 1.5053224 in the table against 1.505322), so a point counts only when it lies above the limit by more than the resolution the file prints its limits to. The legal worst delay is read by bilinear interpolation at every grid point inside the envelope and where the envelope's edges cross the grid lines, which is exact for a bilinear table.

Three figures are simulated again in ngspice by the study itself, with the characterisation's decks: the worst legal delay of lsbuf_lh_hl_isowell_tap_2 at tt_025C_1v80_lv1v20 and its two delays at the fixed point at ss_150C_1v60_lv1v20, each within 5 % or 2 ps. The plain DC run of the leakage section must give our written leakage within 5 % or 1 pW. A miss fails `bin/driftaudit study` and is listed at the end of the report.

The crossing section runs its own DC points from `decks/crossing.sp` (gmin=1e-15). The receiver sits on VPWR, and its A is driven either by an ideal source at 0 V and at the low rail or by the shifter's X, with the shifter's A at the same two levels and its input stage rail (VPWRIN or LOWLVPWR) on the low rail. The low rail is the corner's `vlow` where it lies below VPWR. Where the rails are equal, as at every shipped corner, it is the bottom of the shifter's `input_voltage_range` in the kit's Liberty (1.2 V). Every supply port of both cells has its own source, and the static power is V times I over all of them and the input source. A point whose Y or X lies more than 10 % of VPWR from its rail fails, is listed as a miss and gets no figure. A figure under 1 pW is reported as under the floor and gets no ratio, and a crossing becomes a finding only where the direct per-bit figure exceeds the shifted one by more than 1 pW.

Both shifters keep their output in a latch (nets `a_714_47#` and `a_620_911#` of the kit SPICE) that nothing drives once the input rail is off. The powered-down case therefore starts from each powered input state, with the input rail at the corner's own level where it lies below VPWR and otherwise at the bottom of the shipped `input_voltage_range` (1.2 V), and ramps the rail and A together to 0 V in 100 ns. The hold lasts 1 s. While X, a latch node or a supply current still moves between a tenth of the hold and its end by more than 1 % (of VPWR for a node, of the current or at least 1 fA for a current), the run is repeated with a hold ten times longer, at most twice, and then fails. A held state or DC point whose two latch nodes lie within 10 % of VPWR of each other is rejected as metastable, and a held state that is rejected or has not settled fails the study. A held X more than 10 % of VPWR from both rails, or a held VPWR power (with VPB) above ten times the powered-on leakage of the same start state, taken from the transient's DC start point, is a finding. Test `study-powerdown-second-run` holds the state that tap_2 reaches from A low at tt_025C_1v80_lv1v20 against a DC point whose nodeset puts the latch at the held levels, within 10 % of the total power and 10 % of VPWR for X.

In the CI sample run of `.ci/run` on a clean clone at de5a8e4 (`reports/study.md`), lsbuf_lh_hl_isowell_tap_2 powered down from A low at tt_025C_1v80_lv1v20 holds X at 0 V with `a_620_911#` at 0.339 V and draws 1349 pW on VPWR, 146 times its powered-on leakage of 9.27 pW. The plain DC point there has both latch nodes at 1.595 V, X at VPWR and 7.1 pW. At ff_n40C_1v95 the same held state draws 0.95 uW on each shifter. From A high both shifters hold X at VPWR below their powered-on leakage at every corner, so the fix in each finding is a clamp to 1 in the input domain while it is off, or an input rail kept on.

A class whose signed median on the kit's index points lies beyond 10 % either way, a cell whose kit leakage is more than twice or under half of ours (both figures at least 1 pW, the floor of the leakage check), an output whose transition leaves the envelope below the shipped `max_capacitance` at the largest legal input slew, a shifter crossing at the hot or the crossing corner, a low-to-high crossing whose shifter saves more than 1 pW per bit, a shifter whose output leaves its rails or whose VPWR power rises above ten times its powered-on leakage once its input domain is off, and an extracted-layout leakage off ours by more than 5 % or 1 pW each become a row of `findings.csv`, whose `source` column is `study CORNER`, and the report lists them at its end. Every figure of ss_150C_1v60_lv1v20 is stated as a model extrapolation, and each written library's first comment names the device models and netlists it was measured on. At a shipped corner, timing sign-off keeps the shipped tables, because ours come from the plain SPICE without the layout's parasitics and the share of the drift that those explain is not yet measured (pending row `own:report:attribution`).

## OpenSTA with the shipped library

The written libraries hold the seven lpflow cells only, so a design also reads the shipped sky130_fd_sc_hd library of the corner (of the anchor, for our own corners) for its flops, inverters and other cells. The shipped library is read first and ours last:

```tcl
read_liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty build/lib/tt_025C_1v80_lv1v20/lpflow__tt_025C_1v80_lv1v20.lib
```

OpenSTA 3.1.0 takes the timing and power of a cell that both libraries hold from the library read last, and gives no warning. `get_lib_cells` may still name the other library, so it cannot show which tables are in use. Read the other way round, `report_dcalc`, `report_checks` and `report_power` use the shipped tables of every lpflow cell. At a shipped corner, timing sign-off keeps the shipped tables, because ours come from the plain SPICE without the layout's parasitics and the share of the drift that those explain is not yet measured.

`bin/driftaudit cycle` reads the two libraries in this order and fails unless the leakage that OpenSTA reports for isobufsrc_8 is the value of our library. In the CI sample run of `.ci/run` on a clean clone at 1dfd1ca, OpenSTA gives it 5.47e-12 W over the cycle (SLEEP low, A high half the time), our figure. With the order reversed it reports the shipped 1.054e-11 W, which the check rejects and names (test `cycle-order-reversed`).

## Requirements

| tool | version used here | note |
|---|---|---|
| Tcl | 8.6 | Debian `tcl8.6` |
| tcllib | 2.0 | Debian `tcllib` (cmdline, json, csv, fileutil, math::statistics, tcltest) |
| ngspice | 45 | batch mode, one thread per run |
| OpenSTA | `sta` 3.1.0 | read by sign-off's liberty check |
| Yosys | 0.69 | read by sign-off's liberty check |
| signoff | 1.6c | the project's sign-off |
| gnuplot | 6.0 | Debian `gnuplot-nox`, draws the study's histograms as SVG |
| sky130A | in `$PDK_ROOT` (default `/opt/pdk`) | `libs.ref/sky130_fd_sc_hd` and `libs.tech/combined` |

The Debian packages are listed once, in `bin/setup`, which every make target that runs Tcl calls first, and so does `.ci/run`. It checks the list with `dpkg-query`, runs `apt-get` only when a package is missing, and stops with a sentence when it cannot install, for example when it is not run as root or there is no `apt-get`. `bin/setup -n` names what it would install without running `apt-get`. `.ci/run` also stops with a clear message when ngspice 45, `sta`, `yosys`, `signoff` or the kit is missing.

The kit is looked up in `$PDK_ROOT`, or in `/opt/pdk` when the variable is unset. A set but empty `PDK_ROOT` is an error, in `bin/driftaudit` and `.ci/run` alike. Yosys is started with `TMPDIR=/tmp` because its abc hangs under a long temporary path. Only the Yosys process gets that value, and driftaudit itself keeps the caller's `TMPDIR`.

`signoff` is the sign-off of this project. The last line it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, which CI prints. No release is cut while that list holds a row.

## Layout

| path | contents |
|---|---|
| `bin/driftaudit` | command line (`audit`, `characterise`, `write`, `report`, `crosscheck`, `centres`, `cycle`, `rails`, `synth`, `pgaudit`, `leftout`, `study`, `corners`) |
| `bin/full`, `bin/stages.sh` | the full run, and the stage helpers it shares with `tests/run` |
| `bin/setup` | the one list of Debian packages, installed by the make targets and `.ci/run` when one is missing |
| `lib/driftaudit/` | the Tcl package, one file per stage (below) |
| `decks/` | SPICE deck templates |
| `sta/`, `synth/` | the OpenSTA script and netlist of the cycle check, and the clamp design Yosys maps |
| `signoff/` | sign-off configurations (`driftaudit.toml` and `drift.toml` for the CI sample, `driftaudit-full.toml` and `drift-full.toml` for the full run, `cells.toml` with the cells they share), the locked limits of the CI sample, the full run's `driftaudit-full.limits.toml`, `pending` and `left_out` |
| `liberty/` | the committed samples of the crossing and the hot corner, kept equal to a fresh build by sign-off's `rebuilt` |
| `reports/` | short committed reports, each naming the run that made it, and the study's histograms under `reports/study/` |
| `doc/` | `design_review.rst` |
| `tests/` | tcltest files, `direct/` (tests that need the build of the CI sample, which plain `tests/all.tcl` leaves out), `cases/` (inputs written here), `fixtures/`, `faults/`, `misses` (failing cases kept in) |

The package keeps each stage of the flow in a file of its own, and each check beside it:

| file | holds |
|---|---|
| `corners.tcl` | the corner table, the sets `ci` and `full`, the kit folder, the shipped Liberty of each corner and the corners of a limits file |
| `cells.tcl` | the cell table, the swing level of each pin and supply, and Liberty functions |
| `liberty.tcl` | Liberty parsing and formatting |
| `netlist.tcl` | the path of the kit's SPICE, reading and writing subcircuits, renamed nets and the supplies a net reaches |
| `models.tcl` | the include lines of a process section of the model library |
| `plan.tcl` | the context of each corner, cells, arcs, side states, tasks and the run |
| `decks.tcl` | deck templates, the deck jobs of arcs, pins and leakage, the window of a point, the joined deck of one cell per pass, and the saved decks and job list |
| `runner.tcl` | the job pool, the pass loop and the tally of processes, transients and DC points |
| `bare.tcl` | the bare deck of `bare` |
| `full.tcl` | the summary of the full run (`report -full`) |
| `measure.tcl` | log reading, the judgement of each point, the collection of results and reruns, the measured record and `measured.tcl` |
| `table.tcl` | table assembly, worst picks, off-grid points, refinement and the worst-centre budget |
| `power.tcl` | leakage per state, internal energy, energy tables, and input-pin capacitance and energy |
| `writer.tcl` | every Liberty write |
| `report.tcl` | the reports |
| `findings.tcl` | the kit findings and `findings.csv` |
| `pgaudit.tcl` | the pg_pin audit |
| `checks.tcl` | the checks of `crosscheck` |
| `centres.tcl` | the check of `centres` |
| `cycle.tcl` | the check of `cycle` |
| `synth.tcl` | the check of `synth` |
| `leftout.tcl` | `signoff/left_out` and the left-out check |
| `study/` | the study, a file per section: `context.tcl` (the context and the table readers the sections share), `classes.tcl` (drift by arc class, power against the kit and the leakage ratio), `leakage.tcl` (leakage at the hot end), `envelope.tcl`, `worst.tcl`, `crossing.tcl` (static power of a low-to-high crossing), `powerdown.tcl` (the input domain powered down) and `report.tcl` (the assembly of the report) |

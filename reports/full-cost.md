# Cost of the full run

Figures of `make full` (`bin/full`, `-jobs 8`) on a clean clone at dc44fb2 on 2026-12-23, on this machine's eight cores. The stage times are those of `reports/full-drift.md`, section Cost.

| figure | dc44fb2 (one process per cell and pass) | 3df4e93 (one process per table) |
|---|---:|---:|
| whole run, wall | 1710 s | 1467 s |
| all stages, user + system | 3574 s | 4216 s |
| characterise, wall | 1446 s | 1185 s |
| characterise, user + system | 2894 s | 3455 s |
| characterise, ngspice processes | 445 | 1083 |
| characterise, transients and DC points | 61099 and 360 | 61099 and 360 |
| characterise, CPU per transient | 47.4 ms | 56.5 ms |
| crosscheck, ngspice processes | 549 | 1010 |

Both runs ended in SIGNOFF PASS. The run at 3df4e93 was made on another clean clone the same day, before the arc and pin decks of a cell were joined.

## Against a bare deck

A bare deck (`bin/driftaudit bare`) runs every transient of one characterisation of one cell at one corner in one ngspice process with the models loaded once. `bin/driftaudit characterise -corners tt_025C_1v80 -cells CELL -jobs 1` was timed against it as whole processes, the two alternated and the ratio taken pair by pair, on 2026-12-23 on a copy of the CI sample's build: with the joined decks at 0dc44d8 (3 counted runs after one warm-up), and with one process per table at d99b9da (5 counted runs; for isobufsrc_8 one session of 4 pairs, the fifth cut by its time-out, and one of 5). The zero-point decks below were timed at d99b9da. Since both run the same transients, the ratio of CPU time is the ratio of CPU per transient.

| cell | transients | processes | characterise CPU | bare deck CPU | ratio |
|---|---:|---:|---:|---:|---:|
| lpflow_clkinvkapwr_1 | 565 | 4 (8 at one per table) | 7.68 s | 4.82 s | 1.60 (1.74 at one per table) |
| lpflow_isobufsrc_8 | 890 | 5 (14 at one per table) | 71.3 s | 66.9 s | 1.05 (1.04 to 1.13 at one per table) |

A deck with no points costs 0.23 s (clkinvkapwr_1) to 0.46 s (isobufsrc_8), which is the price of one model and netlist load. The rest of the difference is the Tcl process (about 1.5 s for clkinvkapwr_1, most of it the writer, which writes every cell of the corner), the leakage deck and the reruns of the passes, which depend on each other and cannot share a process. A small cell therefore stays above 1.3, while the cells that carry the CPU of the run lie near 1.05.

The wall time grew although the CPU time fell, because a joined process is longer and the last jobs of each pass keep the other workers idle. The characterisation used 2.0 of the 8 cores on average at dc44fb2 (2.9 at 3df4e93). That tail, not the CPU per transient, sets the wall time of the full run.

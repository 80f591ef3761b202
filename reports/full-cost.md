# Cost of the full run

Figures of `make full` (`bin/full`, `-jobs 8`) on clean clones, on this machine's eight cores. The run at add5859 is the first with every ngspice process in the kit's compatibility mode, and its stage times are those of `reports/full-drift.md`, section Cost. The runs at dc44fb2 and 3df4e93 were made on 2026-12-23 in ngspice's default mode, dc44fb2 after the arc and pin decks of a cell were joined and 3df4e93 before.

| figure | add5859 (kit's mode) | dc44fb2 (one process per cell and pass) | 3df4e93 (one process per table) |
|---|---:|---:|---:|
| whole run, wall | 1806 s | 1710 s | 1467 s |
| all stages, user + system | 4122 s | 3574 s | 4216 s |
| characterise, wall | 1479 s | 1446 s | 1185 s |
| characterise, user + system | 3188 s | 2894 s | 3455 s |
| characterise, ngspice processes | 445 | 445 | 1083 |
| characterise, transients and DC points | 61187 and 360 | 61099 and 360 | 61099 and 360 |
| characterise, CPU per transient | 52.1 ms | 47.4 ms | 56.5 ms |
| crosscheck, ngspice processes | 548 | 549 | 1010 |

All three runs ended in SIGNOFF PASS. At add5859 the sign-off stage first failed the `rebuilt` check, because the committed samples of the CI sample were still those of the default mode, and passed when run again on the same build at 4bcf971, which holds the new samples. Its wall time is the sum of the stages with that second sign-off. A run of the unit suite on one core shared the machine during part of its characterisation, so its CPU per transient is not compared with the others here.

## Against a bare deck

A bare deck (`bin/driftaudit bare`) runs every transient of one characterisation of one cell at one corner in one ngspice process with the models loaded once. `bin/driftaudit characterise -corners tt_025C_1v80 -cells CELL -jobs 1` was timed against it as whole processes, the two alternated and the ratio taken pair by pair, on 2026-12-23 on a copy of the CI sample's build: with the joined decks at 0dc44d8 (3 counted runs after one warm-up), and with one process per table at d99b9da (5 counted runs; for isobufsrc_8 one session of 4 pairs, the fifth cut by its time-out, and one of 5). The zero-point decks below were timed at d99b9da. Since both run the same transients, the ratio of CPU time is the ratio of CPU per transient.

| cell | transients | processes | characterise CPU | bare deck CPU | ratio |
|---|---:|---:|---:|---:|---:|
| lpflow_clkinvkapwr_1 | 565 | 4 (8 at one per table) | 7.68 s | 4.82 s | 1.60 (1.74 at one per table) |
| lpflow_isobufsrc_8 | 890 | 5 (14 at one per table) | 71.3 s | 66.9 s | 1.05 (1.04 to 1.13 at one per table) |

A deck with no points costs 0.23 s (clkinvkapwr_1) to 0.46 s (isobufsrc_8), which is the price of one model and netlist load. The rest of the difference is the Tcl process (about 1.5 s for clkinvkapwr_1, most of it the writer, which writes every cell of the corner), the leakage deck and the reruns of the passes, which depend on each other and cannot share a process. A small cell therefore stays above 1.3, while the cells that carry the CPU of the run lie near 1.05.

The wall time grew although the CPU time fell, because a joined process is longer and the last jobs of each pass keep the other workers idle. The characterisation used 2.0 of the 8 cores on average at dc44fb2 (2.9 at 3df4e93). That tail, not the CPU per transient, sets the wall time of the full run.

commit 4fe592d
date 2026-12-22
command {bin/driftaudit characterise -corners {tt_025C_1v80}}
jobs 2

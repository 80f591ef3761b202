commit 4fe592d
date 2026-13-45
command {bin/driftaudit characterise -corners {tt_025C_1v80}}

commit main
date 2026-12-22
command {bin/driftaudit characterise -corners {tt_025C_1v80}}

commit 4fe592d
command {bin/driftaudit characterise -corners {tt_025C_1v80}}

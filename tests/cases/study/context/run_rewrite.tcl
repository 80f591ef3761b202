commit 4fe592d
date 2026-12-22
command {bin/driftaudit write -corners {ss_n40C_1v28}, from the runs of bin/driftaudit characterise}

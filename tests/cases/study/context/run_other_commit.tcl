commit {c3320d9 with local changes}
date 2026-12-22
command {bin/driftaudit characterise -corners {tt_025C_1v80 ss_n40C_1v28}}

commit 4fe592d
date 2026-12-22
commit c3320d9

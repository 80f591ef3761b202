include = "signoff/driftaudit.limits.toml"

[library]
cells = [
    "sky130_fd_sc_hd__lpflow_isobufsrc_8",
    "sky130_fd_sc_hd__lpflow_inputiso1p_1",
    "sky130_fd_sc_hd__lpflow_inputiso0n_1",
]

[[corner]]
name = "tt_025C_1v80"
lib = ["build/lib/tt_025C_1v80/lpflow__tt_025C_1v80.lib"]

[[corner]]
name = "ss_n40C_1v28"

[[corner]]
name = "ss_100C_1v60"
lib = []

[[corner]]
name = "tt_025C_1v80_lv1v20"
process = "tt"
lib = ["build/lib/tt_025C_1v80_lv1v20/lpflow__tt_025C_1v80_lv1v20.lib"]

[[corner]]
name = "ss_150C_1v60_lv1v20"

[[rebuilt]]
committed = "liberty/lpflow__tt_025C_1v80_lv1v20.lib"
built = "build/lib/tt_025C_1v80_lv1v20/lpflow__tt_025C_1v80_lv1v20.lib"

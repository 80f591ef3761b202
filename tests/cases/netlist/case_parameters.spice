* Stand-in parameter file for the hand-written model library
.param case_factor=1

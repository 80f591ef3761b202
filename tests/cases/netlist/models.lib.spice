* Hand-written model library for the model loading tests

.lib good
.param corner_factor=1
.include case_parameters.spice
.include "case_parameters.spice"
.endl good

.lib missing
.param corner_factor=1
.include case_parameters.spice
.include parameters_absent.spice
.endl missing

.lib bare
.param corner_factor=1
.endl bare

.lib nested
.include case_parameters.spice
.lib models.lib.spice good
.endl nested

.lib crossed
.include case_parameters.spice
.endl good

.lib twice
.include case_parameters.spice
.endl twice

.lib twice
.include case_parameters.spice
.endl twice

.lib open
.include case_parameters.spice

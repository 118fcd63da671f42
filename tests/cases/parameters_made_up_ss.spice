* Test case: the parameter file of section ss of corner_models.spice, in
* the form of the kit's continuous/parameters_fet_ss.spice: a value held
* over a continuation line, and one with a function that the corner
* proof does not evaluate.
.param sw_tox_lv_corner = {4.148e-09
+ +corner_factor*1.5199999999999948e-10}
.param sw_polycd = {0.0+corner_factor*5.5e-09} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
.param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.015}

* Test case: a made-up model library for the corner proof's reading of a
* section (lib/vacap/corner_proof.tcl, section_params). Section ss has the
* kit's form: .param lines, then a parameter file it includes. The other
* sections are each one fault.
.lib ss
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.include "parameters_made_up_ss.spice"
.include models_made_up.spice
.endl ss

* A name used before it is read.
.lib late
.param sw_tox_lv_corner = {4.148e-09+corner_factor*1.52e-10}
.param corner_factor=1
.endl late

* A .param line that does not parse.
.lib garbled
.param corner_factor=1
.param = {4.0e-09}
.param sw_tox_lv_corner = {4.148e-09+corner_factor*1.52e-10}
.endl garbled

* A section with no .endl.
.lib open
.param corner_factor=1
.param sw_tox_lv_corner = {4.148e-09+corner_factor*1.52e-10}

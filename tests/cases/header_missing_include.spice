* tt
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param process_mc_factor=1
.include header_kit/parameters_fet_tt.spice
.include "header_kit/parameters_res_absent.spice"
.include header_kit/parameters_cap_nom.spice
.include header_kit/models_fet.spice
.option seed=3
.temp 25
.param vdd=1.8

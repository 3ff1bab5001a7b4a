.param sw_li_cap = {1.0+corner_factor*0.0} + process_mc_factor * MC_PR_SWITCH * EXP(AGAUSS(0,0.1,1))

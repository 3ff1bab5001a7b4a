.param sw_li_cap = {1.0+corner_factor*0.0} + MC_PR_SWITCH*process_mc_factor*AGAUSS(0,0.1,1)

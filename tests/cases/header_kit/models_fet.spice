.param mismatch_term = {MC_MM_SWITCH*AGAUSS(0,1.0,1)}

* tt xin=0.5
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0

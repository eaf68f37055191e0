* tt xin=0.5 sample 1
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0

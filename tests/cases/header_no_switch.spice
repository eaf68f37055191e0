* tt
.param MC_PR_SWITCH=0

* ss_hot sample 70001
.param MC_MM_SWITCH=1
.option seed=70001 
.temp 100
.param vdd=4.3

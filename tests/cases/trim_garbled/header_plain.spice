* tt temp=27.0 vdd=4.5
.param MC_MM_SWITCH=0
.option seed=1 
.temp 27.0
.param vdd=4.5

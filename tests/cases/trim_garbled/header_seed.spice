* tt temp=27.0 vdd=4.5 sample 70001
.param MC_MM_SWITCH=1
.option seed=70002 
.temp 27.0
.param vdd=4.5

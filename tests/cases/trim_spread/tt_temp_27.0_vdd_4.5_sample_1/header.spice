* tt temp=27.0 vdd=4.5 sample 1
.param MC_MM_SWITCH=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.option seed=1 
.temp 27.0
.param vdd=4.5

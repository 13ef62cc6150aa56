* load1: 1 mA on layer 1 alone, 3 us from charged layers

* ---- stimulus
.include $ROOT/benches/load1_stimulus.inc

* ---- control
* bypass: devices whose terminals did not move keep their last evaluation,
* 12 to 18 % faster (doc/failures/macro-runtime.md)
.option klu reltol=2e-3 bypass=1
.tran 0.5n 3u
.end

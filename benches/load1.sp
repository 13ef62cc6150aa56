* load1: 1 mA on layer 1 alone, 3 us from charged layers

* ---- stimulus
.include $ROOT/benches/load1_stimulus.inc

* ---- control
.option klu reltol=2e-3
.tran 0.5n 3u
.end

* load1_short: the load1 stimulus for 1.2 us, for the crossing sweep

* ---- stimulus
.include $ROOT/benches/load1_stimulus.inc

* ---- control
.option klu reltol=2e-3
.tran 0.5n 1.2u
.end

* unit_powerup: shifters from their real driver while the input ramps up

* ============================================================================
* unit_powerup.sp      shifter edges during power-up, layer 1 near 1.1 V
* ============================================================================
* Start-up at slow, cold transistors passes through a state in which layer 1
* stands near 1.1 V while the input is still ramping: layers 2 and 3 take
* the rest (in the macro at ss_cold they grew at about 1.3 and 2.9 V/us from
* 0.8 to 1 us; here each grows at half the input's rate, 2.15 V/us at
* 4.3 V).  The unit's phase lines must then already reach every switch
* (doc/failures/startup-ss-cold.md).  Every node
* starts at 0; the input ramps to vdd in 1 us as in the startup bench; layer
* 1 follows a third of it up to 1.1 V and stays there; layers 2 and 3 share
* the rest.  The unit flip-flop leaves reset at 0.75 us (layer 1 at 1.07 V)
* and toggles every cycle.  Every edge of a phase line after the ramp (1 us)
* must reach its three shifters; the edges lost during the ramp are counted
* apart.

* ---- include
.include $ROOT/benches/unit_stage.inc

* ---- options
.option method=gear

* ---- parameters
* every latch starts at 0 with its rails (the .ic lines of the stage)
.param v1 = 0 v2 = 0 v3 = 0
.param vfloor = 1.1

* ---- sources
vvin vin 0 pwl(0 0 1u {vdd})
bvl  vl  0 v = min(v(vin) / 3, vfloor)
bvh  vh  0 v = v(vl) + (v(vin) - v(vl)) / 2
vck  ck_raw  0 pulse(0 1 2n 100p 100p 4.9n 10n)
vrst rst_raw 0 pwl(0 0 750n 0 750.1n 1)

* ---- probes
.save v(vl) v(vh) v(vin) v(st) v(p) v(q) v(p1) v(q1) v(p2) v(q2) v(p3) v(q3)

* ---- control
.tran 0.1n 1.2u
.control
set wr_singlescale
set wr_vecnames
run
wrdata unit_powerup.dat v(vl) v(vh) v(vin) v(st) v(p) v(q) v(p1) v(q1) v(p2) v(q2) v(p3) v(q3)
.endc
.end

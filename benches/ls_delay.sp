* ls_delay: level shifter delay, energy and slew immunity
*==============================================================================
* ls_delay.sp          level shifter delay, energy and common-mode slew
*==============================================================================

*--- options
.options method=gear reltol=1e-4

*--- parameters
.param vl0 = {vdd/3}
.param vh0 = {2*vdd/3}
.param sw  = {vdd/3}
.param cms = 0.5

*--- sources: stacked rails, layer 3 slews 0.5 V at 5 V/us
VSS vss 0 0
VL  vl  0 {vl0}
VH  vh  0 PWL(0 {vh0} 60n {vh0} 160n {vh0+cms} 180n {vh0+cms} 280n {vh0} 300n {vh0}
+             360n {vh0} 460n {vh0+cms} 480n {vh0+cms} 580n {vh0})
VIN vin vh  {sw}

*--- sources: up shifter inputs, layer 1, set at 5 and 25 ns, reset at 15 and 35 ns
VSU su_d vss PWL(0 0 5n 0 5.1n {sw} 15n {sw} 15.1n 0 25n 0 25.1n {sw} 35n {sw} 35.1n 0
+                50n 0 50.1n {sw} 320n {sw} 320.1n 0)
VRU ru_d vss PWL(0 {sw} 5n {sw} 5.1n 0 15n 0 15.1n {sw} 25n {sw} 25.1n 0 35n 0 35.1n {sw}
+                50n {sw} 50.1n 0 320n 0 320.1n {sw})
RSU su_d su 100
RRU ru_d ru 100

*--- sources: down shifter inputs, layer 3, set at 10 and 30 ns, reset at 20 and 40 ns
VSD sd_d vh PWL(0 0 10n 0 10.1n {sw} 20n {sw} 20.1n 0 30n 0 30.1n {sw} 40n {sw} 40.1n 0
+               52n 0 52.1n {sw} 322n {sw} 322.1n 0)
VRD rd_d vh PWL(0 {sw} 10n {sw} 10.1n 0 20n 0 20.1n {sw} 30n {sw} 30.1n 0 40n 0 40.1n {sw}
+               52n {sw} 52.1n 0 322n 0 322.1n {sw})
RSD sd_d sd 100
RRD rd_d rd 100

*--- DUT: up (layer 1 to layer 3) and down (layer 3 to layer 1)
XUP su ru oup oupb vin_up vh vss gl_ls
XDN sd rd odn odnb vl_dn vss vss gl_ls

*--- probes: destination supply currents
VMU vin vin_up 0
VMD vl  vl_dn  0

*--- loads: gl_hb input estimate
CLU1 oup  vh  10f
CLU2 oupb vh  10f
CLD1 odn  vss 10f
CLD2 odnb vss 10f

*--- initial latch state
.ic v(xup.lq)={vh0} v(xup.lqb)={vh0+sw} v(xdn.lq)=0 v(xdn.lqb)={sw}

*--- probes
.save v(vl) v(vh) v(vin) v(su) v(ru) v(sd) v(rd) v(su_d) v(ru_d) v(sd_d) v(rd_d) v(oup) v(oupb) v(odn) v(odnb)
+ v(xup.xs) v(xup.xr) v(xdn.xs) v(xdn.xr)
+ i(VMU) i(VMD) i(VSU) i(VRU) i(VSD) i(VRD)

*--- control
.control
tran 5p 600n
let sw = v(vl)[0]
let half = sw/2
let vrel = v(vh)
let uo  = v(oup)-v(vh)
let uob = v(oupb)-v(vh)
let us  = v(su)
let ur  = v(ru)
let dout  = v(odn)
let doutb = v(odnb)
let ds  = v(sd)-v(vh)
let dr  = v(rd)-v(vh)
meas tran tup_set  trig us  val=$&half td=20n rise=1 targ uo  val=$&half td=20n rise=1
meas tran tup_setb trig us  val=$&half td=20n rise=1 targ uob val=$&half td=20n fall=1
meas tran tup_rst  trig ur  val=$&half td=30n rise=1 targ uo  val=$&half td=30n fall=1
meas tran tup_rstb trig ur  val=$&half td=30n rise=1 targ uob val=$&half td=30n rise=1
meas tran tdn_set  trig ds  val=$&half td=25n rise=1 targ dout  val=$&half td=25n rise=1
meas tran tdn_setb trig ds  val=$&half td=25n rise=1 targ doutb val=$&half td=25n fall=1
meas tran tdn_rst  trig dr  val=$&half td=35n rise=1 targ dout  val=$&half td=35n fall=1
meas tran tdn_rstb trig dr  val=$&half td=35n rise=1 targ doutb val=$&half td=35n rise=1
* energy: the input drivers' own supply plus the destination layer through VHI
let pup = -(v(su_d)*i(VSU) + v(ru_d)*i(VRU)) + (v(vin)-v(vh))*i(VMU)
let pdn = -((v(sd_d)-v(vh))*i(VSD) + (v(rd_d)-v(vh))*i(VRD)) + v(vl)*i(VMD)
meas tran eup_set integ pup from=24.9n to=29.9n
meas tran edn_set integ pdn from=29.9n to=34.9n
meas tran eup_rst integ pup from=34.9n to=39.9n
meas tran edn_rst integ pdn from=39.9n to=44.9n
meas tran eidle integ pup from=300n to=305n
meas tran uhi min uo  from=60n to=310n
meas tran ulo max uob from=60n to=310n
meas tran dhi min dout  from=60n to=310n
meas tran dlo max doutb from=60n to=310n
meas tran uhi2 max uo  from=330n to=600n
meas tran ulo2 min uob from=330n to=600n
meas tran dhi2 max dout  from=330n to=600n
meas tran dlo2 min doutb from=330n to=600n
let xsu = v(xup.xs)-v(vh)
let xsd = v(xdn.xs)
meas tran xsu_max max xsu from=60n to=310n
meas tran xsd_max max xsd from=60n to=310n
let dl = vector(8)
let dl[0] = tup_set
let dl[1] = tup_setb
let dl[2] = tup_rst
let dl[3] = tup_rstb
let dl[4] = tdn_set
let dl[5] = tdn_setb
let dl[6] = tdn_rst
let dl[7] = tdn_rstb
let ls_delay_ns = vecmax(dl)*1e9
let el = vector(4)
let el[0] = eup_set
let el[1] = edn_set
let el[2] = eup_rst
let el[3] = edn_rst
let ls_energy_pj = vecmax(el)*1e12
let hi = 0.8*sw
let lo = 0.2*sw
let ls_upsets = (uhi lt hi) + (ulo gt lo) + (dhi lt hi) + (dlo gt lo) + (uhi2 gt lo) + (ulo2 lt hi) + (dhi2 gt lo) + (dlo2 lt hi)
echo "delays_ps = $&tup_set $&tup_setb $&tup_rst $&tup_rstb $&tdn_set $&tdn_setb $&tdn_rst $&tdn_rstb"
echo "energies_fj = $&eup_set $&edn_set $&eup_rst $&edn_rst idle $&eidle"
echo "slew_xs_peak_mv = $&xsu_max $&xsd_max"
echo "ls_delay_ns = $&ls_delay_ns"
echo "ls_energy_pj = $&ls_energy_pj"
echo "ls_upsets = $&ls_upsets"
.endc
.end

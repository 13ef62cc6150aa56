* gl_ls_drive: level shifters on a phase line, three layers
*==============================================================================
* gl_ls_drive.sp       shifter delay and state from a phase-line driver
*==============================================================================
* This configuration holds drawn cells only, so the phase line is driven by
* kit inverters with gl_phase's output strength (PMOS 8 um): inv_8 on P and PB,
* PB one stage ahead of P as in gl_phase.  The real gl_phase and gl_hb around
* the shifters, with mismatch, are in the macro's unit_chain bench.

*--- options
.options method=gear reltol=1e-4

*--- parameters
.param vlayer = {vdd/3}

*--- sources: stacked layers
VSS vss 0   0
VL  vl  vss {vlayer}
VH  vh  vl  {vlayer}
VIN vin vh  {vlayer}

*--- sources: clock, flip-flop reset released at 1 ns
VCK  ck_d  vss PULSE(0 {vlayer} 2n 100p 100p 4.9n 10n)
RCK  ck_d  ck  100
VRST rst_d vss PWL(0 0 1n 0 1.1n {vlayer})
RRST rst_d rst 1k

*--- driver: toggle flip-flop on layer 1, ST changes every cycle
XBUF ck vss vss vl vl clk1 sky130_fd_sc_hd__clkbuf_4
XFF  clk1 d rst vss vss vl vl st sky130_fd_sc_hd__dfrtp_1
XINV st vss vss vl vl d sky130_fd_sc_hd__clkinv_1

*--- phase line drivers: PB = not ST, P = ST one stage later
XPB1 st  vss vss vl vl pbn sky130_fd_sc_hd__inv_1
XPB8 pbn vss vss vl vl pbd sky130_fd_sc_hd__inv_1
XPB  pbd vss vss vl vl pb  sky130_fd_sc_hd__inv_8
XP1  pbd vss vss vl vl pn  sky130_fd_sc_hd__inv_1
XP   pn  vss vss vl vl p   sky130_fd_sc_hd__inv_8

*--- phase lines: wire
CWP  p  vss 15f
CWPB pb vss 15f

*--- DUT: the three shifters of one line, layer 1 through a replica
XS1P p pb p1 p1b vl  vss vss gl_ls
XS2P s2 r2 p2 p2b vh2 vl  vss gl_ls
XS3P p pb p3 p3b vin vh  vss gl_ls

*--- probes: the layer-2 shifter's inputs and supply
VS2 p  s2  0
VR2 pb r2  0
VD2 vh vh2 0

*--- loads: two half-bridge inputs and a wire on each output
CL1 p1 vss 12f
CL2 p2 vl  12f
CL3 p3 vh  12f

*--- initial state: ST low, P off and Q on in every latch
.ic v(xs1p.lq)={0}          v(xs1p.lqb)={vlayer}
.ic v(xs2p.lq)={vlayer}     v(xs2p.lqb)={2*vlayer}
.ic v(xs3p.lq)={2*vlayer}   v(xs3p.lqb)={3*vlayer}

.save v(vl) v(vh) v(p) v(pb) v(p1) v(p1b) v(p2) v(p2b) v(p3) v(p3b) i(VS2) i(VR2) i(VD2)

*--- control
.control
tran 20p 85n

* Each shifter is judged on the three rising edges of its S line and the
* three of its R line after 20 ns.  The delay runs from the edge's 50 % to
* the first crossing of OUT through mid-layer, from 0.5 ns before it, in the
* direction that the edge sets (rising after S, falling after R): on a slow
* line OUT can cross first, a negative delay.  OUT and OUTB must sit on the
* right side of mid-layer 2 ns and 7 ns after the edge, and the next edge
* of that shifter comes about 9 ns after it.
let vlay = v(vl)[0]
let half_in = vlay/2
let errors = 0
let delays = vector(18)
let count = 0
foreach line p
  let layer = 0
  while layer lt 3
    let low = layer*vlay
    let mid = low + half_in
    let high = low + vlay
    let layer = layer + 1
    set out = {$line}$&layer
    set outb = {$line}$&layer{b}
    let side = 0
    while side lt 2
      if side eq 0
        set input = $line
        set edge = rise
        let want = high
        let wantb = low
      else
        set input = {$line}b
        set edge = fall
        let want = low
        let wantb = high
      end
      let side = side + 1
      let k = 1
      while k le 3
        meas tran tin when v($input)=$&half_in rise=$&k td=20n
        let tfrom = tin - 0.5e-9
        meas tran tout when v($out)=$&mid $edge=1 td=$&tfrom
        let delays[count] = tout - tin
        let count = count + 1
        foreach wait 2e-9 7e-9
          let tsample = tin + $wait
          meas tran vo find v($out) at=$&tsample
          meas tran vob find v($outb) at=$&tsample
          let wrong = (abs(vo - want) gt half_in) + (abs(vob - wantb) gt half_in)
          let errors = errors + (wrong gt 0)
        end
        let k = k + 1
      end
    end
  end
end

let ls_delay_ns = vecmax(delays)*1e9
let ls_delay_min_ns = vecmin(delays)*1e9
* energy of one shifter edge: what the lines put into the layer-2
* shifter's S and R inputs and what its own layer supplies, over one set
* and one reset (40 to 60 ns), halved
let pin = v(p)*i(VS2) + v(pb)*i(VR2) + (v(vh) - v(vl))*i(VD2)
meas tran e_pair integ pin from=40n to=60n
let ls_energy_fj = e_pair/2*1e15

echo "ls_edges = $&count"
echo "ls_errors = $&errors"
echo "ls_delay_min_ns = $&ls_delay_min_ns"
echo "ls_delay_ns = $&ls_delay_ns"
echo "ls_energy_fj = $&ls_energy_fj"
.endc
.end

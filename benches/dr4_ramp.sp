* dr4_ramp: trip point of the trimmed comparator on a moving layer
*==============================================================================
* dr4_ramp.sp          trip point against the DC threshold on ramps
*==============================================================================

*--- options
.options method=gear reltol=1e-4 klu

*--- parameters
.param vref = 0.75
.param vck  = 1.4

*--- sources: four layers, VLO = 0, each ramped after 1.2 us
* The layers are held for 1.2 us first: the comparator's clocked input
* current shifts the reference by 10 mV (referred to the layer) within about
* 60 ns, and the tap by as much over about 300 ns through the string.  With
* 100 ns of hold the ramps started on a reference and tap still moving apart
* (doc/failures/ramp-trip-settling.md); after 1.2 us they agree within
* 0.1 mV, as in the running macro, where the clock never stops.
* a: -0.7 V/us, b: -0.1 V/us, c: +0.7 V/us.  d falls at -0.03 V/us, 0.3 mV a
* sample; its trip is the circuit's own DC threshold, comparator offset
* included, that the other trips are judged against.  d spans 1.41 to
* 1.386 V, +-12 mV round the threshold that the tap ratio gives.
VSS  vss 0 0
VHA  vha 0 PWL(0 1.46 1.2u 1.46 1.343u 1.36 2.02u 1.36)
VHB  vhb 0 PWL(0 1.42 1.2u 1.42 1.6u 1.38 2.02u 1.38)
VHC  vhc 0 PWL(0 1.36 1.2u 1.36 1.343u 1.46 2.02u 1.46)
VHD  vhd 0 PWL(0 1.41 1.2u 1.41 2.0u 1.386 2.02u 1.386)
VCK  ck_d vss PULSE(0 {vck} 5n 100p 100p 4.9n 10n)
RCK  ck_d clk 100
VREF ref_d vss {vref}
RRA  ref_d refa 1k
RRB  ref_d refb 1k
RRC  ref_d refc 1k
RRD  ref_d refd 1k

*--- DUT: code 7 on each layer
XTA vha vss tapa vss vha vha vha vss gl_trim
XCA refa tapa clk dpa dna qa vha vss vss gl_cmp
XTB vhb vss tapb vss vhb vhb vhb vss gl_trim
XCB refb tapb clk dpb dnb qb vhb vss vss gl_cmp
XTC vhc vss tapc vss vhc vhc vhc vss gl_trim
XCC refc tapc clk dpc dnc qc vhc vss vss gl_cmp
XTD vhd vss tapd vss vhd vhd vhd vss gl_trim
XCD refd tapd clk dpd dnd qd vhd vss vss gl_cmp

*--- loads: down shifters into a layer above, logic inputs
VLS2 vls2 vha 1.5
XLA dpa dna lao laob vls2 vha vss gl_ls
VLS3 vls3 vhb 1.5
XLB dpb dnb lbo lbob vls3 vhb vss gl_ls
VLS4 vls4 vhc 1.5
XLC dpc dnc lco lcob vls4 vhc vss gl_ls
VLS5 vls5 vhd 1.5
XLD dpd dnd ldo ldob vls5 vhd vss gl_ls
CQA qa vss 5f
CQB qb vss 5f
CQC qc vss 5f
CQD qd vss 5f

*--- probes
.save v(clk) v(vha) v(vhb) v(vhc) v(tapa) v(tapb) v(tapc) v(qa) v(qb) v(qc)
+ v(vhd) v(tapd) v(qd) v(xca.inpi) v(xcb.inpi) v(xcc.inpi) v(xcd.inpi)

*--- control
.control
set wr_singlescale
set wr_vecnames
tran 50p 2.02u 0 1n
wrdata dr4.dat v(clk) v(vha) v(tapa) v(qa) v(xca.inpi) v(vhb) v(tapb) v(qb) v(xcb.inpi) v(vhc) v(tapc) v(qc) v(xcc.inpi) v(vhd) v(tapd) v(qd) v(xcd.inpi)
.endc
.end

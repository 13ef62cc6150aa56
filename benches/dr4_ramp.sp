* dr4_ramp: trip point of the trimmed comparator on a moving layer
*==============================================================================
* dr4_ramp.sp          trip point against the DC threshold on ramps
*==============================================================================

*--- options
.options method=gear reltol=1e-4

*--- parameters
.param vref = 0.75
.param vck  = 1.4

*--- sources: three layers, VLO = 0, each ramped after 100 ns
VSS  vss 0 0
VHA  vha 0 PWL(0 1.46 100n 1.46 243n 1.36 520n 1.36)
VHB  vhb 0 PWL(0 1.42 100n 1.42 500n 1.38 520n 1.38)
VHC  vhc 0 PWL(0 1.36 100n 1.36 243n 1.46 520n 1.46)
VCK  ck_d vss PULSE(0 {vck} 5n 100p 100p 4.9n 10n)
RCK  ck_d clk 100
VREF ref_d vss {vref}
RRA  ref_d refa 1k
RRB  ref_d refb 1k
RRC  ref_d refc 1k

*--- DUT: code 7 on each layer
XTA vha vss tapa vss vha vha vha vss gl_trim
XCA refa tapa clk dpa dna qa vha vss vss gl_cmp
XTB vhb vss tapb vss vhb vhb vhb vss gl_trim
XCB refb tapb clk dpb dnb qb vhb vss vss gl_cmp
XTC vhc vss tapc vss vhc vhc vhc vss gl_trim
XCC refc tapc clk dpc dnc qc vhc vss vss gl_cmp

*--- loads: down shifters into a layer above, logic inputs
VLS2 vls2 vha 1.5
XLA dpa dna lao laob vls2 vha vss gl_ls
VLS3 vls3 vhb 1.5
XLB dpb dnb lbo lbob vls3 vhb vss gl_ls
VLS4 vls4 vhc 1.5
XLC dpc dnc lco lcob vls4 vhc vss gl_ls
CQA qa vss 5f
CQB qb vss 5f
CQC qc vss 5f

*--- probes
.save v(clk) v(vha) v(vhb) v(vhc) v(tapa) v(tapb) v(tapc) v(qa) v(qb) v(qc)
+ v(xca.inpi) v(xcb.inpi) v(xcc.inpi)

*--- control
.control
set wr_singlescale
set wr_vecnames
tran 50p 520n
wrdata dr4.dat v(clk) v(vha) v(tapa) v(qa) v(xca.inpi) v(vhb) v(tapb) v(qb) v(xcb.inpi) v(vhc) v(tapc) v(qc) v(xcc.inpi)
.endc
.end

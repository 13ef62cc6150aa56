v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gl_ls: capacitor-coupled set/reset level shifter} 0 -1000 0 0 0.4 0.4 {}
T {Rising S or R couples a positive pulse into XS or XR, which turns on the set or reset pull-down and flips the latch.} 0 -950 0 0 0.25 0.25 {}
T {XS and XR rest at VB, one lvt threshold at a low current density (MB), so a pulse of a few hundred mV is enough at every corner and layer voltage. A layer that moves up under CS and CR pulls VB down; MPB's current lifts it back.} 0 -920 0 0 0.25 0.25 {}
T {A falling edge drives XS or XR below VB and nothing flips. With complementary S and R the two pulses into VB cancel.} 0 -890 0 0 0.25 0.25 {}
T {The restore resistors return XS and XR to VB (tau about 1 ns); a 5 V/us common-mode slew moves them by a few mV.} 0 -860 0 0 0.25 0.25 {}
T {The latch has no reset: its state at power-up is undefined, so the parent initialises LQ and LQB (.ic).} 0 -830 0 0 0.25 0.25 {}
T {Drawn in its own deep n-well (layout/gl_ls.tcl). The p-well junction (359.1 um2, 84.6 um) and the deep n-well diode (535.4 um2, 92.8 um) are placed beside each instance by the level above.} 0 -800 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -660 0 0 {name=p1 lab=S}
C {devices/ipin.sym} -400 -620 0 0 {name=p2 lab=R}
C {devices/opin.sym} -400 -580 0 0 {name=p3 lab=OUT}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=OUTB}
C {devices/iopin.sym} -400 -500 0 0 {name=p5 lab=VHI}
C {devices/iopin.sym} -400 -460 0 0 {name=p6 lab=VLO}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=SUB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CS model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=XS}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=S}
T {W=L=2.5 um, 12.5 fF: about 0.7 of the swing on XS; bottom plate on the driven side} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CR model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l3 lab=XR}
C {devices/lab_pin.sym} 0 30 0 0 {name=l4 lab=R}
T {matched to CS} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -300 0 0 {name=RS model=res_high_po_0p35 L=80 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l5 lab=XS}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l6 lab=VB}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l7 lab=VLO}
T {L=80 um, about 74 kOhm: restore tau near 1 ns} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=RR model=res_high_po_0p35 L=80 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l8 lab=XR}
C {devices/lab_pin.sym} 300 30 0 0 {name=l9 lab=VB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=VLO}
T {matched to RS} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=MB W=6 L=0.15 nf=6 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l11 lab=VB}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l12 lab=VB}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l13 lab=VLO}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l14 lab=VLO}
T {W=6 L=0.15 nf=6: bias diode, the set devices' type and length, 6x their width: they rest at a sixth of its current. Drawn as six fingers of W=1, each a copy of MSET, three beside MSET and three beside MRST, so the ratio is a count of equal units} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPB W=0.84 L=20 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=VB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 lab=VLO}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=VHI}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 lab=VHI}
T {lvt W=0.84 L=20 nf=1: bias current, 0.25 uA (ss, -20 C, 1.1 V) to 3.9 uA (ff, -20 C, 1.95 V), 1.3 uA at tt. The standard-threshold W=0.42 device gave 0.02 uA at ss, -20 C, 1.1 V: too little to restore VB after the input ramp pulls it down (doc/failures/startup-ss-cold.md)} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MCB W=3 L=3 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 0 {name=l19 lab=VHI}
C {devices/lab_pin.sym} 580 300 0 0 {name=l20 lab=VB}
C {devices/lab_pin.sym} 620 270 0 0 {name=l21 lab=VHI}
C {devices/lab_pin.sym} 620 300 0 0 {name=l22 lab=VHI}
T {W=L=3 um: VB decoupling, about 75 fF in inversion; holds VB while a return-to-zero input pulses one side} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -300 0 0 {name=MSET W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l23 lab=LQB}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l24 lab=XS}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l25 lab=VLO}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l26 lab=VLO}
T {W=1 L=0.15 nf=1: set pull-down; 0.1 uA at rest, over 100 uA at the top of a pulse} 940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MRST W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l27 lab=LQ}
C {devices/lab_pin.sym} 880 0 0 0 {name=l28 lab=XR}
C {devices/lab_pin.sym} 920 30 0 0 {name=l29 lab=VLO}
C {devices/lab_pin.sym} 920 0 0 0 {name=l30 lab=VLO}
T {W=1 L=0.15 nf=1: reset pull-down, as MSET} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MLP1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l31 lab=LQ}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l32 lab=LQB}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l33 lab=VHI}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l34 lab=VHI}
T {W=0.84 L=0.15 nf=1: latch pull-up, 2x the minimum: it alone lifts the node that a set or reset releases} 1240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MLN1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l35 lab=LQ}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l36 lab=LQB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l37 lab=VLO}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l38 lab=VLO}
T {W=0.42 L=0.15 nf=1: latch, minimum} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MLP2 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l39 lab=LQB}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l40 lab=LQ}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l41 lab=VHI}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l42 lab=VHI}
T {W=0.84 L=0.15 nf=1: as MLP1} 1540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MLN2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l43 lab=LQB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l44 lab=LQ}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l45 lab=VLO}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l46 lab=VLO}
T {W=0.42 L=0.15 nf=1: as MLN1} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MOP W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l48 lab=LQB}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l49 lab=VHI}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l50 lab=VHI}
T {W=0.84 L=0.15 nf=1: output buffer, small: a 10 fF load costs more than speed} 1840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MON W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l51 lab=OUT}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l52 lab=LQB}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l53 lab=VLO}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l54 lab=VLO}
T {W=0.42 L=0.15 nf=1: output buffer} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MOBP W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=l55 lab=OUTB}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l56 lab=LQ}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=l57 lab=VHI}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l58 lab=VHI}
T {W=0.84 L=0.15 nf=1: as MOP} 2140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MOBN W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l59 lab=OUTB}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l60 lab=LQ}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l61 lab=VLO}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l62 lab=VLO}
T {W=0.42 L=0.15 nf=1: as MON} 2140 40 0 0 0.2 0.2 {}

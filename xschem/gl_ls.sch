v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gl_ls: capacitor-coupled set/reset level shifter} 0 -1000 0 0 0.4 0.4 {}
T {Rising S or R couples a positive pulse into XS or XR; a pull-down and, through a pulse inverter, a pull-up flip the latch.} 0 -950 0 0 0.25 0.25 {}
T {A falling edge drives XS or XR below VLO, where the clamp holds it; nothing flips.} 0 -920 0 0 0.25 0.25 {}
T {The restore resistor returns XS and XR to VLO (tau about 1 ns) and turns a 5 V/us common-mode slew into under 40 mV, far below the pull-down threshold.} 0 -890 0 0 0.25 0.25 {}
T {The latch has no reset: its state at power-up is undefined, so the parent initialises LQ and LQB (.ic).} 0 -860 0 0 0.25 0.25 {}
T {Deep n-well estimate: p-well 6 x 5 um, deep n-well 10 x 9 um.} 0 -830 0 0 0.25 0.25 {}
T {The p-well junction is a plain C, as in gl_hb: the kit's diode_pw2dn injects round-off current off ground.} 0 -800 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -660 0 0 {name=p1 lab=S}
C {devices/ipin.sym} -400 -620 0 0 {name=p2 lab=R}
C {devices/opin.sym} -400 -580 0 0 {name=p3 lab=OUT}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=OUTB}
C {devices/iopin.sym} -400 -500 0 0 {name=p5 lab=VHI}
C {devices/iopin.sym} -400 -460 0 0 {name=p6 lab=VLO}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=SUB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CS model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=XS}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=S}
T {W=L=3 um, 18 fF: pulse about 0.7 of the swing on XS (7 fF of gate, junction and resistor), 40 fJ an edge (bottom plate on the driven side)} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CR model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l3 lab=XR}
C {devices/lab_pin.sym} 0 30 0 0 {name=l4 lab=R}
T {matched to CS} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -300 0 0 {name=RS model=res_high_po_0p35 L=80 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l5 lab=XS}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l6 lab=VLO}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l7 lab=VLO}
T {L=80 um, about 74 kOhm: restore tau near 1 ns (pulse lasts at ss, hot), a 5 V/us slew moves XS under 40 mV} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=RR model=res_high_po_0p35 L=80 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l8 lab=XR}
C {devices/lab_pin.sym} 300 30 0 0 {name=l9 lab=VLO}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=VLO}
T {matched to RS} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=MCS W=0.42 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l11 lab=VLO}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l12 lab=VLO}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l13 lab=XS}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l14 lab=VLO}
T {W=0.42 L=0.15 nf=1: clamp, holds XS near VLO - 0.4 V on a falling edge} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MCR W=0.42 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=VLO}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 lab=VLO}
C {devices/lab_pin.sym} 620 30 0 0 {name=l17 lab=XR}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 lab=VLO}
T {W=0.42 L=0.15 nf=1: clamp, as MCS} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -300 0 0 {name=MSET W=1.5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l19 lab=LQB}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l20 lab=XS}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l21 lab=VLO}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l22 lab=VLO}
T {W=1.5 L=0.15 nf=1: set pull-down, lvt to act on a 0.8 V pulse, 2x stronger than the latch pfet} 940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MRST W=1.5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l23 lab=LQ}
C {devices/lab_pin.sym} 880 0 0 0 {name=l24 lab=XR}
C {devices/lab_pin.sym} 920 30 0 0 {name=l25 lab=VLO}
C {devices/lab_pin.sym} 920 0 0 0 {name=l26 lab=VLO}
T {W=1.5 L=0.15 nf=1: reset pull-down, as MSET} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -600 0 0 {name=MXSN W=0.84 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l27 lab=XSB}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l28 lab=XS}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l29 lab=VLO}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l30 lab=VLO}
T {W=0.84 L=0.15 nf=1: pulse inverter, lvt and 2x the pfet put its threshold near 0.5 V} 940 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MXSP W=0.42 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l31 lab=XSB}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l32 lab=XS}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l33 lab=VHI}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l34 lab=VHI}
T {W=0.42 L=1 nf=1: pulse inverter, long: limits the crowbar while XS decays} 640 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=MXRN W=0.84 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l35 lab=XRB}
C {devices/lab_pin.sym} 880 300 0 0 {name=l36 lab=XR}
C {devices/lab_pin.sym} 920 330 0 0 {name=l37 lab=VLO}
C {devices/lab_pin.sym} 920 300 0 0 {name=l38 lab=VLO}
T {W=0.84 L=0.15 nf=1: as MXSN} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MXRP W=0.42 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 0 {name=l39 lab=XRB}
C {devices/lab_pin.sym} 580 300 0 0 {name=l40 lab=XR}
C {devices/lab_pin.sym} 620 270 0 0 {name=l41 lab=VHI}
C {devices/lab_pin.sym} 620 300 0 0 {name=l42 lab=VHI}
T {W=0.42 L=1 nf=1: as MXSP} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MSETP W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l43 lab=LQ}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l44 lab=XSB}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l45 lab=VHI}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l46 lab=VHI}
T {W=0.84 L=0.15 nf=1: set pull-up, drives LQ while MSET drives LQB} 1240 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MRSTP W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l47 lab=LQB}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l48 lab=XRB}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l49 lab=VHI}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l50 lab=VHI}
T {W=0.84 L=0.15 nf=1: reset pull-up, as MSETP} 1540 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MLP1 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l51 lab=LQ}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l52 lab=LQB}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l53 lab=VHI}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l54 lab=VHI}
T {W=0.42 L=0.15 nf=1: latch, minimum: both sides are driven on an edge} 1240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MLN1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l55 lab=LQ}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l56 lab=LQB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l57 lab=VLO}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l58 lab=VLO}
T {W=0.42 L=0.15 nf=1: latch pull-down, minimum} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MLP2 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l59 lab=LQB}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l60 lab=LQ}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l61 lab=VHI}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l62 lab=VHI}
T {W=0.42 L=0.15 nf=1: as MLP1} 1540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MLN2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l63 lab=LQB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l64 lab=LQ}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l65 lab=VLO}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l66 lab=VLO}
T {W=0.42 L=0.15 nf=1: as MLN1} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MOP W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l67 lab=OUT}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l68 lab=LQB}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l69 lab=VHI}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l70 lab=VHI}
T {W=0.84 L=0.15 nf=1: output buffer, small: a 10 fF load costs more than speed} 1840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MON W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l71 lab=OUT}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l72 lab=LQB}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l73 lab=VLO}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l74 lab=VLO}
T {W=0.42 L=0.15 nf=1: output buffer} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MOBP W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=l75 lab=OUTB}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l76 lab=LQ}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=l77 lab=VHI}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l78 lab=VHI}
T {W=0.84 L=0.15 nf=1: as MOP} 2140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MOBN W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l79 lab=OUTB}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l80 lab=LQ}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l81 lab=VLO}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l82 lab=VLO}
T {W=0.42 L=0.15 nf=1: as MON} 2140 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 300 0 0 {name=CPW value=13f}
C {devices/lab_pin.sym} 0 330 0 0 {name=l83 lab=VLO}
C {devices/lab_pin.sym} 0 270 0 0 {name=l84 lab=VHI}
T {p-well to deep n-well junction at the layer voltage: 0.25 fF/um2, 0.27 fF/um on 30 um2, 22 um, estimate} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 300 300 0 0 {name=DSUB model=model__parasitic__diode_ps2dn area=90 perim=38 spiceprefix=X}
C {devices/lab_pin.sym} 300 330 0 0 {name=l85 lab=SUB}
C {devices/lab_pin.sym} 300 270 0 0 {name=l86 lab=VHI}
T {substrate to deep n-well, 90 um2, 38 um} 340 340 0 0 0.2 0.2 {}

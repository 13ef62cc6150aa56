v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gl_hb: half-bridge with local interlock and tapered drivers} 0 -1000 0 0 0.4 0.4 {}
T {NMOS OUT to VLO while P and not Q, PMOS OUT to VHI while Q and not P, both off otherwise.} 0 -950 0 0 0.25 0.25 {}
T {The final drivers turn a switch off faster than they turn the other on, which adds to the phase dead time.} 0 -920 0 0 0.25 0.25 {}
T {Deep n-well estimate for a 30 x 14 um cell: p-well 14 x 8 um.} 0 -890 0 0 0.25 0.25 {}
T {The p-well junction is a plain C: the kit's diode_pw2dn has a series resistance of a few pOhm here,} 0 -860 0 0 0.25 0.25 {}
T {whose round-off injects tens of uA into any rail above ground.} 0 -830 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -660 0 0 {name=p1 lab=P}
C {devices/ipin.sym} -400 -620 0 0 {name=p2 lab=Q}
C {devices/iopin.sym} -400 -580 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=VHI}
C {devices/iopin.sym} -400 -500 0 0 {name=p5 lab=VLO}
C {devices/iopin.sym} -400 -460 0 0 {name=p6 lab=SUB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VHI}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=P}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VHI}
T {W=0.84 L=0.15 nf=1: P inverter, minimum: the shifter latch drives about 10 fF} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN0 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=pn}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=P}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=VLO}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=VLO}
T {W=0.42 L=0.15 nf=1: pull-down, with the PMOS above} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1A W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=VHI}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=Q}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=nx}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VHI}
T {W=1 L=0.15 nf=1: NOR pull-up, series pair} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP1B W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 lab=nx}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=pn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 lab=ng1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 lab=VHI}
T {W=1 L=0.15 nf=1: NOR pull-up, series pair} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MN1A W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l17 lab=ng1}
C {devices/lab_pin.sym} 380 150 0 0 {name=l18 lab=pn}
C {devices/lab_pin.sym} 420 180 0 0 {name=l19 lab=VLO}
C {devices/lab_pin.sym} 420 150 0 0 {name=l20 lab=VLO}
T {W=0.42 L=0.15 nf=1: NOR pull-down, minimum} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MN1B W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 0 {name=l21 lab=ng1}
C {devices/lab_pin.sym} 780 150 0 0 {name=l22 lab=Q}
C {devices/lab_pin.sym} 820 180 0 0 {name=l23 lab=VLO}
C {devices/lab_pin.sym} 820 150 0 0 {name=l24 lab=VLO}
T {W=0.42 L=0.15 nf=1: NOR pull-down, minimum} 840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP2 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=VHI}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=ng1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=ng2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VHI}
T {W=1 L=0.15 nf=1: taper 1 of the NMOS gate driver, fan-out about 3} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MN2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l29 lab=ng2}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l30 lab=ng1}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l31 lab=VLO}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l32 lab=VLO}
T {W=0.42 L=0.15 nf=1: pull-down, with the PMOS above} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP3 W=2.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 lab=VHI}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=ng2}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 lab=gn}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=VHI}
T {W=2.5 L=0.15 nf=1: last NMOS driver: 35 fF gate in about 0.1 ns; the pull-down turns the switch off first} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MN3 W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l37 lab=gn}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l38 lab=ng2}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l39 lab=VLO}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l40 lab=VLO}
T {W=1.5 L=0.15 nf=1: pull-down, with the PMOS above} 1640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP4A W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l41 lab=VHI}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=Q}
C {devices/lab_pin.sym} 20 630 0 0 {name=l43 lab=pg1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l44 lab=VHI}
T {W=0.42 L=0.15 nf=1: NAND pull-up, minimum} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP4B W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l45 lab=VHI}
C {devices/lab_pin.sym} 380 600 0 0 {name=l46 lab=pn}
C {devices/lab_pin.sym} 420 630 0 0 {name=l47 lab=pg1}
C {devices/lab_pin.sym} 420 600 0 0 {name=l48 lab=VHI}
T {W=0.42 L=0.15 nf=1: NAND pull-up, minimum} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MN4A W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l49 lab=pg1}
C {devices/lab_pin.sym} -20 750 0 0 {name=l50 lab=Q}
C {devices/lab_pin.sym} 20 780 0 0 {name=l51 lab=ny}
C {devices/lab_pin.sym} 20 750 0 0 {name=l52 lab=VLO}
T {W=0.84 L=0.15 nf=1: NAND pull-down, series pair} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MN4B W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 0 {name=l53 lab=ny}
C {devices/lab_pin.sym} 380 750 0 0 {name=l54 lab=pn}
C {devices/lab_pin.sym} 420 780 0 0 {name=l55 lab=VLO}
C {devices/lab_pin.sym} 420 750 0 0 {name=l56 lab=VLO}
T {W=0.84 L=0.15 nf=1: NAND pull-down, series pair} 440 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP5 W=1.2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l57 lab=VHI}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 lab=pg1}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l59 lab=pg2}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l60 lab=VHI}
T {W=1.2 L=0.15 nf=1: taper 1 of the PMOS gate driver, fan-out about 4} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MN5 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l61 lab=pg2}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l62 lab=pg1}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l63 lab=VLO}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l64 lab=VLO}
T {W=0.42 L=0.15 nf=1: pull-down, with the PMOS above} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MP6 W=5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l65 lab=VHI}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 lab=pg2}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l67 lab=gp}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l68 lab=VHI}
T {W=5 L=0.15 nf=1: last PMOS driver: 80 fF gate; the strong pull-up turns the switch off first} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=MN6 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l69 lab=gp}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l70 lab=pg2}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l71 lab=VLO}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l72 lab=VLO}
T {W=1 L=0.15 nf=1: pull-down, with the PMOS above} 1640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNS W=24 L=0.15 nf=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l73 lab=OUT}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l74 lab=gn}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l75 lab=VLO}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l76 lab=VLO}
T {W=24 L=0.15 nf=4: low switch: 1.46 kOhm.um at ss hot, 1.43 V gives 61 Ohm; 2.Ron.C 2.8 ns with 22.6 pF} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPS W=64 L=0.15 nf=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l77 lab=VHI}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l78 lab=gp}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l79 lab=OUT}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l80 lab=VHI}
T {W=64 L=0.15 nf=8: high switch: 6.1 kOhm.um at ss cold, 1.43 V gives 95 Ohm; pfet_01v8 beats the lvt one (L 0.35) in Ron times Cg} 2440 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 0 0 0 {name=CWN value=2f}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l81 lab=gn}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l82 lab=VLO}
T {gate wire across 4 fingers, estimate} 3240 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 300 0 0 {name=CWP value=3f}
C {devices/lab_pin.sym} 3200 270 0 0 {name=l83 lab=gp}
C {devices/lab_pin.sym} 3200 330 0 0 {name=l84 lab=VHI}
T {gate wire across 8 fingers, estimate} 3240 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 600 0 0 {name=CWO value=5f}
C {devices/lab_pin.sym} 3200 570 0 0 {name=l85 lab=OUT}
C {devices/lab_pin.sym} 3200 630 0 0 {name=l86 lab=SUB}
T {OUT strap to the flying capacitor, estimate} 3240 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=CPW value=40f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l87 lab=VHI}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l88 lab=VLO}
T {p-well to deep n-well junction at the layer voltage: 0.25 fF/um2, 0.27 fF/um on 112 um2, 44 um (NMOS switch and drivers), estimate} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 400 1200 0 0 {name=DSUB model=model__parasitic__diode_ps2dn area=420 perim=88 spiceprefix=X}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l89 lab=SUB}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l90 lab=VHI}
T {substrate to deep n-well: estimate 420 um2, 88 um} 440 1240 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gl_cmp: StrongARM comparator with held output} 0 -1000 0 0 0.4 0.4 {}
T {CLK low precharges OP, ON, X1 and X2 to VHI; CLK high evaluates. OP falls first when INP > INN.} 0 -950 0 0 0.25 0.25 {}
T {DP = not OP and DN = not ON return to zero while CLK is low; Q is a NOR latch set by DP and reset by DN.} 0 -920 0 0 0.25 0.25 {}
T {Q has no reset and holds its last decision; it is valid after the first CLK high.} 0 -890 0 0 0.25 0.25 {}
T {INP reaches the pair through RREF1..RREF12 and CREF, a copy of the trim tap impedance: kickback stays common mode.} 0 -860 0 0 0.25 0.25 {}
T {RREF and CREF are drawn as in gl_trim: the string's units in a row with a dummy at each end, the divider's units in its 5 x 4 array.} 0 -770 0 0 0.25 0.25 {}
T {The cell sits in its own deep n-well; the p-well junction (CPW) and the substrate diode (XDSUB) are at the level above.} 0 -830 0 0 0.25 0.25 {}
T {Input pair as drawn: dummy M1A M1A M2A M2A M2B M2B M1B M1B dummy, one finger each, dummies with gate, drain and source on TAIL.} 0 -800 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -660 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -620 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -580 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=DP}
C {devices/opin.sym} -400 -500 0 0 {name=p5 lab=DN}
C {devices/opin.sym} -400 -460 0 0 {name=p6 lab=Q}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=VHI}
C {devices/iopin.sym} -400 -380 0 0 {name=p8 lab=VLO}
C {devices/iopin.sym} -400 -340 0 0 {name=p9 lab=SUB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1A W=3 L=1 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=X1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=INPI}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VLO}
T {W=3 L=1 nf=2: half of the input pair (W.L 6 um2 in all, sigma(Vos) near 3 mV), split for a common centroid} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=M1B W=3 L=1 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l108 lab=X1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l109 lab=INPI}
C {devices/lab_pin.sym} 20 180 0 0 {name=l110 lab=TAIL}
C {devices/lab_pin.sym} 20 150 0 0 {name=l111 lab=VLO}
T {W=3 L=1 nf=2: other half, matched to M1A} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2A W=3 L=1 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=X2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VLO}
T {W=3 L=1 nf=2: half of the input pair, matched to M1A} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 150 0 0 {name=M2B W=3 L=1 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l112 lab=X2}
C {devices/lab_pin.sym} 280 150 0 0 {name=l113 lab=INN}
C {devices/lab_pin.sym} 320 180 0 0 {name=l114 lab=TAIL}
C {devices/lab_pin.sym} 320 150 0 0 {name=l115 lab=VLO}
T {W=3 L=1 nf=2: other half, matched to M2A} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 300 0 0 {name=MT W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 270 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 130 300 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 170 330 0 0 {name=l11 lab=VLO}
C {devices/lab_pin.sym} 170 300 0 0 {name=l12 lab=VLO}
T {W=2 L=0.15 nf=1: tail switch, on resistance well below the pair} 190 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M3 W=2 L=0.3 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l13 lab=OP}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l14 lab=ON}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l15 lab=X1}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l16 lab=VLO}
T {W=2 L=0.3 nf=1: latch nfet, 0.6 um2 so its offset stays below the pair} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M4 W=2 L=0.3 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l17 lab=ON}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l18 lab=OP}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l19 lab=X2}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l20 lab=VLO}
T {W=2 L=0.3 nf=1: latch nfet, matched to M3} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M5 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l21 lab=OP}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l22 lab=ON}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l23 lab=VHI}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l24 lab=VHI}
T {W=1 L=0.15 nf=1: latch pfet} 40 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M6 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l25 lab=ON}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l26 lab=OP}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l27 lab=VHI}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l28 lab=VHI}
T {W=1 L=0.15 nf=1: latch pfet, matched to M5} 340 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -900 0 0 {name=M7 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -870 0 0 {name=l29 lab=OP}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 620 -930 0 0 {name=l31 lab=VHI}
C {devices/lab_pin.sym} 620 -900 0 0 {name=l32 lab=VHI}
T {W=0.42 L=0.15 nf=1: precharge, minimum: 5 ns to settle} 640 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -900 0 0 {name=M8 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -870 0 0 {name=l33 lab=ON}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 920 -930 0 0 {name=l35 lab=VHI}
C {devices/lab_pin.sym} 920 -900 0 0 {name=l36 lab=VHI}
T {W=0.42 L=0.15 nf=1: precharge, minimum: 5 ns to settle} 940 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=M9 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -870 0 0 {name=l37 lab=X1}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 1220 -930 0 0 {name=l39 lab=VHI}
C {devices/lab_pin.sym} 1220 -900 0 0 {name=l40 lab=VHI}
T {W=0.42 L=0.15 nf=1: precharge, minimum: 5 ns to settle} 1240 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -900 0 0 {name=M10 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -870 0 0 {name=l41 lab=X2}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 1520 -930 0 0 {name=l43 lab=VHI}
C {devices/lab_pin.sym} 1520 -900 0 0 {name=l44 lab=VHI}
T {W=0.42 L=0.15 nf=1: precharge, minimum: 5 ns to settle} 1540 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M11 W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l45 lab=DP}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l46 lab=OP}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l47 lab=VHI}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l48 lab=VHI}
T {W=2 L=0.15 nf=1: DP driver, sharp edge into a shifter coupling capacitor} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M12 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l49 lab=DP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l50 lab=OP}
C {devices/lab_pin.sym} 620 30 0 0 {name=l51 lab=VLO}
C {devices/lab_pin.sym} 620 0 0 0 {name=l52 lab=VLO}
T {W=1 L=0.15 nf=1: DP driver} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M13 W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l53 lab=DN}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l54 lab=ON}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l55 lab=VHI}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l56 lab=VHI}
T {W=2 L=0.15 nf=1: DN driver, matched to DP so OP and ON see equal load} 940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M14 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l57 lab=DN}
C {devices/lab_pin.sym} 880 0 0 0 {name=l58 lab=ON}
C {devices/lab_pin.sym} 920 30 0 0 {name=l59 lab=VLO}
C {devices/lab_pin.sym} 920 0 0 0 {name=l60 lab=VLO}
T {W=1 L=0.15 nf=1: DN driver} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M15 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l61 lab=QA}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l62 lab=DN}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l63 lab=VHI}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l64 lab=VHI}
T {W=0.84 L=0.15 nf=1: NOR latch, series pfet} 1240 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M16 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l65 lab=Q}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l66 lab=QB}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l67 lab=QA}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l68 lab=VHI}
T {W=0.84 L=0.15 nf=1: NOR latch, series pfet} 1240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M17 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l69 lab=Q}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l70 lab=DN}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l71 lab=VLO}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l72 lab=VLO}
T {W=1 L=0.15 nf=1: NOR latch input, 2.4x the minimum, so that Q flips on the DN (DP) pulses that flip the down shifter, as on the 0.9 V, 0.75 ns pulse that the clock's falling edge leaves after an undecided evaluation at ss, -20 C (doc/failures/held-level-ss-cold.md)} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M18 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l73 lab=Q}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l74 lab=QB}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l75 lab=VLO}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l76 lab=VLO}
T {W=0.42 L=0.15 nf=1: NOR latch, minimum} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=M19 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l77 lab=QC}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l78 lab=DP}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l79 lab=VHI}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l80 lab=VHI}
T {W=0.84 L=0.15 nf=1: NOR latch, series pfet} 1540 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M20 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l81 lab=QB}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l82 lab=Q}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l83 lab=QC}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l84 lab=VHI}
T {W=0.84 L=0.15 nf=1: NOR latch, series pfet} 1540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M21 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l85 lab=QB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l86 lab=DP}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l87 lab=VLO}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l88 lab=VLO}
T {W=1 L=0.15 nf=1: NOR latch input, 2.4x the minimum, so that Q flips on the DN (DP) pulses that flip the down shifter, as on the 0.9 V, 0.75 ns pulse that the clock's falling edge leaves after an undecided evaluation at ss, -20 C (doc/failures/held-level-ss-cold.md)} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M22 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l89 lab=QB}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l90 lab=Q}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l91 lab=VLO}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l92 lab=VLO}
T {W=0.42 L=0.15 nf=1: NOR latch, minimum} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CREF model=cap_mim_m3_1 W=4.83 L=4.83 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l93 lab=INPI}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l94 lab=VLO}
T {W=L=4.83 um, MF=20: the trim divider's unit, as many as the tap's 11 + 9 (0.99 pF), so the kickback on INP and INN is common mode} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 0 0 0 {name=RREF1 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l95 lab=INP}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l96 lab=INP1}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l97 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 100 0 0 {name=RREF2 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 70 0 0 {name=l116 lab=INP1}
C {devices/lab_pin.sym} 2700 130 0 0 {name=l117 lab=INP2}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l118 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 200 0 0 {name=RREF3 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 170 0 0 {name=l119 lab=INP2}
C {devices/lab_pin.sym} 2700 230 0 0 {name=l120 lab=INP3}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l121 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 300 0 0 {name=RREF4 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l122 lab=INP3}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l123 lab=INP4}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l124 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 400 0 0 {name=RREF5 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 370 0 0 {name=l125 lab=INP4}
C {devices/lab_pin.sym} 2700 430 0 0 {name=l126 lab=INP5}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l127 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 500 0 0 {name=RREF6 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 470 0 0 {name=l128 lab=INP5}
C {devices/lab_pin.sym} 2700 530 0 0 {name=l129 lab=INP6}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l130 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 600 0 0 {name=RREF7 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 570 0 0 {name=l131 lab=INP6}
C {devices/lab_pin.sym} 2700 630 0 0 {name=l132 lab=INP7}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l133 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 700 0 0 {name=RREF8 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 670 0 0 {name=l134 lab=INP7}
C {devices/lab_pin.sym} 2700 730 0 0 {name=l135 lab=INP8}
C {devices/lab_pin.sym} 2680 700 0 0 {name=l136 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 800 0 0 {name=RREF9 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 770 0 0 {name=l137 lab=INP8}
C {devices/lab_pin.sym} 2700 830 0 0 {name=l138 lab=INP9}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l139 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 900 0 0 {name=RREF10 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 870 0 0 {name=l140 lab=INP9}
C {devices/lab_pin.sym} 2700 930 0 0 {name=l141 lab=INP10}
C {devices/lab_pin.sym} 2680 900 0 0 {name=l142 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 1000 0 0 {name=RREF11 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 970 0 0 {name=l143 lab=INP10}
C {devices/lab_pin.sym} 2700 1030 0 0 {name=l144 lab=INP11}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l145 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 1100 0 0 {name=RREF12 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1070 0 0 {name=l146 lab=INP11}
C {devices/lab_pin.sym} 2700 1130 0 0 {name=l147 lab=INPI}
C {devices/lab_pin.sym} 2680 1100 0 0 {name=l148 lab=VLO}
T {L=5 um: the trim string's unit, 12 in series (60 um, about 66 kOhm), the tap's source resistance, so both inputs settle alike after a kick} 2740 40 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gl_phase: non-overlapping phase generator} 0 -1000 0 0 0.4 0.4 {}
T {P = EN.ST and Q = EN.not(ST); each phase waits for the other, delayed by an RC line, to fall.} 0 -950 0 0 0.25 0.25 {}
T {The dead time is a poly resistor and a long NMOS in series into gate capacitance. The poly is slowest in the cold} 0 -920 0 0 0.25 0.25 {}
T {corners (res high), the NMOS in the hot ones, so the dead time stays within 0.6-1.0 ns at every corner.} 0 -890 0 0 0.25 0.25 {}
T {PB and QB come one stage ahead of P and Q: a rising PB or QB opens a switch, so the early edge only widens the dead time.} 0 -860 0 0 0.25 0.25 {}
T {Each output drives three shifter inputs (15-30 fF MIM each) and about 20 fF of wire.} 0 -830 0 0 0.25 0.25 {}
T {Deep n-well estimate for a 40 x 12 um cell: p-well 40 x 3 um.} 0 -800 0 0 0.25 0.25 {}
T {The p-well junction is a plain C, as in gl_hb: the kit's diode_pw2dn injects round-off current off ground.} 0 -770 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -660 0 0 {name=p1 lab=ST}
C {devices/ipin.sym} -400 -620 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -400 -580 0 0 {name=p3 lab=P}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=PB}
C {devices/opin.sym} -400 -500 0 0 {name=p5 lab=Q}
C {devices/opin.sym} -400 -460 0 0 {name=p6 lab=QB}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=VHI}
C {devices/iopin.sym} -400 -380 0 0 {name=p8 lab=VLO}
C {devices/iopin.sym} -400 -340 0 0 {name=p9 lab=SUB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPST W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VHI}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ST}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=stb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VHI}
T {W=0.84 L=0.15 nf=1: ST inverter, minimum} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNST W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=stb}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=ST}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=VLO}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=VLO}
T {W=0.42 L=0.15 nf=1: pull-down, with the PMOS above} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPRAA W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=VHI}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=ab}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VHI}
T {W=0.84 L=0.15 nf=1: request P: NAND, pull-down doubled for the series pair} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPRAB W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 lab=VHI}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=ST}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 lab=ab}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 lab=VHI}
T {W=0.84 L=0.15 nf=1: as MPRAA} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MNRAA W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l17 lab=ab}
C {devices/lab_pin.sym} 380 150 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 420 180 0 0 {name=l19 lab=mra}
C {devices/lab_pin.sym} 420 150 0 0 {name=l20 lab=VLO}
T {W=0.84 L=0.15 nf=1: series pull-down} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MNRAB W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 0 {name=l21 lab=mra}
C {devices/lab_pin.sym} 780 150 0 0 {name=l22 lab=ST}
C {devices/lab_pin.sym} 820 180 0 0 {name=l23 lab=VLO}
C {devices/lab_pin.sym} 820 150 0 0 {name=l24 lab=VLO}
T {W=0.84 L=0.15 nf=1: series pull-down} 840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPRA W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=VHI}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=ab}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=a}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VHI}
T {W=0.84 L=0.15 nf=1: request P, true} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MNRA W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l29 lab=a}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l30 lab=ab}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l31 lab=VLO}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l32 lab=VLO}
T {W=0.42 L=0.15 nf=1: pull-down, with the PMOS above} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPRBA W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 lab=VHI}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=EN}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 lab=bb}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=VHI}
T {W=0.84 L=0.15 nf=1: request Q: as the P request} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPRBB W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l37 lab=VHI}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l38 lab=stb}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l39 lab=bb}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l40 lab=VHI}
T {W=0.84 L=0.15 nf=1: as MPRBA} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MNRBA W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l41 lab=bb}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l42 lab=EN}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l43 lab=mrb}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l44 lab=VLO}
T {W=0.84 L=0.15 nf=1: series pull-down} 1640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=MNRBB W=0.84 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l45 lab=mrb}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l46 lab=stb}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l47 lab=VLO}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l48 lab=VLO}
T {W=0.84 L=0.15 nf=1: series pull-down} 2040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPRB W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l49 lab=VHI}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l50 lab=bb}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l51 lab=b}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l52 lab=VHI}
T {W=0.84 L=0.15 nf=1: request Q, true} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MNRB W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l53 lab=b}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l54 lab=bb}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l55 lab=VLO}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l56 lab=VLO}
T {W=0.42 L=0.15 nf=1: pull-down, with the PMOS above} 2440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPXPA W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l57 lab=VHI}
C {devices/lab_pin.sym} -20 600 0 0 {name=l58 lab=a}
C {devices/lab_pin.sym} 20 630 0 0 {name=l59 lab=xpb}
C {devices/lab_pin.sym} 20 600 0 0 {name=l60 lab=VHI}
T {W=1 L=0.15 nf=1: P gate: series pull-down sets the fixed part of the dead time} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPXPB W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l61 lab=VHI}
C {devices/lab_pin.sym} 380 600 0 0 {name=l62 lab=qdb}
C {devices/lab_pin.sym} 420 630 0 0 {name=l63 lab=xpb}
C {devices/lab_pin.sym} 420 600 0 0 {name=l64 lab=VHI}
T {W=1 L=0.15 nf=1: as MPXPA} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MNXPA W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l65 lab=xpb}
C {devices/lab_pin.sym} -20 750 0 0 {name=l66 lab=a}
C {devices/lab_pin.sym} 20 780 0 0 {name=l67 lab=mxp}
C {devices/lab_pin.sym} 20 750 0 0 {name=l68 lab=VLO}
T {W=1.5 L=0.15 nf=1: series pull-down} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MNXPB W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 0 {name=l69 lab=mxp}
C {devices/lab_pin.sym} 380 750 0 0 {name=l70 lab=qdb}
C {devices/lab_pin.sym} 420 780 0 0 {name=l71 lab=VLO}
C {devices/lab_pin.sym} 420 750 0 0 {name=l72 lab=VLO}
T {W=1.5 L=0.15 nf=1: series pull-down} 440 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPXQA W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l73 lab=VHI}
C {devices/lab_pin.sym} 780 600 0 0 {name=l74 lab=b}
C {devices/lab_pin.sym} 820 630 0 0 {name=l75 lab=xqb}
C {devices/lab_pin.sym} 820 600 0 0 {name=l76 lab=VHI}
T {W=1 L=0.15 nf=1: Q gate: as the P gate} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPXQB W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l77 lab=VHI}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=pdb}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l79 lab=xqb}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l80 lab=VHI}
T {W=1 L=0.15 nf=1: as MPXQA} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=MNXQA W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 0 {name=l81 lab=xqb}
C {devices/lab_pin.sym} 780 750 0 0 {name=l82 lab=b}
C {devices/lab_pin.sym} 820 780 0 0 {name=l83 lab=mxq}
C {devices/lab_pin.sym} 820 750 0 0 {name=l84 lab=VLO}
T {W=1.5 L=0.15 nf=1: series pull-down} 840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MNXQB W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l85 lab=mxq}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l86 lab=pdb}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l87 lab=VLO}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l88 lab=VLO}
T {W=1.5 L=0.15 nf=1: series pull-down} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPD0 W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l89 lab=VHI}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 lab=xpb}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l91 lab=pdbr}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l92 lab=VHI}
T {W=3 L=0.15 nf=1: line reset: fast, off the critical edge} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=MND0 W=0.42 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l93 lab=pdbr}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l94 lab=xpb}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l95 lab=VLO}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l96 lab=VLO}
T {W=0.42 L=1 nf=1: line pull-down: long channel, in series with the poly; it slows when hot, the poly when cold} 40 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1200 0 0 {name=RD model=res_high_po_0p35 L=14 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l97 lab=pdbr}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l98 lab=pdbc}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l99 lab=VLO}
T {dead-time resistor: L=14 um res_high_po_0p35, about 13 kOhm} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MCDN W=1 L=0.75 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l100 lab=VLO}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l101 lab=pdbc}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l102 lab=VLO}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l103 lab=VLO}
T {W=1 L=0.75 nf=1: gate capacitor, about 6 fF in inversion} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MCDP W=1 L=0.75 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l104 lab=VHI}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l105 lab=pdbc}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l106 lab=VHI}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l107 lab=VHI}
T {W=1 L=0.75 nf=1: gate capacitor, the NMOS one's complement over the swing} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MPD1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l108 lab=VHI}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l109 lab=pdbc}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l110 lab=pdb}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l111 lab=VHI}
T {W=0.84 L=0.15 nf=1: line receiver, minimum} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1350 0 0 {name=MND1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1320 0 0 {name=l112 lab=pdb}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l113 lab=pdbc}
C {devices/lab_pin.sym} 1620 1380 0 0 {name=l114 lab=VLO}
C {devices/lab_pin.sym} 1620 1350 0 0 {name=l115 lab=VLO}
T {W=0.42 L=0.15 nf=1: pull-down, with the PMOS above} 1640 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPE0 W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l116 lab=VHI}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l117 lab=xqb}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l118 lab=qdbr}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l119 lab=VHI}
T {W=3 L=0.15 nf=1: line reset: fast, off the critical edge} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1650 0 0 {name=MNE0 W=0.42 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1620 0 0 {name=l120 lab=qdbr}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l121 lab=xqb}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l122 lab=VLO}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l123 lab=VLO}
T {W=0.42 L=1 nf=1: line pull-down: long channel, in series with the poly; it slows when hot, the poly when cold} 40 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1500 0 0 {name=RE model=res_high_po_0p35 L=14 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l124 lab=qdbr}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l125 lab=qdbc}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l126 lab=VLO}
T {dead-time resistor: L=14 um res_high_po_0p35, about 13 kOhm} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MCEN W=1 L=0.75 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l127 lab=VLO}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l128 lab=qdbc}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l129 lab=VLO}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l130 lab=VLO}
T {W=1 L=0.75 nf=1: gate capacitor, about 6 fF in inversion} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MCEP W=1 L=0.75 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l131 lab=VHI}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l132 lab=qdbc}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l133 lab=VHI}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l134 lab=VHI}
T {W=1 L=0.75 nf=1: gate capacitor, the NMOS one's complement over the swing} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MPE1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l135 lab=VHI}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l136 lab=qdbc}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l137 lab=qdb}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l138 lab=VHI}
T {W=0.84 L=0.15 nf=1: line receiver, minimum} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1650 0 0 {name=MNE1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1620 0 0 {name=l139 lab=qdb}
C {devices/lab_pin.sym} 1580 1650 0 0 {name=l140 lab=qdbc}
C {devices/lab_pin.sym} 1620 1680 0 0 {name=l141 lab=VLO}
C {devices/lab_pin.sym} 1620 1650 0 0 {name=l142 lab=VLO}
T {W=0.42 L=0.15 nf=1: pull-down, with the PMOS above} 1640 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPP1 W=1.2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l143 lab=VHI}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l144 lab=xpb}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l145 lab=pm1}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l146 lab=VHI}
T {W=1.2 L=0.15 nf=1: P taper 1} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=MNP1 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l147 lab=pm1}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l148 lab=xpb}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l149 lab=VLO}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l150 lab=VLO}
T {W=0.5 L=0.15 nf=1: pull-down, with the PMOS above} 1640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MPP2 W=2.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l151 lab=VHI}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l152 lab=pm1}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l153 lab=pm2}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l154 lab=VHI}
T {W=2.5 L=0.15 nf=1: P taper 2, fan-out about 3} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=MNP2 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l155 lab=pm2}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l156 lab=pm1}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l157 lab=VLO}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l158 lab=VLO}
T {W=1 L=0.15 nf=1: pull-down, with the PMOS above} 2040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MPPO W=8 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l159 lab=VHI}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l160 lab=pm2}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l161 lab=P}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l162 lab=VHI}
T {W=8 L=0.15 nf=1: P driver: 80 fF in about 0.25 ns at ss: the shifters need a fast edge} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 750 0 0 {name=MNPO W=3 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l163 lab=P}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l164 lab=pm2}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l165 lab=VLO}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l166 lab=VLO}
T {W=3 L=0.15 nf=1: pull-down, with the PMOS above} 2440 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MPPB1 W=2.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l167 lab=VHI}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l168 lab=xpb}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l169 lab=pbm}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l170 lab=VHI}
T {W=2.5 L=0.15 nf=1: PB taper} 2840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 750 0 0 {name=MNPB1 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 720 0 0 {name=l171 lab=pbm}
C {devices/lab_pin.sym} 2780 750 0 0 {name=l172 lab=xpb}
C {devices/lab_pin.sym} 2820 780 0 0 {name=l173 lab=VLO}
C {devices/lab_pin.sym} 2820 750 0 0 {name=l174 lab=VLO}
T {W=1 L=0.15 nf=1: pull-down, with the PMOS above} 2840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=MPPBO W=8 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l175 lab=VHI}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l176 lab=pbm}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l177 lab=PB}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l178 lab=VHI}
T {W=8 L=0.15 nf=1: PB driver, as P} 3240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 750 0 0 {name=MNPBO W=3 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 720 0 0 {name=l179 lab=PB}
C {devices/lab_pin.sym} 3180 750 0 0 {name=l180 lab=pbm}
C {devices/lab_pin.sym} 3220 780 0 0 {name=l181 lab=VLO}
C {devices/lab_pin.sym} 3220 750 0 0 {name=l182 lab=VLO}
T {W=3 L=0.15 nf=1: pull-down, with the PMOS above} 3240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MPQ1 W=1.2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l183 lab=VHI}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l184 lab=xqb}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l185 lab=qm1}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l186 lab=VHI}
T {W=1.2 L=0.15 nf=1: Q taper 1} 1640 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1950 0 0 {name=MNQ1 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1920 0 0 {name=l187 lab=qm1}
C {devices/lab_pin.sym} 1580 1950 0 0 {name=l188 lab=xqb}
C {devices/lab_pin.sym} 1620 1980 0 0 {name=l189 lab=VLO}
C {devices/lab_pin.sym} 1620 1950 0 0 {name=l190 lab=VLO}
T {W=0.5 L=0.15 nf=1: pull-down, with the PMOS above} 1640 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=MPQ2 W=2.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l191 lab=VHI}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l192 lab=qm1}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l193 lab=qm2}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l194 lab=VHI}
T {W=2.5 L=0.15 nf=1: Q taper 2, as P} 2040 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1950 0 0 {name=MNQ2 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1920 0 0 {name=l195 lab=qm2}
C {devices/lab_pin.sym} 1980 1950 0 0 {name=l196 lab=qm1}
C {devices/lab_pin.sym} 2020 1980 0 0 {name=l197 lab=VLO}
C {devices/lab_pin.sym} 2020 1950 0 0 {name=l198 lab=VLO}
T {W=1 L=0.15 nf=1: pull-down, with the PMOS above} 2040 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1800 0 0 {name=MPQO W=8 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 0 {name=l199 lab=VHI}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l200 lab=qm2}
C {devices/lab_pin.sym} 2420 1830 0 0 {name=l201 lab=Q}
C {devices/lab_pin.sym} 2420 1800 0 0 {name=l202 lab=VHI}
T {W=8 L=0.15 nf=1: Q driver, as P} 2440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1950 0 0 {name=MNQO W=3 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1920 0 0 {name=l203 lab=Q}
C {devices/lab_pin.sym} 2380 1950 0 0 {name=l204 lab=qm2}
C {devices/lab_pin.sym} 2420 1980 0 0 {name=l205 lab=VLO}
C {devices/lab_pin.sym} 2420 1950 0 0 {name=l206 lab=VLO}
T {W=3 L=0.15 nf=1: pull-down, with the PMOS above} 2440 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1800 0 0 {name=MPQB1 W=2.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1770 0 0 {name=l207 lab=VHI}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l208 lab=xqb}
C {devices/lab_pin.sym} 2820 1830 0 0 {name=l209 lab=qbm}
C {devices/lab_pin.sym} 2820 1800 0 0 {name=l210 lab=VHI}
T {W=2.5 L=0.15 nf=1: QB taper} 2840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1950 0 0 {name=MNQB1 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1920 0 0 {name=l211 lab=qbm}
C {devices/lab_pin.sym} 2780 1950 0 0 {name=l212 lab=xqb}
C {devices/lab_pin.sym} 2820 1980 0 0 {name=l213 lab=VLO}
C {devices/lab_pin.sym} 2820 1950 0 0 {name=l214 lab=VLO}
T {W=1 L=0.15 nf=1: pull-down, with the PMOS above} 2840 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1800 0 0 {name=MPQBO W=8 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1770 0 0 {name=l215 lab=VHI}
C {devices/lab_pin.sym} 3180 1800 0 0 {name=l216 lab=qbm}
C {devices/lab_pin.sym} 3220 1830 0 0 {name=l217 lab=QB}
C {devices/lab_pin.sym} 3220 1800 0 0 {name=l218 lab=VHI}
T {W=8 L=0.15 nf=1: QB driver, as P} 3240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1950 0 0 {name=MNQBO W=3 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1920 0 0 {name=l219 lab=QB}
C {devices/lab_pin.sym} 3180 1950 0 0 {name=l220 lab=qbm}
C {devices/lab_pin.sym} 3220 1980 0 0 {name=l221 lab=VLO}
C {devices/lab_pin.sym} 3220 1950 0 0 {name=l222 lab=VLO}
T {W=3 L=0.15 nf=1: pull-down, with the PMOS above} 3240 1990 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 0 0 0 {name=CWP value=2f}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l223 lab=xpb}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l224 lab=VLO}
T {node xpb runs to three gates, estimate} 3640 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 300 0 0 {name=CWQ value=2f}
C {devices/lab_pin.sym} 3600 270 0 0 {name=l225 lab=xqb}
C {devices/lab_pin.sym} 3600 330 0 0 {name=l226 lab=VLO}
T {as xpb} 3640 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2400 0 0 {name=CPW value=53f}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l227 lab=VHI}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l228 lab=VLO}
T {p-well to deep n-well junction at the layer voltage: 0.25 fF/um2, 0.27 fF/um on 120 um2, 86 um (all NMOS), estimate} 40 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 400 2400 0 0 {name=DSUB model=model__parasitic__diode_ps2dn area=480 perim=104 spiceprefix=X}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l229 lab=SUB}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l230 lab=VHI}
T {substrate to deep n-well: estimate 480 um2, 104 um} 440 2440 0 0 0.2 0.2 {}

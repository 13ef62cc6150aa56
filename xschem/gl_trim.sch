v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gl_trim: trimmed threshold divider with 16 taps} 0 -1000 0 0 0.4 0.4 {}
T {String of identical units from VLO: 21 in series, one unit bridged by 15 in series (the 16 fine taps), 18 in series, 7 in parallel to VHI.} 0 -950 0 0 0.25 0.25 {}
T {A fine step is 1/16 of a unit, 1/641 of the string: LSB 4.0 mV of threshold at r = 0.536.} 0 -920 0 0 0.25 0.25 {}
T {Code c selects fine node 15 - c, so a higher code gives a lower tap and a higher threshold.} 0 -890 0 0 0.25 0.25 {}
T {Taps 7 and 8 straddle r = 0.5356 (threshold 1.400 V for a 0.75 V reference).} 0 -860 0 0 0.25 0.25 {}
T {CTOP and CBOT hold the tap at r of the layer for fast moves; the string sets it at DC.} 0 -830 0 0 0.25 0.25 {}
T {The drawn row adds a dummy unit at each end, tied to VLO; the junctions of the cell's wells are carried by the level above.} 0 -800 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -660 0 0 {name=p1 lab=VHI}
C {devices/iopin.sym} -400 -620 0 0 {name=p2 lab=VLO}
C {devices/opin.sym} -400 -580 0 0 {name=p3 lab=TAP}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=T3}
C {devices/ipin.sym} -400 -500 0 0 {name=p5 lab=T2}
C {devices/ipin.sym} -400 -460 0 0 {name=p6 lab=T1}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=T0}
C {devices/iopin.sym} -400 -380 0 0 {name=p8 lab=SUB}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=N1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VLO}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VLO}
T {L=5 um, about 5.5 kOhm: unit of the string, 220 kOhm in all (10 uW at 1.5 V)} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=R2 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l4 lab=N2}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l5 lab=N1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=R3 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l7 lab=N3}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l8 lab=N2}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l9 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -300 0 0 {name=R4 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l10 lab=N4}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l11 lab=N3}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l12 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=R5 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l13 lab=N5}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l14 lab=N4}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l15 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -500 0 0 {name=R6 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l16 lab=N6}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l17 lab=N5}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l18 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -600 0 0 {name=R7 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l19 lab=N7}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l20 lab=N6}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l21 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -700 0 0 {name=R8 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -730 0 0 {name=l22 lab=N8}
C {devices/lab_pin.sym} 0 -670 0 0 {name=l23 lab=N7}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l24 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -800 0 0 {name=R9 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -830 0 0 {name=l25 lab=N9}
C {devices/lab_pin.sym} 0 -770 0 0 {name=l26 lab=N8}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l27 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -900 0 0 {name=R10 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -930 0 0 {name=l28 lab=N10}
C {devices/lab_pin.sym} 0 -870 0 0 {name=l29 lab=N9}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l30 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1000 0 0 {name=R11 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1030 0 0 {name=l31 lab=N11}
C {devices/lab_pin.sym} 0 -970 0 0 {name=l32 lab=N10}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l33 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1100 0 0 {name=R12 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1130 0 0 {name=l34 lab=N12}
C {devices/lab_pin.sym} 0 -1070 0 0 {name=l35 lab=N11}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l36 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1200 0 0 {name=R13 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1230 0 0 {name=l37 lab=N13}
C {devices/lab_pin.sym} 0 -1170 0 0 {name=l38 lab=N12}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l39 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1300 0 0 {name=R14 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1330 0 0 {name=l40 lab=N14}
C {devices/lab_pin.sym} 0 -1270 0 0 {name=l41 lab=N13}
C {devices/lab_pin.sym} -20 -1300 0 0 {name=l42 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1400 0 0 {name=R15 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1430 0 0 {name=l43 lab=N15}
C {devices/lab_pin.sym} 0 -1370 0 0 {name=l44 lab=N14}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=l45 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1500 0 0 {name=R16 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1530 0 0 {name=l46 lab=N16}
C {devices/lab_pin.sym} 0 -1470 0 0 {name=l47 lab=N15}
C {devices/lab_pin.sym} -20 -1500 0 0 {name=l48 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1600 0 0 {name=R17 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1630 0 0 {name=l49 lab=N17}
C {devices/lab_pin.sym} 0 -1570 0 0 {name=l50 lab=N16}
C {devices/lab_pin.sym} -20 -1600 0 0 {name=l51 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1700 0 0 {name=R18 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1730 0 0 {name=l52 lab=N18}
C {devices/lab_pin.sym} 0 -1670 0 0 {name=l53 lab=N17}
C {devices/lab_pin.sym} -20 -1700 0 0 {name=l54 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1800 0 0 {name=R19 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1830 0 0 {name=l55 lab=N19}
C {devices/lab_pin.sym} 0 -1770 0 0 {name=l56 lab=N18}
C {devices/lab_pin.sym} -20 -1800 0 0 {name=l57 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1900 0 0 {name=R20 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1930 0 0 {name=l58 lab=N20}
C {devices/lab_pin.sym} 0 -1870 0 0 {name=l59 lab=N19}
C {devices/lab_pin.sym} -20 -1900 0 0 {name=l60 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -2000 0 0 {name=R21 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -2030 0 0 {name=l61 lab=N21}
C {devices/lab_pin.sym} 0 -1970 0 0 {name=l62 lab=N20}
C {devices/lab_pin.sym} -20 -2000 0 0 {name=l63 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=R22 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l64 lab=NB}
C {devices/lab_pin.sym} 300 30 0 0 {name=l65 lab=N21}
C {devices/lab_pin.sym} 280 0 0 0 {name=l66 lab=VLO}
T {bridged unit} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R23 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l67 lab=F1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l68 lab=N21}
C {devices/lab_pin.sym} 580 0 0 0 {name=l69 lab=VLO}
T {fine string, 15 units across one unit} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -100 0 0 {name=R24 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l70 lab=F2}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l71 lab=F1}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l72 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -200 0 0 {name=R25 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l73 lab=F3}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l74 lab=F2}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l75 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -300 0 0 {name=R26 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l76 lab=F4}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l77 lab=F3}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l78 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -400 0 0 {name=R27 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l79 lab=F5}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l80 lab=F4}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l81 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -500 0 0 {name=R28 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l82 lab=F6}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l83 lab=F5}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l84 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -600 0 0 {name=R29 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l85 lab=F7}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l86 lab=F6}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l87 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -700 0 0 {name=R30 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -730 0 0 {name=l88 lab=F8}
C {devices/lab_pin.sym} 600 -670 0 0 {name=l89 lab=F7}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l90 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -800 0 0 {name=R31 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -830 0 0 {name=l91 lab=F9}
C {devices/lab_pin.sym} 600 -770 0 0 {name=l92 lab=F8}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l93 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -900 0 0 {name=R32 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -930 0 0 {name=l94 lab=F10}
C {devices/lab_pin.sym} 600 -870 0 0 {name=l95 lab=F9}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l96 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -1000 0 0 {name=R33 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1030 0 0 {name=l97 lab=F11}
C {devices/lab_pin.sym} 600 -970 0 0 {name=l98 lab=F10}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l99 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -1100 0 0 {name=R34 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1130 0 0 {name=l100 lab=F12}
C {devices/lab_pin.sym} 600 -1070 0 0 {name=l101 lab=F11}
C {devices/lab_pin.sym} 580 -1100 0 0 {name=l102 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -1200 0 0 {name=R35 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1230 0 0 {name=l103 lab=F13}
C {devices/lab_pin.sym} 600 -1170 0 0 {name=l104 lab=F12}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l105 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -1300 0 0 {name=R36 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1330 0 0 {name=l106 lab=F14}
C {devices/lab_pin.sym} 600 -1270 0 0 {name=l107 lab=F13}
C {devices/lab_pin.sym} 580 -1300 0 0 {name=l108 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -1400 0 0 {name=R37 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1430 0 0 {name=l109 lab=NB}
C {devices/lab_pin.sym} 600 -1370 0 0 {name=l110 lab=F14}
C {devices/lab_pin.sym} 580 -1400 0 0 {name=l111 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=R38 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l112 lab=M1}
C {devices/lab_pin.sym} 900 30 0 0 {name=l113 lab=NB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l114 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -100 0 0 {name=R39 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l115 lab=M2}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l116 lab=M1}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l117 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -200 0 0 {name=R40 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l118 lab=M3}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l119 lab=M2}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l120 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -300 0 0 {name=R41 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l121 lab=M4}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l122 lab=M3}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l123 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -400 0 0 {name=R42 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l124 lab=M5}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l125 lab=M4}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l126 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -500 0 0 {name=R43 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -530 0 0 {name=l127 lab=M6}
C {devices/lab_pin.sym} 900 -470 0 0 {name=l128 lab=M5}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l129 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -600 0 0 {name=R44 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -630 0 0 {name=l130 lab=M7}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l131 lab=M6}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l132 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -700 0 0 {name=R45 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -730 0 0 {name=l133 lab=M8}
C {devices/lab_pin.sym} 900 -670 0 0 {name=l134 lab=M7}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l135 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -800 0 0 {name=R46 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -830 0 0 {name=l136 lab=M9}
C {devices/lab_pin.sym} 900 -770 0 0 {name=l137 lab=M8}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l138 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -900 0 0 {name=R47 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -930 0 0 {name=l139 lab=M10}
C {devices/lab_pin.sym} 900 -870 0 0 {name=l140 lab=M9}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l141 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -1000 0 0 {name=R48 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1030 0 0 {name=l142 lab=M11}
C {devices/lab_pin.sym} 900 -970 0 0 {name=l143 lab=M10}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l144 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -1100 0 0 {name=R49 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1130 0 0 {name=l145 lab=M12}
C {devices/lab_pin.sym} 900 -1070 0 0 {name=l146 lab=M11}
C {devices/lab_pin.sym} 880 -1100 0 0 {name=l147 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -1200 0 0 {name=R50 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1230 0 0 {name=l148 lab=M13}
C {devices/lab_pin.sym} 900 -1170 0 0 {name=l149 lab=M12}
C {devices/lab_pin.sym} 880 -1200 0 0 {name=l150 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -1300 0 0 {name=R51 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1330 0 0 {name=l151 lab=M14}
C {devices/lab_pin.sym} 900 -1270 0 0 {name=l152 lab=M13}
C {devices/lab_pin.sym} 880 -1300 0 0 {name=l153 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -1400 0 0 {name=R52 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1430 0 0 {name=l154 lab=M15}
C {devices/lab_pin.sym} 900 -1370 0 0 {name=l155 lab=M14}
C {devices/lab_pin.sym} 880 -1400 0 0 {name=l156 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -1500 0 0 {name=R53 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1530 0 0 {name=l157 lab=M16}
C {devices/lab_pin.sym} 900 -1470 0 0 {name=l158 lab=M15}
C {devices/lab_pin.sym} 880 -1500 0 0 {name=l159 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -1600 0 0 {name=R54 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1630 0 0 {name=l160 lab=M17}
C {devices/lab_pin.sym} 900 -1570 0 0 {name=l161 lab=M16}
C {devices/lab_pin.sym} 880 -1600 0 0 {name=l162 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -1700 0 0 {name=R55 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1730 0 0 {name=l163 lab=M18}
C {devices/lab_pin.sym} 900 -1670 0 0 {name=l164 lab=M17}
C {devices/lab_pin.sym} 880 -1700 0 0 {name=l165 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R56 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l166 lab=VHI}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l167 lab=M18}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l168 lab=VLO}
T {top group, 7 in parallel: sets the centre tap} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 0 0 {name=R57 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l169 lab=VHI}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l170 lab=M18}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l171 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 0 0 0 {name=R58 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l172 lab=VHI}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l173 lab=M18}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l174 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=R59 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l175 lab=VHI}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l176 lab=M18}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l177 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=R60 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l178 lab=VHI}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l179 lab=M18}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l180 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 0 0 0 {name=R61 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l181 lab=VHI}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l182 lab=M18}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l183 lab=VLO}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=R62 model=res_high_po_0p35 L=5 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l184 lab=VHI}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l185 lab=M18}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l186 lab=VLO}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MN0_0_0 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l187 lab=S1_0}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l188 lab=T0}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l189 lab=N21}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l190 lab=VLO}
T {W=1 L=0.15 nf=1: selector, lvt: on at ss, -20 C, 1.32 V} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=MP0_0_0 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l191 lab=S1_0}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l192 lab=T0B}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l193 lab=N21}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l194 lab=VHI}
T {W=2 L=0.35 nf=1: selector, lvt pfet in parallel (0.35 is its shortest L)} 2740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -300 0 0 {name=MN0_0_1 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l195 lab=S1_0}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l196 lab=T0B}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l197 lab=F1}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l198 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -300 0 0 {name=MP0_0_1 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -270 0 0 {name=l199 lab=S1_0}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l200 lab=T0}
C {devices/lab_pin.sym} 2720 -330 0 0 {name=l201 lab=F1}
C {devices/lab_pin.sym} 2720 -300 0 0 {name=l202 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -600 0 0 {name=MN0_1_0 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 0 {name=l203 lab=S1_1}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l204 lab=T0}
C {devices/lab_pin.sym} 2420 -570 0 0 {name=l205 lab=F2}
C {devices/lab_pin.sym} 2420 -600 0 0 {name=l206 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -600 0 0 {name=MP0_1_0 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -570 0 0 {name=l207 lab=S1_1}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l208 lab=T0B}
C {devices/lab_pin.sym} 2720 -630 0 0 {name=l209 lab=F2}
C {devices/lab_pin.sym} 2720 -600 0 0 {name=l210 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -900 0 0 {name=MN0_1_1 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -930 0 0 {name=l211 lab=S1_1}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=l212 lab=T0B}
C {devices/lab_pin.sym} 2420 -870 0 0 {name=l213 lab=F3}
C {devices/lab_pin.sym} 2420 -900 0 0 {name=l214 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -900 0 0 {name=MP0_1_1 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -870 0 0 {name=l215 lab=S1_1}
C {devices/lab_pin.sym} 2680 -900 0 0 {name=l216 lab=T0}
C {devices/lab_pin.sym} 2720 -930 0 0 {name=l217 lab=F3}
C {devices/lab_pin.sym} 2720 -900 0 0 {name=l218 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -1200 0 0 {name=MN0_2_0 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1230 0 0 {name=l219 lab=S1_2}
C {devices/lab_pin.sym} 2380 -1200 0 0 {name=l220 lab=T0}
C {devices/lab_pin.sym} 2420 -1170 0 0 {name=l221 lab=F4}
C {devices/lab_pin.sym} 2420 -1200 0 0 {name=l222 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -1200 0 0 {name=MP0_2_0 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -1170 0 0 {name=l223 lab=S1_2}
C {devices/lab_pin.sym} 2680 -1200 0 0 {name=l224 lab=T0B}
C {devices/lab_pin.sym} 2720 -1230 0 0 {name=l225 lab=F4}
C {devices/lab_pin.sym} 2720 -1200 0 0 {name=l226 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -1500 0 0 {name=MN0_2_1 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1530 0 0 {name=l227 lab=S1_2}
C {devices/lab_pin.sym} 2380 -1500 0 0 {name=l228 lab=T0B}
C {devices/lab_pin.sym} 2420 -1470 0 0 {name=l229 lab=F5}
C {devices/lab_pin.sym} 2420 -1500 0 0 {name=l230 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -1500 0 0 {name=MP0_2_1 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -1470 0 0 {name=l231 lab=S1_2}
C {devices/lab_pin.sym} 2680 -1500 0 0 {name=l232 lab=T0}
C {devices/lab_pin.sym} 2720 -1530 0 0 {name=l233 lab=F5}
C {devices/lab_pin.sym} 2720 -1500 0 0 {name=l234 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -1800 0 0 {name=MN0_3_0 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1830 0 0 {name=l235 lab=S1_3}
C {devices/lab_pin.sym} 2380 -1800 0 0 {name=l236 lab=T0}
C {devices/lab_pin.sym} 2420 -1770 0 0 {name=l237 lab=F6}
C {devices/lab_pin.sym} 2420 -1800 0 0 {name=l238 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -1800 0 0 {name=MP0_3_0 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -1770 0 0 {name=l239 lab=S1_3}
C {devices/lab_pin.sym} 2680 -1800 0 0 {name=l240 lab=T0B}
C {devices/lab_pin.sym} 2720 -1830 0 0 {name=l241 lab=F6}
C {devices/lab_pin.sym} 2720 -1800 0 0 {name=l242 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -2100 0 0 {name=MN0_3_1 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -2130 0 0 {name=l243 lab=S1_3}
C {devices/lab_pin.sym} 2380 -2100 0 0 {name=l244 lab=T0B}
C {devices/lab_pin.sym} 2420 -2070 0 0 {name=l245 lab=F7}
C {devices/lab_pin.sym} 2420 -2100 0 0 {name=l246 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -2100 0 0 {name=MP0_3_1 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -2070 0 0 {name=l247 lab=S1_3}
C {devices/lab_pin.sym} 2680 -2100 0 0 {name=l248 lab=T0}
C {devices/lab_pin.sym} 2720 -2130 0 0 {name=l249 lab=F7}
C {devices/lab_pin.sym} 2720 -2100 0 0 {name=l250 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -2400 0 0 {name=MN0_4_0 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -2430 0 0 {name=l251 lab=S1_4}
C {devices/lab_pin.sym} 2380 -2400 0 0 {name=l252 lab=T0}
C {devices/lab_pin.sym} 2420 -2370 0 0 {name=l253 lab=F8}
C {devices/lab_pin.sym} 2420 -2400 0 0 {name=l254 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -2400 0 0 {name=MP0_4_0 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -2370 0 0 {name=l255 lab=S1_4}
C {devices/lab_pin.sym} 2680 -2400 0 0 {name=l256 lab=T0B}
C {devices/lab_pin.sym} 2720 -2430 0 0 {name=l257 lab=F8}
C {devices/lab_pin.sym} 2720 -2400 0 0 {name=l258 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -2700 0 0 {name=MN0_4_1 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -2730 0 0 {name=l259 lab=S1_4}
C {devices/lab_pin.sym} 2380 -2700 0 0 {name=l260 lab=T0B}
C {devices/lab_pin.sym} 2420 -2670 0 0 {name=l261 lab=F9}
C {devices/lab_pin.sym} 2420 -2700 0 0 {name=l262 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -2700 0 0 {name=MP0_4_1 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -2670 0 0 {name=l263 lab=S1_4}
C {devices/lab_pin.sym} 2680 -2700 0 0 {name=l264 lab=T0}
C {devices/lab_pin.sym} 2720 -2730 0 0 {name=l265 lab=F9}
C {devices/lab_pin.sym} 2720 -2700 0 0 {name=l266 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -3000 0 0 {name=MN0_5_0 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -3030 0 0 {name=l267 lab=S1_5}
C {devices/lab_pin.sym} 2380 -3000 0 0 {name=l268 lab=T0}
C {devices/lab_pin.sym} 2420 -2970 0 0 {name=l269 lab=F10}
C {devices/lab_pin.sym} 2420 -3000 0 0 {name=l270 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -3000 0 0 {name=MP0_5_0 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -2970 0 0 {name=l271 lab=S1_5}
C {devices/lab_pin.sym} 2680 -3000 0 0 {name=l272 lab=T0B}
C {devices/lab_pin.sym} 2720 -3030 0 0 {name=l273 lab=F10}
C {devices/lab_pin.sym} 2720 -3000 0 0 {name=l274 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -3300 0 0 {name=MN0_5_1 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -3330 0 0 {name=l275 lab=S1_5}
C {devices/lab_pin.sym} 2380 -3300 0 0 {name=l276 lab=T0B}
C {devices/lab_pin.sym} 2420 -3270 0 0 {name=l277 lab=F11}
C {devices/lab_pin.sym} 2420 -3300 0 0 {name=l278 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -3300 0 0 {name=MP0_5_1 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -3270 0 0 {name=l279 lab=S1_5}
C {devices/lab_pin.sym} 2680 -3300 0 0 {name=l280 lab=T0}
C {devices/lab_pin.sym} 2720 -3330 0 0 {name=l281 lab=F11}
C {devices/lab_pin.sym} 2720 -3300 0 0 {name=l282 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -3600 0 0 {name=MN0_6_0 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -3630 0 0 {name=l283 lab=S1_6}
C {devices/lab_pin.sym} 2380 -3600 0 0 {name=l284 lab=T0}
C {devices/lab_pin.sym} 2420 -3570 0 0 {name=l285 lab=F12}
C {devices/lab_pin.sym} 2420 -3600 0 0 {name=l286 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -3600 0 0 {name=MP0_6_0 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -3570 0 0 {name=l287 lab=S1_6}
C {devices/lab_pin.sym} 2680 -3600 0 0 {name=l288 lab=T0B}
C {devices/lab_pin.sym} 2720 -3630 0 0 {name=l289 lab=F12}
C {devices/lab_pin.sym} 2720 -3600 0 0 {name=l290 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -3900 0 0 {name=MN0_6_1 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -3930 0 0 {name=l291 lab=S1_6}
C {devices/lab_pin.sym} 2380 -3900 0 0 {name=l292 lab=T0B}
C {devices/lab_pin.sym} 2420 -3870 0 0 {name=l293 lab=F13}
C {devices/lab_pin.sym} 2420 -3900 0 0 {name=l294 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -3900 0 0 {name=MP0_6_1 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -3870 0 0 {name=l295 lab=S1_6}
C {devices/lab_pin.sym} 2680 -3900 0 0 {name=l296 lab=T0}
C {devices/lab_pin.sym} 2720 -3930 0 0 {name=l297 lab=F13}
C {devices/lab_pin.sym} 2720 -3900 0 0 {name=l298 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -4200 0 0 {name=MN0_7_0 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -4230 0 0 {name=l299 lab=S1_7}
C {devices/lab_pin.sym} 2380 -4200 0 0 {name=l300 lab=T0}
C {devices/lab_pin.sym} 2420 -4170 0 0 {name=l301 lab=F14}
C {devices/lab_pin.sym} 2420 -4200 0 0 {name=l302 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -4200 0 0 {name=MP0_7_0 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -4170 0 0 {name=l303 lab=S1_7}
C {devices/lab_pin.sym} 2680 -4200 0 0 {name=l304 lab=T0B}
C {devices/lab_pin.sym} 2720 -4230 0 0 {name=l305 lab=F14}
C {devices/lab_pin.sym} 2720 -4200 0 0 {name=l306 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -4500 0 0 {name=MN0_7_1 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -4530 0 0 {name=l307 lab=S1_7}
C {devices/lab_pin.sym} 2380 -4500 0 0 {name=l308 lab=T0B}
C {devices/lab_pin.sym} 2420 -4470 0 0 {name=l309 lab=NB}
C {devices/lab_pin.sym} 2420 -4500 0 0 {name=l310 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -4500 0 0 {name=MP0_7_1 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -4470 0 0 {name=l311 lab=S1_7}
C {devices/lab_pin.sym} 2680 -4500 0 0 {name=l312 lab=T0}
C {devices/lab_pin.sym} 2720 -4530 0 0 {name=l313 lab=NB}
C {devices/lab_pin.sym} 2720 -4500 0 0 {name=l314 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MN1_0_0 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l315 lab=S2_0}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l316 lab=T1}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l317 lab=S1_0}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l318 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 0 0 0 {name=MP1_0_0 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l319 lab=S2_0}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l320 lab=T1B}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l321 lab=S1_0}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l322 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -300 0 0 {name=MN1_0_1 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -330 0 0 {name=l323 lab=S2_0}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l324 lab=T1B}
C {devices/lab_pin.sym} 3020 -270 0 0 {name=l325 lab=S1_1}
C {devices/lab_pin.sym} 3020 -300 0 0 {name=l326 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -300 0 0 {name=MP1_0_1 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -270 0 0 {name=l327 lab=S2_0}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l328 lab=T1}
C {devices/lab_pin.sym} 3320 -330 0 0 {name=l329 lab=S1_1}
C {devices/lab_pin.sym} 3320 -300 0 0 {name=l330 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -600 0 0 {name=MN1_1_0 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -630 0 0 {name=l331 lab=S2_1}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l332 lab=T1}
C {devices/lab_pin.sym} 3020 -570 0 0 {name=l333 lab=S1_2}
C {devices/lab_pin.sym} 3020 -600 0 0 {name=l334 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -600 0 0 {name=MP1_1_0 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -570 0 0 {name=l335 lab=S2_1}
C {devices/lab_pin.sym} 3280 -600 0 0 {name=l336 lab=T1B}
C {devices/lab_pin.sym} 3320 -630 0 0 {name=l337 lab=S1_2}
C {devices/lab_pin.sym} 3320 -600 0 0 {name=l338 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -900 0 0 {name=MN1_1_1 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -930 0 0 {name=l339 lab=S2_1}
C {devices/lab_pin.sym} 2980 -900 0 0 {name=l340 lab=T1B}
C {devices/lab_pin.sym} 3020 -870 0 0 {name=l341 lab=S1_3}
C {devices/lab_pin.sym} 3020 -900 0 0 {name=l342 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -900 0 0 {name=MP1_1_1 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -870 0 0 {name=l343 lab=S2_1}
C {devices/lab_pin.sym} 3280 -900 0 0 {name=l344 lab=T1}
C {devices/lab_pin.sym} 3320 -930 0 0 {name=l345 lab=S1_3}
C {devices/lab_pin.sym} 3320 -900 0 0 {name=l346 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -1200 0 0 {name=MN1_2_0 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -1230 0 0 {name=l347 lab=S2_2}
C {devices/lab_pin.sym} 2980 -1200 0 0 {name=l348 lab=T1}
C {devices/lab_pin.sym} 3020 -1170 0 0 {name=l349 lab=S1_4}
C {devices/lab_pin.sym} 3020 -1200 0 0 {name=l350 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -1200 0 0 {name=MP1_2_0 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -1170 0 0 {name=l351 lab=S2_2}
C {devices/lab_pin.sym} 3280 -1200 0 0 {name=l352 lab=T1B}
C {devices/lab_pin.sym} 3320 -1230 0 0 {name=l353 lab=S1_4}
C {devices/lab_pin.sym} 3320 -1200 0 0 {name=l354 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -1500 0 0 {name=MN1_2_1 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -1530 0 0 {name=l355 lab=S2_2}
C {devices/lab_pin.sym} 2980 -1500 0 0 {name=l356 lab=T1B}
C {devices/lab_pin.sym} 3020 -1470 0 0 {name=l357 lab=S1_5}
C {devices/lab_pin.sym} 3020 -1500 0 0 {name=l358 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -1500 0 0 {name=MP1_2_1 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -1470 0 0 {name=l359 lab=S2_2}
C {devices/lab_pin.sym} 3280 -1500 0 0 {name=l360 lab=T1}
C {devices/lab_pin.sym} 3320 -1530 0 0 {name=l361 lab=S1_5}
C {devices/lab_pin.sym} 3320 -1500 0 0 {name=l362 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -1800 0 0 {name=MN1_3_0 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -1830 0 0 {name=l363 lab=S2_3}
C {devices/lab_pin.sym} 2980 -1800 0 0 {name=l364 lab=T1}
C {devices/lab_pin.sym} 3020 -1770 0 0 {name=l365 lab=S1_6}
C {devices/lab_pin.sym} 3020 -1800 0 0 {name=l366 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -1800 0 0 {name=MP1_3_0 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -1770 0 0 {name=l367 lab=S2_3}
C {devices/lab_pin.sym} 3280 -1800 0 0 {name=l368 lab=T1B}
C {devices/lab_pin.sym} 3320 -1830 0 0 {name=l369 lab=S1_6}
C {devices/lab_pin.sym} 3320 -1800 0 0 {name=l370 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -2100 0 0 {name=MN1_3_1 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -2130 0 0 {name=l371 lab=S2_3}
C {devices/lab_pin.sym} 2980 -2100 0 0 {name=l372 lab=T1B}
C {devices/lab_pin.sym} 3020 -2070 0 0 {name=l373 lab=S1_7}
C {devices/lab_pin.sym} 3020 -2100 0 0 {name=l374 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -2100 0 0 {name=MP1_3_1 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -2070 0 0 {name=l375 lab=S2_3}
C {devices/lab_pin.sym} 3280 -2100 0 0 {name=l376 lab=T1}
C {devices/lab_pin.sym} 3320 -2130 0 0 {name=l377 lab=S1_7}
C {devices/lab_pin.sym} 3320 -2100 0 0 {name=l378 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=MN2_0_0 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l379 lab=S3_0}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l380 lab=T2}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l381 lab=S2_0}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l382 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 0 0 0 {name=MP2_0_0 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 30 0 0 {name=l383 lab=S3_0}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l384 lab=T2B}
C {devices/lab_pin.sym} 3920 -30 0 0 {name=l385 lab=S2_0}
C {devices/lab_pin.sym} 3920 0 0 0 {name=l386 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -300 0 0 {name=MN2_0_1 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -330 0 0 {name=l387 lab=S3_0}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l388 lab=T2B}
C {devices/lab_pin.sym} 3620 -270 0 0 {name=l389 lab=S2_1}
C {devices/lab_pin.sym} 3620 -300 0 0 {name=l390 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -300 0 0 {name=MP2_0_1 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 -270 0 0 {name=l391 lab=S3_0}
C {devices/lab_pin.sym} 3880 -300 0 0 {name=l392 lab=T2}
C {devices/lab_pin.sym} 3920 -330 0 0 {name=l393 lab=S2_1}
C {devices/lab_pin.sym} 3920 -300 0 0 {name=l394 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -600 0 0 {name=MN2_1_0 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -630 0 0 {name=l395 lab=S3_1}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l396 lab=T2}
C {devices/lab_pin.sym} 3620 -570 0 0 {name=l397 lab=S2_2}
C {devices/lab_pin.sym} 3620 -600 0 0 {name=l398 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -600 0 0 {name=MP2_1_0 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 -570 0 0 {name=l399 lab=S3_1}
C {devices/lab_pin.sym} 3880 -600 0 0 {name=l400 lab=T2B}
C {devices/lab_pin.sym} 3920 -630 0 0 {name=l401 lab=S2_2}
C {devices/lab_pin.sym} 3920 -600 0 0 {name=l402 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -900 0 0 {name=MN2_1_1 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -930 0 0 {name=l403 lab=S3_1}
C {devices/lab_pin.sym} 3580 -900 0 0 {name=l404 lab=T2B}
C {devices/lab_pin.sym} 3620 -870 0 0 {name=l405 lab=S2_3}
C {devices/lab_pin.sym} 3620 -900 0 0 {name=l406 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -900 0 0 {name=MP2_1_1 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 -870 0 0 {name=l407 lab=S3_1}
C {devices/lab_pin.sym} 3880 -900 0 0 {name=l408 lab=T2}
C {devices/lab_pin.sym} 3920 -930 0 0 {name=l409 lab=S2_3}
C {devices/lab_pin.sym} 3920 -900 0 0 {name=l410 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 0 0 0 {name=MN3_0_0 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l411 lab=TAP}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l412 lab=T3}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l413 lab=S3_0}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l414 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 0 0 0 {name=MP3_0_0 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 30 0 0 {name=l415 lab=TAP}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l416 lab=T3B}
C {devices/lab_pin.sym} 4520 -30 0 0 {name=l417 lab=S3_0}
C {devices/lab_pin.sym} 4520 0 0 0 {name=l418 lab=VHI}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 -300 0 0 {name=MN3_0_1 W=1 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 -330 0 0 {name=l419 lab=TAP}
C {devices/lab_pin.sym} 4180 -300 0 0 {name=l420 lab=T3B}
C {devices/lab_pin.sym} 4220 -270 0 0 {name=l421 lab=S3_1}
C {devices/lab_pin.sym} 4220 -300 0 0 {name=l422 lab=VLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -300 0 0 {name=MP3_0_1 W=2 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 -270 0 0 {name=l423 lab=TAP}
C {devices/lab_pin.sym} 4480 -300 0 0 {name=l424 lab=T3}
C {devices/lab_pin.sym} 4520 -330 0 0 {name=l425 lab=S3_1}
C {devices/lab_pin.sym} 4520 -300 0 0 {name=l426 lab=VHI}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -300 0 0 {name=MIP0 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 -270 0 0 {name=l427 lab=T0B}
C {devices/lab_pin.sym} 5980 -300 0 0 {name=l428 lab=T0}
C {devices/lab_pin.sym} 6020 -330 0 0 {name=l429 lab=VHI}
C {devices/lab_pin.sym} 6020 -300 0 0 {name=l430 lab=VHI}
T {W=0.84 L=0.15 nf=1: code inverter, static} 6040 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 0 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 -30 0 0 {name=l431 lab=T0B}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l432 lab=T0}
C {devices/lab_pin.sym} 6020 30 0 0 {name=l433 lab=VLO}
C {devices/lab_pin.sym} 6020 0 0 0 {name=l434 lab=VLO}
T {W=0.42 L=0.15 nf=1: code inverter, static} 6040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 -300 0 0 {name=MIP1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 -270 0 0 {name=l435 lab=T1B}
C {devices/lab_pin.sym} 6280 -300 0 0 {name=l436 lab=T1}
C {devices/lab_pin.sym} 6320 -330 0 0 {name=l437 lab=VHI}
C {devices/lab_pin.sym} 6320 -300 0 0 {name=l438 lab=VHI}
C {sky130_fd_pr/nfet_01v8.sym} 6300 0 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 -30 0 0 {name=l439 lab=T1B}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l440 lab=T1}
C {devices/lab_pin.sym} 6320 30 0 0 {name=l441 lab=VLO}
C {devices/lab_pin.sym} 6320 0 0 0 {name=l442 lab=VLO}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -300 0 0 {name=MIP2 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6620 -270 0 0 {name=l443 lab=T2B}
C {devices/lab_pin.sym} 6580 -300 0 0 {name=l444 lab=T2}
C {devices/lab_pin.sym} 6620 -330 0 0 {name=l445 lab=VHI}
C {devices/lab_pin.sym} 6620 -300 0 0 {name=l446 lab=VHI}
C {sky130_fd_pr/nfet_01v8.sym} 6600 0 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6620 -30 0 0 {name=l447 lab=T2B}
C {devices/lab_pin.sym} 6580 0 0 0 {name=l448 lab=T2}
C {devices/lab_pin.sym} 6620 30 0 0 {name=l449 lab=VLO}
C {devices/lab_pin.sym} 6620 0 0 0 {name=l450 lab=VLO}
C {sky130_fd_pr/pfet_01v8.sym} 6900 -300 0 0 {name=MIP3 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6920 -270 0 0 {name=l451 lab=T3B}
C {devices/lab_pin.sym} 6880 -300 0 0 {name=l452 lab=T3}
C {devices/lab_pin.sym} 6920 -330 0 0 {name=l453 lab=VHI}
C {devices/lab_pin.sym} 6920 -300 0 0 {name=l454 lab=VHI}
C {sky130_fd_pr/nfet_01v8.sym} 6900 0 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6920 -30 0 0 {name=l455 lab=T3B}
C {devices/lab_pin.sym} 6880 0 0 0 {name=l456 lab=T3}
C {devices/lab_pin.sym} 6920 30 0 0 {name=l457 lab=VLO}
C {devices/lab_pin.sym} 6920 0 0 0 {name=l458 lab=VLO}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 400 0 0 {name=CTOP model=cap_mim_m3_1 W=4.83 L=4.83 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 6000 370 0 0 {name=l459 lab=TAP}
C {devices/lab_pin.sym} 6000 430 0 0 {name=l460 lab=VHI}
T {11 units of W=L=4.83 um, 0.546 pF: r of the 1 pF divider, as the single 16.37 um plate gave} 6040 440 0 0 0.2 0.2 {}
T {Equal units hold CTOP/CBOT at 11/9 over the cap corners, where two plate sizes drift apart with their edge bias.} 6040 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 400 0 0 {name=CBOT model=cap_mim_m3_1 W=4.83 L=4.83 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 6300 370 0 0 {name=l461 lab=TAP}
C {devices/lab_pin.sym} 6300 430 0 0 {name=l462 lab=VLO}
T {9 units of W=L=4.83 um, 0.446 pF: 1 - r, less about 30 fF of switch and comparator input; 0.8 % over the 14.73 um plate} 6340 440 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gl_flycap: flying capacitor with bottom plate} 0 -1000 0 0 0.4 0.4 {}
T {MIM 2 fF/um2: 11 x 34x34 um = 25.4 pF nominal, 22.6 pF at cap low} 0 -950 0 0 0.25 0.25 {}
T {bottom plate BOT (c1, met3) to SUB: plain C, an estimate of met3 12.4 aF/um2 plus fringe, 0.9 % of C = 229 fF} 0 -920 0 0 0.25 0.25 {}
T {Every ladder node swings one layer, so the bottom plate goes on the upper node of each pair:} 0 -890 0 0 0.25 0.25 {}
T {its charge loss then loads layers 2 and 3, never layer 1.} 0 -860 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -660 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -400 -620 0 0 {name=p2 lab=BOT}
C {devices/iopin.sym} -400 -580 0 0 {name=p3 lab=SUB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1 model=cap_mim_m3_1 W=34 L=34 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 100 30 0 0 {name=l2 lab=BOT}
T {G_eff 9.0 mS with four units at ss hot, cap low: 7 mS plus margin for incomplete settling} 140 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 0 0 0 {name=CBP value=229f}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=BOT}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=SUB}
T {bottom-plate parasitic, estimate} 440 40 0 0 0.2 0.2 {}

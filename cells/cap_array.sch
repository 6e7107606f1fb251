v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1x1 um units, the DRC minimum, 2.65 fF each. Every unit is its own
instance, so each draws its own mismatch} 0 -150 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=top}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=b7}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=b6}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=b5}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=b4}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=b3}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=b2}
C {iopin.sym} -600 -460 0 0 {name=p8 lab=b1}
C {iopin.sym} -600 -440 0 0 {name=p9 lab=b0}
C {iopin.sym} -600 -420 0 0 {name=p10 lab=bd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C7[127:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C6[63:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=top}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=b6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C5[31:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=top}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C4[15:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=top}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C3[7:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=top}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=top}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 lab=top}
C {lab_pin.sym} 1800 30 0 0 {name=l14 lab=b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 lab=top}
C {lab_pin.sym} 2100 30 0 0 {name=l16 lab=b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=Cd model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l17 lab=top}
C {lab_pin.sym} 2400 30 0 0 {name=l18 lab=bd}

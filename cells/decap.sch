v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=top}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bot}
T {met3 plate on bot, capm strapped to met4 on top} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 900 0 0 0 {name=C2 W=30 L=30 MF=1 model=cap_mim_m3_2 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l3 lab=bot}
C {lab_pin.sym} 900 30 0 0 {name=l4 lab=top}
T {stacked above C1, met4 plate on top, capm2 on bot, so top is shielded on both sides} 960 -10 0 0 0.2 0.2 {}
T {3.67 pF per 30 x 30 um unit at typical} 0 -120 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {160 ohm at vcm and ss_cold. The rail
reaches vcm within 0.1 LSB 1.5 ns after
sampling} 50 -225 0 0 0.2 0.2 {}
T {helps while the rail is still near 0.9 V} 50 175 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=en}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=rail}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=Minvp L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -420 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} -380 -170 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} -380 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=Minvn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} -420 -100 0 0 {name=l6 lab=en}
C {lab_pin.sym} -380 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 -100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=Mn L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=rail}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 -170 0 0 {name=l11 lab=vcm}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=Mp L=0.35 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=vcm}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=rail}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vdd}

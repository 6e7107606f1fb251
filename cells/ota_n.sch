v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=nbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3 L=1 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=mirror}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {mirror diode, Vsg 0.84 V close to the output Vsd of 0.9 V for low offset, L=1 for ro} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=M4 L=1 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -170 0 0 {name=l5 lab=out}
C {lab_pin.sym} 880 -200 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 920 -230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 920 -200 0 0 {name=l8 lab=vdd}
T {mirror output, Vsd 0.81 V at ss_cold} 960 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=1600 nf=64 mult=1 ad=232 as=239.25 pd=1618.56 ps=1669.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=mirror}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {LVT pair at 0.2 uA/um, near weak inversion, gm 7.8 mS at 325 uA, tail node 0.33 V at ss_cold} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M2 L=0.5 W=1600 nf=64 mult=1 ad=232 as=239.25 pd=1618.56 ps=1669.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {as M1} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=M5 L=1 W=340 nf=136 mult=1 ad=49.3 as=50.025 pd=379.44 ps=385.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 170 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 430 200 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 470 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 470 200 0 0 {name=l20 lab=vss}
T {tail 650 uA, 136 fingers against the 4-finger diode} 510 190 0 0 0.2 0.2 {}

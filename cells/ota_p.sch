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
C {ipin.sym} -400 -300 0 0 {name=p6 lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 450 -200 0 0 {name=M5 L=1 W=290 nf=116 mult=1 ad=42.05 as=42.775 pd=323.64 ps=329.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -170 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 430 -200 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 470 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 470 -200 0 0 {name=l4 lab=vdd}
T {tail, 116 fingers of 2.5 um, 570 uA from pbias or 70 uA from pbias_vcm} 510 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=2000 nf=80 mult=1 ad=290 as=297.25 pd=2023.2 ps=2073.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=mirror}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {LVT pair at 0.14 uA/um, gm 4.6 mS at 285 uA, L=1 because short LVT PMOS has poor ro and more offset} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M2 L=1 W=2000 nf=80 mult=1 ad=290 as=297.25 pd=2023.2 ps=2073.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 920 -30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vdd}
T {as M1, body on vdd raises Vsg and keeps the pair saturated at 300 mV} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M3 L=1 W=400 nf=16 mult=1 ad=58 as=65.25 pd=404.64 ps=455.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
T {mirror diode, LVT at 0.7 uA/um keeps Vgs near 0.52 V, close to the 300 mV output} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=M4 L=1 W=400 nf=16 mult=1 ad=58 as=65.25 pd=404.64 ps=455.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l17 lab=out}
C {lab_pin.sym} 880 200 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 920 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l20 lab=vss}
T {mirror output, overdrive under 0.1 V, saturated at 300 mV} 960 190 0 0 0.2 0.2 {}

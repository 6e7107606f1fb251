v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -360 0 0 {name=p3 lab=nbias}
C {opin.sym} -400 -340 0 0 {name=p4 lab=pbias}
C {opin.sym} -400 -320 0 0 {name=p5 lab=pbias_vcm}
C {sky130_fd_pr/res_high_po_0p69.sym} -200 -300 0 0 {name=R1 L=28 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -200 -270 0 0 {name=l2 lab=r1}
C {lab_pin.sym} -220 -300 0 0 {name=l3 lab=vss}
T {4 x 28 um high-po, 55 kohm for 20 uA at tt} -140 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -200 -180 0 0 {name=R2 L=28 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -210 0 0 {name=l4 lab=r1}
C {lab_pin.sym} -200 -150 0 0 {name=l5 lab=r2}
C {lab_pin.sym} -220 -180 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -200 -60 0 0 {name=R3 L=28 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -90 0 0 {name=l7 lab=r2}
C {lab_pin.sym} -200 -30 0 0 {name=l8 lab=r3}
C {lab_pin.sym} -220 -60 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -200 60 0 0 {name=R4 L=28 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -200 30 0 0 {name=l10 lab=r3}
C {lab_pin.sym} -200 90 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} -220 60 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M0 L=1 W=10 nf=4 mult=1 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
T {diode, 20 uA at 2 uA/um, 2.5 um fingers like every mirror} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M1 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 880 200 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 920 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l20 lab=vss}
T {5 uA into the pbias diode} 960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M2 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l21 lab=pbias_vcm}
C {lab_pin.sym} 1780 200 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 1820 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l24 lab=vss}
T {5 uA into the pbias_vcm diode} 1860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M3 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -70 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 880 -100 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 920 -130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -100 0 0 {name=l28 lab=vdd}
T {diode for the 570 uA tail, 1 finger against 116} 960 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=M4 L=1 W=20 nf=8 mult=1 ad=2.9 as=3.625 pd=22.32 ps=27.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 0 {name=l29 lab=pbias_vcm}
C {lab_pin.sym} 1780 -100 0 0 {name=l30 lab=pbias_vcm}
C {lab_pin.sym} 1820 -130 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1820 -100 0 0 {name=l32 lab=vdd}
T {diode for the 70 uA vcm tail, 8 fingers against 116} 1860 -110 0 0 0.2 0.2 {}

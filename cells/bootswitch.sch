v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clks_b for the gate discharge} -540 -250 0 0 0.2 0.2 {}
T {slow fall of lo_on, so Mlo holds boot_lo
until the gate is up. Released early,
boot_lo is dragged 0.5 V below vss} -550 475 0 0 0.2 0.2 {}
T {main switch, 88 ohm at ss_cold, flat
over 0.3 to 0.9 V. Isolated p-well on
vin, so Vgb is only the boost} 50 -225 0 0 0.2 0.2 {}
T {boost cap, 10x10 um, so the gate reaches
vin + 0.92 vdd} 50 175 0 0 0.2 0.2 {}
T {recharges boot_hi to vdd while off.
n-well on boot_hi} 450 -225 0 0 0.2 0.2 {}
T {4 um keeps boot_lo within 40 mV of vss
while the gate charges} 450 175 0 0 0.2 0.2 {}
T {lifts boot_lo to vin. p-well on boot_lo} 850 175 0 0 0.2 0.2 {}
T {boot_hi onto the gate. n-well on boot_hi} 850 -225 0 0 0.2 0.2 {}
T {cascode, the gate reaches 2.6 V at
ff_hot. p-well on mid. Twice Moff, so
mid never falls ahead of the gate} 1650 -225 0 0 0.2 0.2 {}
T {gate discharged in about 150 ps} 1650 175 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=clks}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=vin}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} -600 -200 0 0 {name=Minvp L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -620 -200 0 0 {name=l2 lab=clks}
C {lab_pin.sym} -580 -170 0 0 {name=l3 lab=clks_b}
C {lab_pin.sym} -580 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 -100 0 0 {name=Minvn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -130 0 0 {name=l5 lab=clks_b}
C {lab_pin.sym} -620 -100 0 0 {name=l6 lab=clks}
C {lab_pin.sym} -580 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -580 -100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 200 0 0 {name=Mslowp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -620 200 0 0 {name=l10 lab=clks}
C {lab_pin.sym} -580 230 0 0 {name=l11 lab=lo_on}
C {lab_pin.sym} -580 200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 300 0 0 {name=Mslown L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 270 0 0 {name=l13 lab=lo_on}
C {lab_pin.sym} -620 300 0 0 {name=l14 lab=clks}
C {lab_pin.sym} -580 330 0 0 {name=l15 lab=starve}
C {lab_pin.sym} -580 300 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 500 0 0 {name=Mstarve L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 470 0 0 {name=l17 lab=starve}
C {lab_pin.sym} -620 500 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -580 530 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -580 500 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Msw L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l21 lab=vout}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 20 -170 0 0 {name=l23 lab=vin}
C {lab_pin.sym} 20 -200 0 0 {name=l24 lab=vin}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=Cboot model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l25 lab=boot_hi}
C {lab_pin.sym} 0 230 0 0 {name=l26 lab=boot_lo}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=Mchg L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l28 lab=gate}
C {lab_pin.sym} 420 -170 0 0 {name=l29 lab=boot_hi}
C {lab_pin.sym} 420 -200 0 0 {name=l30 lab=boot_hi}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mlo L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l31 lab=boot_lo}
C {lab_pin.sym} 380 200 0 0 {name=l32 lab=lo_on}
C {lab_pin.sym} 420 230 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Min L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l35 lab=boot_lo}
C {lab_pin.sym} 780 200 0 0 {name=l36 lab=gate}
C {lab_pin.sym} 820 230 0 0 {name=l37 lab=vin}
C {lab_pin.sym} 820 200 0 0 {name=l38 lab=boot_lo}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=Mtop L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l39 lab=boot_hi}
C {lab_pin.sym} 780 -200 0 0 {name=l40 lab=ctl}
C {lab_pin.sym} 820 -170 0 0 {name=l41 lab=gate}
C {lab_pin.sym} 820 -200 0 0 {name=l42 lab=boot_hi}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mctln L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l43 lab=ctl}
C {lab_pin.sym} 1180 200 0 0 {name=l44 lab=clks}
C {lab_pin.sym} 1220 230 0 0 {name=l45 lab=boot_lo}
C {lab_pin.sym} 1220 200 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=Mctlp L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l48 lab=clks}
C {lab_pin.sym} 1220 -170 0 0 {name=l49 lab=ctl}
C {lab_pin.sym} 1220 -200 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=Mcas L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l51 lab=gate}
C {lab_pin.sym} 1580 -200 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1620 -170 0 0 {name=l53 lab=mid}
C {lab_pin.sym} 1620 -200 0 0 {name=l54 lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=Moff L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l55 lab=mid}
C {lab_pin.sym} 1580 200 0 0 {name=l56 lab=clks_b}
C {lab_pin.sym} 1620 230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l58 lab=vss}

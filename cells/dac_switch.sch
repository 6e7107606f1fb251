v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rail_en falls with hi or lo and rises only after both
reference switches are off} -840 -900 0 0 0.2 0.2 {}
T {vrefp switch waits for the rail switch
to open} 360 -890 0 0 0.2 0.2 {}
T {vrefn switch waits for the rail switch
to open} 360 -490 0 0 0.2 0.2 {}
T {n-well on vrefp. 8 kohm at ss_cold, one
cell for 4 units, 0.1 ns with them} 50 -25 0 0 0.2 0.2 {}
T {lvt, some overdrive at 0.9 V} 450 -25 0 0 0.2 0.2 {}
T {1.5 kohm at ss_cold} 850 -25 0 0 0.2 0.2 {}
T {2.3 kohm at vcm and ss_cold} 50 375 0 0 0.2 0.2 {}
T {carries the rail near 0.9 V while
tracking. n-well on vrefp} 450 375 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=hi}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=lo}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=vrefp}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=rail}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=vrefn}
C {iopin.sym} -600 -460 0 0 {name=p8 lab=bot}
C {sky130_fd_pr/pfet_01v8.sym} -800 -800 0 0 {name=Mr1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -830 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -820 -800 0 0 {name=l2 lab=hi}
C {lab_pin.sym} -780 -770 0 0 {name=l3 lab=r_m1}
C {lab_pin.sym} -780 -800 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -800 -700 0 0 {name=Mr2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -730 0 0 {name=l5 lab=r_m1}
C {lab_pin.sym} -820 -700 0 0 {name=l6 lab=lo}
C {lab_pin.sym} -780 -670 0 0 {name=l7 lab=r_m2}
C {lab_pin.sym} -780 -700 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -800 -600 0 0 {name=Mr3 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -630 0 0 {name=l9 lab=r_m2}
C {lab_pin.sym} -820 -600 0 0 {name=l10 lab=hp}
C {lab_pin.sym} -780 -570 0 0 {name=l11 lab=r_m3}
C {lab_pin.sym} -780 -600 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -800 -500 0 0 {name=Mr4 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -530 0 0 {name=l13 lab=r_m3}
C {lab_pin.sym} -820 -500 0 0 {name=l14 lab=lp}
C {lab_pin.sym} -780 -470 0 0 {name=l15 lab=rail_en}
C {lab_pin.sym} -780 -500 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 -400 0 0 {name=Mr5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -430 0 0 {name=l17 lab=rail_en}
C {lab_pin.sym} -820 -400 0 0 {name=l18 lab=hi}
C {lab_pin.sym} -780 -370 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -780 -400 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 -400 0 0 {name=Mr6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -430 0 0 {name=l21 lab=rail_en}
C {lab_pin.sym} -620 -400 0 0 {name=l22 lab=lo}
C {lab_pin.sym} -580 -370 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -580 -400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -400 0 0 {name=Mr7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -430 0 0 {name=l25 lab=rail_en}
C {lab_pin.sym} -420 -400 0 0 {name=l26 lab=hp}
C {lab_pin.sym} -380 -370 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -380 -400 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -400 0 0 {name=Mr8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l29 lab=rail_en}
C {lab_pin.sym} -220 -400 0 0 {name=l30 lab=lp}
C {lab_pin.sym} -180 -370 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -180 -400 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=Mrip L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 -800 0 0 {name=l34 lab=rail_en}
C {lab_pin.sym} 20 -770 0 0 {name=l35 lab=rail_en_b}
C {lab_pin.sym} 20 -800 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=Mrin L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l37 lab=rail_en_b}
C {lab_pin.sym} -20 -700 0 0 {name=l38 lab=rail_en}
C {lab_pin.sym} 20 -670 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 -700 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=Mhpa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -830 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 380 -800 0 0 {name=l42 lab=hi}
C {lab_pin.sym} 420 -770 0 0 {name=l43 lab=hp_b}
C {lab_pin.sym} 420 -800 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=Mhpb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -830 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 580 -800 0 0 {name=l46 lab=rail_en_b}
C {lab_pin.sym} 620 -770 0 0 {name=l47 lab=hp_b}
C {lab_pin.sym} 620 -800 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=Mhna L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l49 lab=hp_b}
C {lab_pin.sym} 380 -700 0 0 {name=l50 lab=hi}
C {lab_pin.sym} 420 -670 0 0 {name=l51 lab=Mh_m}
C {lab_pin.sym} 420 -700 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=Mhnb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l53 lab=Mh_m}
C {lab_pin.sym} 380 -600 0 0 {name=l54 lab=rail_en_b}
C {lab_pin.sym} 420 -570 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 -600 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -800 0 0 {name=Mhip L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -830 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 780 -800 0 0 {name=l58 lab=hp_b}
C {lab_pin.sym} 820 -770 0 0 {name=l59 lab=hp}
C {lab_pin.sym} 820 -800 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=Mhin L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -730 0 0 {name=l61 lab=hp}
C {lab_pin.sym} 780 -700 0 0 {name=l62 lab=hp_b}
C {lab_pin.sym} 820 -670 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 820 -700 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=Mlpa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l66 lab=lo}
C {lab_pin.sym} 420 -370 0 0 {name=l67 lab=lp_b}
C {lab_pin.sym} 420 -400 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=Mlpb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l70 lab=rail_en_b}
C {lab_pin.sym} 620 -370 0 0 {name=l71 lab=lp_b}
C {lab_pin.sym} 620 -400 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=Mlna L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l73 lab=lp_b}
C {lab_pin.sym} 380 -300 0 0 {name=l74 lab=lo}
C {lab_pin.sym} 420 -270 0 0 {name=l75 lab=Ml_m}
C {lab_pin.sym} 420 -300 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=Mlnb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l77 lab=Ml_m}
C {lab_pin.sym} 380 -200 0 0 {name=l78 lab=rail_en_b}
C {lab_pin.sym} 420 -170 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 -200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=Mlip L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l82 lab=lp_b}
C {lab_pin.sym} 820 -370 0 0 {name=l83 lab=lp}
C {lab_pin.sym} 820 -400 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=Mlin L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l85 lab=lp}
C {lab_pin.sym} 780 -300 0 0 {name=l86 lab=lp_b}
C {lab_pin.sym} 820 -270 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 820 -300 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mpp L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l89 lab=vrefp}
C {lab_pin.sym} -20 0 0 0 {name=l90 lab=hp_b}
C {lab_pin.sym} 20 30 0 0 {name=l91 lab=bot}
C {lab_pin.sym} 20 0 0 0 {name=l92 lab=vrefp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=Mpn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l93 lab=bot}
C {lab_pin.sym} 380 0 0 0 {name=l94 lab=hp}
C {lab_pin.sym} 420 30 0 0 {name=l95 lab=vrefp}
C {lab_pin.sym} 420 0 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l97 lab=bot}
C {lab_pin.sym} 780 0 0 0 {name=l98 lab=lp}
C {lab_pin.sym} 820 30 0 0 {name=l99 lab=vrefn}
C {lab_pin.sym} 820 0 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=Mrn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l101 lab=bot}
C {lab_pin.sym} -20 400 0 0 {name=l102 lab=rail_en}
C {lab_pin.sym} 20 430 0 0 {name=l103 lab=rail}
C {lab_pin.sym} 20 400 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=Mrp L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l105 lab=rail}
C {lab_pin.sym} 380 400 0 0 {name=l106 lab=rail_en_b}
C {lab_pin.sym} 420 430 0 0 {name=l107 lab=bot}
C {lab_pin.sym} 420 400 0 0 {name=l108 lab=vrefp}

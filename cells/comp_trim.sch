v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 -770 0 0 {name=p2 lab=vss}
C {iopin.sym} -1000 -740 0 0 {name=p3 lab=nodep}
C {iopin.sym} -1000 -710 0 0 {name=p4 lab=noden}
C {ipin.sym} -1000 -680 0 0 {name=p5 lab=trim_6}
C {ipin.sym} -1000 -650 0 0 {name=p6 lab=trim_5}
C {ipin.sym} -1000 -620 0 0 {name=p7 lab=trim_4}
C {ipin.sym} -1000 -590 0 0 {name=p8 lab=trim_3}
C {ipin.sym} -1000 -560 0 0 {name=p9 lab=trim_2}
C {ipin.sym} -1000 -530 0 0 {name=p10 lab=trim_1}
C {ipin.sym} -1000 -500 0 0 {name=p11 lab=trim_0}
C {ipin.sym} -1000 -470 0 0 {name=p12 lab=trimh}
T {thermometer decode of trim_6 .. trim_4} -640 -910 0 0 0.4 0.4 {}
T {dec_k is low once trim_6 .. trim_4 reach k} -640 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -800 0 0 {name=MD1a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -830 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -620 -800 0 0 {name=l2 lab=trim_6}
C {lab_pin.sym} -580 -770 0 1 {name=l3 lab=d1_m1}
C {lab_pin.sym} -580 -800 0 1 {name=l4 lab=vdd}
T {dec_1: nor3} -450 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -650 0 0 {name=MD1b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -680 0 1 {name=l5 lab=d1_m1}
C {lab_pin.sym} -620 -650 0 0 {name=l6 lab=trim_5}
C {lab_pin.sym} -580 -620 0 1 {name=l7 lab=d1_m2}
C {lab_pin.sym} -580 -650 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 -500 0 0 {name=MD1c L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -530 0 1 {name=l9 lab=d1_m2}
C {lab_pin.sym} -620 -500 0 0 {name=l10 lab=trim_4}
C {lab_pin.sym} -580 -470 0 1 {name=l11 lab=dec_1}
C {lab_pin.sym} -580 -500 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 -350 0 0 {name=MD1d L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -380 0 1 {name=l13 lab=dec_1}
C {lab_pin.sym} -620 -350 0 0 {name=l14 lab=trim_6}
C {lab_pin.sym} -580 -320 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -580 -350 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=MD1e L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -230 0 1 {name=l17 lab=dec_1}
C {lab_pin.sym} -620 -200 0 0 {name=l18 lab=trim_5}
C {lab_pin.sym} -580 -170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -580 -200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 -50 0 0 {name=MD1f L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -80 0 1 {name=l21 lab=dec_1}
C {lab_pin.sym} -620 -50 0 0 {name=l22 lab=trim_4}
C {lab_pin.sym} -580 -20 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -580 -50 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 250 0 0 {name=MD2a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 220 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -620 250 0 0 {name=l26 lab=trim_6}
C {lab_pin.sym} -580 280 0 1 {name=l27 lab=d2_m1}
C {lab_pin.sym} -580 250 0 1 {name=l28 lab=vdd}
T {dec_2: nor2} -450 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 400 0 0 {name=MD2b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 370 0 1 {name=l29 lab=d2_m1}
C {lab_pin.sym} -620 400 0 0 {name=l30 lab=trim_5}
C {lab_pin.sym} -580 430 0 1 {name=l31 lab=dec_2}
C {lab_pin.sym} -580 400 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 550 0 0 {name=MD2c L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 520 0 1 {name=l33 lab=dec_2}
C {lab_pin.sym} -620 550 0 0 {name=l34 lab=trim_6}
C {lab_pin.sym} -580 580 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -580 550 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 700 0 0 {name=MD2d L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 670 0 1 {name=l37 lab=dec_2}
C {lab_pin.sym} -620 700 0 0 {name=l38 lab=trim_5}
C {lab_pin.sym} -580 730 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -580 700 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 1000 0 0 {name=MD3a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 970 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -620 1000 0 0 {name=l42 lab=trim_5}
C {lab_pin.sym} -580 1030 0 1 {name=l43 lab=d3_m1}
C {lab_pin.sym} -580 1000 0 1 {name=l44 lab=vdd}
T {dec_3: aoi21, not(trim_6 or trim_5 and trim_4)} -450 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 1150 0 0 {name=MD3b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1120 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -620 1150 0 0 {name=l46 lab=trim_4}
C {lab_pin.sym} -580 1180 0 1 {name=l47 lab=d3_m1}
C {lab_pin.sym} -580 1150 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 1300 0 0 {name=MD3c L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1270 0 1 {name=l49 lab=d3_m1}
C {lab_pin.sym} -620 1300 0 0 {name=l50 lab=trim_6}
C {lab_pin.sym} -580 1330 0 1 {name=l51 lab=dec_3}
C {lab_pin.sym} -580 1300 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 1450 0 0 {name=MD3d L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1420 0 1 {name=l53 lab=dec_3}
C {lab_pin.sym} -620 1450 0 0 {name=l54 lab=trim_6}
C {lab_pin.sym} -580 1480 0 1 {name=l55 lab=vss}
C {lab_pin.sym} -580 1450 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 1600 0 0 {name=MD3e L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1570 0 1 {name=l57 lab=dec_3}
C {lab_pin.sym} -620 1600 0 0 {name=l58 lab=trim_5}
C {lab_pin.sym} -580 1630 0 1 {name=l59 lab=d3_m2}
C {lab_pin.sym} -580 1600 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 1750 0 0 {name=MD3f L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1720 0 1 {name=l61 lab=d3_m2}
C {lab_pin.sym} -620 1750 0 0 {name=l62 lab=trim_4}
C {lab_pin.sym} -580 1780 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -580 1750 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MD4p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -830 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 580 -800 0 0 {name=l66 lab=trim_6}
C {lab_pin.sym} 620 -770 0 1 {name=l67 lab=dec_4}
C {lab_pin.sym} 620 -800 0 1 {name=l68 lab=vdd}
T {dec_4: not trim_6} 750 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -650 0 0 {name=MD4n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -680 0 1 {name=l69 lab=dec_4}
C {lab_pin.sym} 580 -650 0 0 {name=l70 lab=trim_6}
C {lab_pin.sym} 620 -620 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 620 -650 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -350 0 0 {name=MD5a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 580 -350 0 0 {name=l74 lab=trim_6}
C {lab_pin.sym} 620 -320 0 1 {name=l75 lab=dec_5}
C {lab_pin.sym} 620 -350 0 1 {name=l76 lab=vdd}
T {dec_5: oai21, not(trim_6 and (trim_5 or trim_4))} 750 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MD5b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l78 lab=trim_5}
C {lab_pin.sym} 620 -170 0 1 {name=l79 lab=d5_m1}
C {lab_pin.sym} 620 -200 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=MD5c L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l81 lab=d5_m1}
C {lab_pin.sym} 580 -50 0 0 {name=l82 lab=trim_4}
C {lab_pin.sym} 620 -20 0 1 {name=l83 lab=dec_5}
C {lab_pin.sym} 620 -50 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MD5d L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l85 lab=dec_5}
C {lab_pin.sym} 580 100 0 0 {name=l86 lab=trim_6}
C {lab_pin.sym} 620 130 0 1 {name=l87 lab=d5_m2}
C {lab_pin.sym} 620 100 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MD5e L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l89 lab=d5_m2}
C {lab_pin.sym} 580 250 0 0 {name=l90 lab=trim_5}
C {lab_pin.sym} 620 280 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MD5f L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l93 lab=d5_m2}
C {lab_pin.sym} 580 400 0 0 {name=l94 lab=trim_4}
C {lab_pin.sym} 620 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MD6a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 580 700 0 0 {name=l98 lab=trim_6}
C {lab_pin.sym} 620 730 0 1 {name=l99 lab=dec_6}
C {lab_pin.sym} 620 700 0 1 {name=l100 lab=vdd}
T {dec_6: nand2} 750 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 850 0 0 {name=MD6b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 820 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 580 850 0 0 {name=l102 lab=trim_5}
C {lab_pin.sym} 620 880 0 1 {name=l103 lab=dec_6}
C {lab_pin.sym} 620 850 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MD6c L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l105 lab=dec_6}
C {lab_pin.sym} 580 1000 0 0 {name=l106 lab=trim_6}
C {lab_pin.sym} 620 1030 0 1 {name=l107 lab=d6_m1}
C {lab_pin.sym} 620 1000 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1150 0 0 {name=MD6d L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1120 0 1 {name=l109 lab=d6_m1}
C {lab_pin.sym} 580 1150 0 0 {name=l110 lab=trim_5}
C {lab_pin.sym} 620 1180 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 620 1150 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -800 0 0 {name=MD7a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -830 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1780 -800 0 0 {name=l114 lab=trim_6}
C {lab_pin.sym} 1820 -770 0 1 {name=l115 lab=dec_7}
C {lab_pin.sym} 1820 -800 0 1 {name=l116 lab=vdd}
T {dec_7: nand3} 1950 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -650 0 0 {name=MD7b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -680 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1780 -650 0 0 {name=l118 lab=trim_5}
C {lab_pin.sym} 1820 -620 0 1 {name=l119 lab=dec_7}
C {lab_pin.sym} 1820 -650 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=MD7c L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1780 -500 0 0 {name=l122 lab=trim_4}
C {lab_pin.sym} 1820 -470 0 1 {name=l123 lab=dec_7}
C {lab_pin.sym} 1820 -500 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -350 0 0 {name=MD7d L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -380 0 1 {name=l125 lab=dec_7}
C {lab_pin.sym} 1780 -350 0 0 {name=l126 lab=trim_6}
C {lab_pin.sym} 1820 -320 0 1 {name=l127 lab=d7_m1}
C {lab_pin.sym} 1820 -350 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MD7e L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l129 lab=d7_m1}
C {lab_pin.sym} 1780 -200 0 0 {name=l130 lab=trim_5}
C {lab_pin.sym} 1820 -170 0 1 {name=l131 lab=d7_m2}
C {lab_pin.sym} 1820 -200 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -50 0 0 {name=MD7f L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -80 0 1 {name=l133 lab=d7_m2}
C {lab_pin.sym} 1780 -50 0 0 {name=l134 lab=trim_4}
C {lab_pin.sym} 1820 -20 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1820 -50 0 1 {name=l136 lab=vss}
T {line drivers} 2960 -910 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -800 0 0 {name=MSa1p L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -830 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2980 -800 0 0 {name=l138 lab=dec_1}
C {lab_pin.sym} 3020 -770 0 1 {name=l139 lab=segon_1}
C {lab_pin.sym} 3020 -800 0 1 {name=l140 lab=vdd}
T {16 units a line: 6.72 um, so every line has the same delay per unit} 3150 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -650 0 0 {name=MSa1n L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -680 0 1 {name=l141 lab=segon_1}
C {lab_pin.sym} 2980 -650 0 0 {name=l142 lab=dec_1}
C {lab_pin.sym} 3020 -620 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 3020 -650 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -500 0 0 {name=MSa2p L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -530 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2980 -500 0 0 {name=l146 lab=dec_2}
C {lab_pin.sym} 3020 -470 0 1 {name=l147 lab=segon_2}
C {lab_pin.sym} 3020 -500 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -350 0 0 {name=MSa2n L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -380 0 1 {name=l149 lab=segon_2}
C {lab_pin.sym} 2980 -350 0 0 {name=l150 lab=dec_2}
C {lab_pin.sym} 3020 -320 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3020 -350 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=MSa3p L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2980 -200 0 0 {name=l154 lab=dec_3}
C {lab_pin.sym} 3020 -170 0 1 {name=l155 lab=segon_3}
C {lab_pin.sym} 3020 -200 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -50 0 0 {name=MSa3n L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -80 0 1 {name=l157 lab=segon_3}
C {lab_pin.sym} 2980 -50 0 0 {name=l158 lab=dec_3}
C {lab_pin.sym} 3020 -20 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3020 -50 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=MSa4p L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 2980 100 0 0 {name=l162 lab=dec_4}
C {lab_pin.sym} 3020 130 0 1 {name=l163 lab=segon_4}
C {lab_pin.sym} 3020 100 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 250 0 0 {name=MSa4n L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 220 0 1 {name=l165 lab=segon_4}
C {lab_pin.sym} 2980 250 0 0 {name=l166 lab=dec_4}
C {lab_pin.sym} 3020 280 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3020 250 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MSa5p L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2980 400 0 0 {name=l170 lab=dec_5}
C {lab_pin.sym} 3020 430 0 1 {name=l171 lab=segon_5}
C {lab_pin.sym} 3020 400 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 550 0 0 {name=MSa5n L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 520 0 1 {name=l173 lab=segon_5}
C {lab_pin.sym} 2980 550 0 0 {name=l174 lab=dec_5}
C {lab_pin.sym} 3020 580 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3020 550 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 700 0 0 {name=MSa6p L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 670 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2980 700 0 0 {name=l178 lab=dec_6}
C {lab_pin.sym} 3020 730 0 1 {name=l179 lab=segon_6}
C {lab_pin.sym} 3020 700 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 850 0 0 {name=MSa6n L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 820 0 1 {name=l181 lab=segon_6}
C {lab_pin.sym} 2980 850 0 0 {name=l182 lab=dec_6}
C {lab_pin.sym} 3020 880 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3020 850 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1000 0 0 {name=MSa7p L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2980 1000 0 0 {name=l186 lab=dec_7}
C {lab_pin.sym} 3020 1030 0 1 {name=l187 lab=segon_7}
C {lab_pin.sym} 3020 1000 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1150 0 0 {name=MSa7n L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1120 0 1 {name=l189 lab=segon_7}
C {lab_pin.sym} 2980 1150 0 0 {name=l190 lab=dec_7}
C {lab_pin.sym} 3020 1180 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 3020 1150 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -800 0 0 {name=MSb1p L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -830 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 4180 -800 0 0 {name=l194 lab=segon_1}
C {lab_pin.sym} 4220 -770 0 1 {name=l195 lab=segoff_1}
C {lab_pin.sym} 4220 -800 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -650 0 0 {name=MSb1n L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -680 0 1 {name=l197 lab=segoff_1}
C {lab_pin.sym} 4180 -650 0 0 {name=l198 lab=segon_1}
C {lab_pin.sym} 4220 -620 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 4220 -650 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -500 0 0 {name=MSb2p L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -530 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 4180 -500 0 0 {name=l202 lab=segon_2}
C {lab_pin.sym} 4220 -470 0 1 {name=l203 lab=segoff_2}
C {lab_pin.sym} 4220 -500 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -350 0 0 {name=MSb2n L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -380 0 1 {name=l205 lab=segoff_2}
C {lab_pin.sym} 4180 -350 0 0 {name=l206 lab=segon_2}
C {lab_pin.sym} 4220 -320 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 4220 -350 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -200 0 0 {name=MSb3p L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -230 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 4180 -200 0 0 {name=l210 lab=segon_3}
C {lab_pin.sym} 4220 -170 0 1 {name=l211 lab=segoff_3}
C {lab_pin.sym} 4220 -200 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -50 0 0 {name=MSb3n L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -80 0 1 {name=l213 lab=segoff_3}
C {lab_pin.sym} 4180 -50 0 0 {name=l214 lab=segon_3}
C {lab_pin.sym} 4220 -20 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 4220 -50 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 100 0 0 {name=MSb4p L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 70 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 4180 100 0 0 {name=l218 lab=segon_4}
C {lab_pin.sym} 4220 130 0 1 {name=l219 lab=segoff_4}
C {lab_pin.sym} 4220 100 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 250 0 0 {name=MSb4n L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 220 0 1 {name=l221 lab=segoff_4}
C {lab_pin.sym} 4180 250 0 0 {name=l222 lab=segon_4}
C {lab_pin.sym} 4220 280 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 4220 250 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 400 0 0 {name=MSb5p L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 4180 400 0 0 {name=l226 lab=segon_5}
C {lab_pin.sym} 4220 430 0 1 {name=l227 lab=segoff_5}
C {lab_pin.sym} 4220 400 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 550 0 0 {name=MSb5n L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 520 0 1 {name=l229 lab=segoff_5}
C {lab_pin.sym} 4180 550 0 0 {name=l230 lab=segon_5}
C {lab_pin.sym} 4220 580 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 4220 550 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 700 0 0 {name=MSb6p L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 670 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 4180 700 0 0 {name=l234 lab=segon_6}
C {lab_pin.sym} 4220 730 0 1 {name=l235 lab=segoff_6}
C {lab_pin.sym} 4220 700 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 850 0 0 {name=MSb6n L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 820 0 1 {name=l237 lab=segoff_6}
C {lab_pin.sym} 4180 850 0 0 {name=l238 lab=segon_6}
C {lab_pin.sym} 4220 880 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 4220 850 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1000 0 0 {name=MSb7p L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 970 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 4180 1000 0 0 {name=l242 lab=segon_7}
C {lab_pin.sym} 4220 1030 0 1 {name=l243 lab=segoff_7}
C {lab_pin.sym} 4220 1000 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1150 0 0 {name=MSb7n L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1120 0 1 {name=l245 lab=segoff_7}
C {lab_pin.sym} 4180 1150 0 0 {name=l246 lab=segon_7}
C {lab_pin.sym} 4220 1180 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 4220 1150 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -800 0 0 {name=MBa3p L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -830 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 5380 -800 0 0 {name=l250 lab=trim_3}
C {lab_pin.sym} 5420 -770 0 1 {name=l251 lab=bitoff_3}
C {lab_pin.sym} 5420 -800 0 1 {name=l252 lab=vdd}
T {drivers scale with the units on their line} 5550 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -650 0 0 {name=MBa3n L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -680 0 1 {name=l253 lab=bitoff_3}
C {lab_pin.sym} 5380 -650 0 0 {name=l254 lab=trim_3}
C {lab_pin.sym} 5420 -620 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 5420 -650 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -500 0 0 {name=MBb3p L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -530 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 5380 -500 0 0 {name=l258 lab=bitoff_3}
C {lab_pin.sym} 5420 -470 0 1 {name=l259 lab=biton_3}
C {lab_pin.sym} 5420 -500 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -350 0 0 {name=MBb3n L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -380 0 1 {name=l261 lab=biton_3}
C {lab_pin.sym} 5380 -350 0 0 {name=l262 lab=bitoff_3}
C {lab_pin.sym} 5420 -320 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 5420 -350 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -200 0 0 {name=MBa2p L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -230 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 5380 -200 0 0 {name=l266 lab=trim_2}
C {lab_pin.sym} 5420 -170 0 1 {name=l267 lab=bitoff_2}
C {lab_pin.sym} 5420 -200 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -50 0 0 {name=MBa2n L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -80 0 1 {name=l269 lab=bitoff_2}
C {lab_pin.sym} 5380 -50 0 0 {name=l270 lab=trim_2}
C {lab_pin.sym} 5420 -20 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 5420 -50 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5400 100 0 0 {name=MBb2p L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 70 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 5380 100 0 0 {name=l274 lab=bitoff_2}
C {lab_pin.sym} 5420 130 0 1 {name=l275 lab=biton_2}
C {lab_pin.sym} 5420 100 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 250 0 0 {name=MBb2n L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 220 0 1 {name=l277 lab=biton_2}
C {lab_pin.sym} 5380 250 0 0 {name=l278 lab=bitoff_2}
C {lab_pin.sym} 5420 280 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 5420 250 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5400 400 0 0 {name=MBa1p L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 370 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 5380 400 0 0 {name=l282 lab=trim_1}
C {lab_pin.sym} 5420 430 0 1 {name=l283 lab=bitoff_1}
C {lab_pin.sym} 5420 400 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 550 0 0 {name=MBa1n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 520 0 1 {name=l285 lab=bitoff_1}
C {lab_pin.sym} 5380 550 0 0 {name=l286 lab=trim_1}
C {lab_pin.sym} 5420 580 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 5420 550 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5400 700 0 0 {name=MBb1p L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 670 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 5380 700 0 0 {name=l290 lab=bitoff_1}
C {lab_pin.sym} 5420 730 0 1 {name=l291 lab=biton_1}
C {lab_pin.sym} 5420 700 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 850 0 0 {name=MBb1n L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 820 0 1 {name=l293 lab=biton_1}
C {lab_pin.sym} 5380 850 0 0 {name=l294 lab=bitoff_1}
C {lab_pin.sym} 5420 880 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 5420 850 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5400 1000 0 0 {name=MBa0p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 970 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 5380 1000 0 0 {name=l298 lab=trim_0}
C {lab_pin.sym} 5420 1030 0 1 {name=l299 lab=bitoff_0}
C {lab_pin.sym} 5420 1000 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1150 0 0 {name=MBa0n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 1120 0 1 {name=l301 lab=bitoff_0}
C {lab_pin.sym} 5380 1150 0 0 {name=l302 lab=trim_0}
C {lab_pin.sym} 5420 1180 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 5420 1150 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5400 1300 0 0 {name=MBb0p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 1270 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 5380 1300 0 0 {name=l306 lab=bitoff_0}
C {lab_pin.sym} 5420 1330 0 1 {name=l307 lab=biton_0}
C {lab_pin.sym} 5420 1300 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1450 0 0 {name=MBb0n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 1420 0 1 {name=l309 lab=biton_0}
C {lab_pin.sym} 5380 1450 0 0 {name=l310 lab=bitoff_0}
C {lab_pin.sym} 5420 1480 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 5420 1450 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5400 1600 0 0 {name=MHap L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 1570 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 5380 1600 0 0 {name=l314 lab=trimh}
C {lab_pin.sym} 5420 1630 0 1 {name=l315 lab=half_b}
C {lab_pin.sym} 5420 1600 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1750 0 0 {name=MHan L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 1720 0 1 {name=l317 lab=half_b}
C {lab_pin.sym} 5380 1750 0 0 {name=l318 lab=trimh}
C {lab_pin.sym} 5420 1780 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 5420 1750 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5400 1900 0 0 {name=MHbp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 1870 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 5380 1900 0 0 {name=l322 lab=half_b}
C {lab_pin.sym} 5420 1930 0 1 {name=l323 lab=half_on}
C {lab_pin.sym} 5420 1900 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 2050 0 0 {name=MHbn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 2020 0 1 {name=l325 lab=half_on}
C {lab_pin.sym} 5380 2050 0 0 {name=l326 lab=half_b}
C {lab_pin.sym} 5420 2080 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 5420 2050 0 1 {name=l328 lab=vss}
T {units on noden} 6560 -910 0 0 0.4 0.4 {}
T {gate on the node, source and drain on the line: a unit adds its oxide capacitance while its line is at vdd} 6560 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -800 0 0 {name=MUN1[15:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 -830 0 1 {name=l329 lab=segon_1}
C {lab_pin.sym} 6580 -800 0 0 {name=l330 lab=noden}
C {lab_pin.sym} 6620 -770 0 1 {name=l331 lab=segon_1}
C {lab_pin.sym} 6620 -800 0 1 {name=l332 lab=vdd}
T {0.42/0.265: the length sets the code step, 0.52 mV at ss_cold and 0.76 mV at ff_hot. One unit each side a code.} 6750 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -650 0 0 {name=MUN2[15:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 -680 0 1 {name=l333 lab=segon_2}
C {lab_pin.sym} 6580 -650 0 0 {name=l334 lab=noden}
C {lab_pin.sym} 6620 -620 0 1 {name=l335 lab=segon_2}
C {lab_pin.sym} 6620 -650 0 1 {name=l336 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -500 0 0 {name=MUN3[15:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 -530 0 1 {name=l337 lab=segon_3}
C {lab_pin.sym} 6580 -500 0 0 {name=l338 lab=noden}
C {lab_pin.sym} 6620 -470 0 1 {name=l339 lab=segon_3}
C {lab_pin.sym} 6620 -500 0 1 {name=l340 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -350 0 0 {name=MUN4[15:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 -380 0 1 {name=l341 lab=segon_4}
C {lab_pin.sym} 6580 -350 0 0 {name=l342 lab=noden}
C {lab_pin.sym} 6620 -320 0 1 {name=l343 lab=segon_4}
C {lab_pin.sym} 6620 -350 0 1 {name=l344 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -200 0 0 {name=MUN5[15:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 -230 0 1 {name=l345 lab=segon_5}
C {lab_pin.sym} 6580 -200 0 0 {name=l346 lab=noden}
C {lab_pin.sym} 6620 -170 0 1 {name=l347 lab=segon_5}
C {lab_pin.sym} 6620 -200 0 1 {name=l348 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -50 0 0 {name=MUN6[15:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 -80 0 1 {name=l349 lab=segon_6}
C {lab_pin.sym} 6580 -50 0 0 {name=l350 lab=noden}
C {lab_pin.sym} 6620 -20 0 1 {name=l351 lab=segon_6}
C {lab_pin.sym} 6620 -50 0 1 {name=l352 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 100 0 0 {name=MUN7[15:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 70 0 1 {name=l353 lab=segon_7}
C {lab_pin.sym} 6580 100 0 0 {name=l354 lab=noden}
C {lab_pin.sym} 6620 130 0 1 {name=l355 lab=segon_7}
C {lab_pin.sym} 6620 100 0 1 {name=l356 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 250 0 0 {name=MUN0_3[7:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 220 0 1 {name=l357 lab=biton_3}
C {lab_pin.sym} 6580 250 0 0 {name=l358 lab=noden}
C {lab_pin.sym} 6620 280 0 1 {name=l359 lab=biton_3}
C {lab_pin.sym} 6620 250 0 1 {name=l360 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 400 0 0 {name=MUN0_2[3:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 370 0 1 {name=l361 lab=biton_2}
C {lab_pin.sym} 6580 400 0 0 {name=l362 lab=noden}
C {lab_pin.sym} 6620 430 0 1 {name=l363 lab=biton_2}
C {lab_pin.sym} 6620 400 0 1 {name=l364 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 550 0 0 {name=MUN0_1[1:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 520 0 1 {name=l365 lab=biton_1}
C {lab_pin.sym} 6580 550 0 0 {name=l366 lab=noden}
C {lab_pin.sym} 6620 580 0 1 {name=l367 lab=biton_1}
C {lab_pin.sym} 6620 550 0 1 {name=l368 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 700 0 0 {name=MUN0_0 L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 670 0 1 {name=l369 lab=biton_0}
C {lab_pin.sym} 6580 700 0 0 {name=l370 lab=noden}
C {lab_pin.sym} 6620 730 0 1 {name=l371 lab=biton_0}
C {lab_pin.sym} 6620 700 0 1 {name=l372 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6600 850 0 0 {name=MUNX[1:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6620 820 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 6580 850 0 0 {name=l374 lab=noden}
C {lab_pin.sym} 6620 880 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 6620 850 0 1 {name=l376 lab=vdd}
T {idle twins of the fixed and half units on nodep} 6750 840 0 0 0.2 0.2 {}
T {units on nodep} 7760 -910 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 7800 -800 0 0 {name=MUP1[15:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 -830 0 1 {name=l377 lab=segoff_1}
C {lab_pin.sym} 7780 -800 0 0 {name=l378 lab=nodep}
C {lab_pin.sym} 7820 -770 0 1 {name=l379 lab=segoff_1}
C {lab_pin.sym} 7820 -800 0 1 {name=l380 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7800 -650 0 0 {name=MUP2[15:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 -680 0 1 {name=l381 lab=segoff_2}
C {lab_pin.sym} 7780 -650 0 0 {name=l382 lab=nodep}
C {lab_pin.sym} 7820 -620 0 1 {name=l383 lab=segoff_2}
C {lab_pin.sym} 7820 -650 0 1 {name=l384 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7800 -500 0 0 {name=MUP3[15:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 -530 0 1 {name=l385 lab=segoff_3}
C {lab_pin.sym} 7780 -500 0 0 {name=l386 lab=nodep}
C {lab_pin.sym} 7820 -470 0 1 {name=l387 lab=segoff_3}
C {lab_pin.sym} 7820 -500 0 1 {name=l388 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7800 -350 0 0 {name=MUP4[15:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 -380 0 1 {name=l389 lab=segoff_4}
C {lab_pin.sym} 7780 -350 0 0 {name=l390 lab=nodep}
C {lab_pin.sym} 7820 -320 0 1 {name=l391 lab=segoff_4}
C {lab_pin.sym} 7820 -350 0 1 {name=l392 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7800 -200 0 0 {name=MUP5[15:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 -230 0 1 {name=l393 lab=segoff_5}
C {lab_pin.sym} 7780 -200 0 0 {name=l394 lab=nodep}
C {lab_pin.sym} 7820 -170 0 1 {name=l395 lab=segoff_5}
C {lab_pin.sym} 7820 -200 0 1 {name=l396 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7800 -50 0 0 {name=MUP6[15:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 -80 0 1 {name=l397 lab=segoff_6}
C {lab_pin.sym} 7780 -50 0 0 {name=l398 lab=nodep}
C {lab_pin.sym} 7820 -20 0 1 {name=l399 lab=segoff_6}
C {lab_pin.sym} 7820 -50 0 1 {name=l400 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7800 100 0 0 {name=MUP7[15:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 70 0 1 {name=l401 lab=segoff_7}
C {lab_pin.sym} 7780 100 0 0 {name=l402 lab=nodep}
C {lab_pin.sym} 7820 130 0 1 {name=l403 lab=segoff_7}
C {lab_pin.sym} 7820 100 0 1 {name=l404 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7800 250 0 0 {name=MUP0_3[7:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 220 0 1 {name=l405 lab=bitoff_3}
C {lab_pin.sym} 7780 250 0 0 {name=l406 lab=nodep}
C {lab_pin.sym} 7820 280 0 1 {name=l407 lab=bitoff_3}
C {lab_pin.sym} 7820 250 0 1 {name=l408 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7800 400 0 0 {name=MUP0_2[3:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 370 0 1 {name=l409 lab=bitoff_2}
C {lab_pin.sym} 7780 400 0 0 {name=l410 lab=nodep}
C {lab_pin.sym} 7820 430 0 1 {name=l411 lab=bitoff_2}
C {lab_pin.sym} 7820 400 0 1 {name=l412 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7800 550 0 0 {name=MUP0_1[1:0] L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 520 0 1 {name=l413 lab=bitoff_1}
C {lab_pin.sym} 7780 550 0 0 {name=l414 lab=nodep}
C {lab_pin.sym} 7820 580 0 1 {name=l415 lab=bitoff_1}
C {lab_pin.sym} 7820 550 0 1 {name=l416 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7800 700 0 0 {name=MUP0_0 L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 670 0 1 {name=l417 lab=bitoff_0}
C {lab_pin.sym} 7780 700 0 0 {name=l418 lab=nodep}
C {lab_pin.sym} 7820 730 0 1 {name=l419 lab=bitoff_0}
C {lab_pin.sym} 7820 700 0 1 {name=l420 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7800 850 0 0 {name=MUPF L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 820 0 1 {name=l421 lab=vdd}
C {lab_pin.sym} 7780 850 0 0 {name=l422 lab=nodep}
C {lab_pin.sym} 7820 880 0 1 {name=l423 lab=vdd}
C {lab_pin.sym} 7820 850 0 1 {name=l424 lab=vdd}
T {always on, balances code 64} 7950 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7800 1000 0 0 {name=MUPH L=0.265 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 970 0 1 {name=l425 lab=half_on}
C {lab_pin.sym} 7780 1000 0 0 {name=l426 lab=nodep}
C {lab_pin.sym} 7820 1030 0 1 {name=l427 lab=half_on}
C {lab_pin.sym} 7820 1000 0 1 {name=l428 lab=vdd}
T {half step: the code minus one half} 7950 990 0 0 0.2 0.2 {}

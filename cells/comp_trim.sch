v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1800 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1800 -770 0 0 {name=p2 lab=vss}
C {iopin.sym} -1800 -740 0 0 {name=p3 lab=nodep}
C {iopin.sym} -1800 -710 0 0 {name=p4 lab=noden}
C {ipin.sym} -1800 -680 0 0 {name=p5 lab=trim_6}
C {ipin.sym} -1800 -650 0 0 {name=p6 lab=trim_5}
C {ipin.sym} -1800 -620 0 0 {name=p7 lab=trim_4}
C {ipin.sym} -1800 -590 0 0 {name=p8 lab=trim_3}
C {ipin.sym} -1800 -560 0 0 {name=p9 lab=trim_2}
C {ipin.sym} -1800 -530 0 0 {name=p10 lab=trim_1}
C {ipin.sym} -1800 -500 0 0 {name=p11 lab=trim_0}
C {ipin.sym} -1800 -470 0 0 {name=p12 lab=trimh}
C {code_shown.sym} -1800 -300 0 0 {name=unit_size only_toplevel=false value=".param unit_length=0.27"}
T {unit length, the one size of every unit: it sets the code step, about 0.5 mV at ss_cold} -1800 -370 0 0 0.2 0.2 {}
T {thermometer decode of trim_6 .. trim_4} -460 -1130 0 0 0.4 0.4 {}
T {segon_k is high once the top three bits reach k, segoff_k is its complement} -460 -1090 0 0 0.2 0.2 {}
T {helper terms, small: they drive gates only} -460 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -800 0 0 {name=MI5p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 -680 0 0 {name=MI5n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 -830 -380 -860 {lab=vdd}
C {lab_pin.sym} -380 -860 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -380 -800 0 1 {name=l2 lab=vdd}
N -380 -770 -380 -740 {lab=trim_5_b}
N -380 -740 -380 -710 {lab=trim_5_b}
N -420 -800 -420 -740 {lab=trim_5}
N -420 -740 -420 -680 {lab=trim_5}
N -460 -740 -420 -740 {lab=trim_5}
C {lab_pin.sym} -460 -740 0 0 {name=l3 lab=trim_5}
N -380 -740 -260 -740 {lab=trim_5_b}
C {lab_pin.sym} -260 -740 0 1 {name=l4 lab=trim_5_b}
N -260 -740 -260 -720 {lab=trim_5_b}
C {capa.sym} -260 -690 0 0 {name=Cw_trim_5_b value=2f m=1}
C {lab_pin.sym} -260 -660 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -380 -680 0 1 {name=l6 lab=vss}
N -380 -650 -380 -620 {lab=vss}
C {lab_pin.sym} -380 -620 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -500 0 0 {name=MI4p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 -380 0 0 {name=MI4n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 -530 -380 -560 {lab=vdd}
C {lab_pin.sym} -380 -560 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -380 -500 0 1 {name=l9 lab=vdd}
N -380 -470 -380 -440 {lab=trim_4_b}
N -380 -440 -380 -410 {lab=trim_4_b}
N -420 -500 -420 -440 {lab=trim_4}
N -420 -440 -420 -380 {lab=trim_4}
N -460 -440 -420 -440 {lab=trim_4}
C {lab_pin.sym} -460 -440 0 0 {name=l10 lab=trim_4}
N -380 -440 -260 -440 {lab=trim_4_b}
C {lab_pin.sym} -260 -440 0 1 {name=l11 lab=trim_4_b}
N -260 -440 -260 -420 {lab=trim_4_b}
C {capa.sym} -260 -390 0 0 {name=Cw_trim_4_b value=2f m=1}
C {lab_pin.sym} -260 -360 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -380 -380 0 1 {name=l13 lab=vss}
N -380 -350 -380 -320 {lab=vss}
C {lab_pin.sym} -380 -320 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=MN54pa L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -400 -80 0 0 {name=MN54pb L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 60 0 0 {name=MN54na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 60 0 0 {name=MN54nb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 -230 -380 -260 {lab=vdd}
C {lab_pin.sym} -380 -260 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -380 -200 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -380 -80 0 1 {name=l17 lab=vdd}
N -380 -170 -380 -140 {lab=nor54_mid}
N -380 -140 -380 -110 {lab=nor54_mid}
N -380 -140 -160 -140 {lab=nor54_mid}
C {lab_pin.sym} -160 -140 0 1 {name=l18 lab=nor54_mid}
N -160 -140 -160 -120 {lab=nor54_mid}
C {capa.sym} -160 -90 0 0 {name=Cw_nor54_mid value=2f m=1}
C {lab_pin.sym} -160 -60 0 1 {name=l19 lab=vss}
N -380 -50 -380 -10 {lab=nor54}
N -380 -10 -380 30 {lab=nor54}
N -380 -10 -220 -10 {lab=nor54}
N -220 -10 -220 30 {lab=nor54}
N -220 -10 -80 -10 {lab=nor54}
C {lab_pin.sym} -80 -10 0 1 {name=l20 lab=nor54}
N -80 -10 -80 10 {lab=nor54}
C {capa.sym} -80 40 0 0 {name=Cw_nor54 value=2f m=1}
C {lab_pin.sym} -80 70 0 1 {name=l21 lab=vss}
N -420 -200 -460 -200 {lab=trim_5}
C {lab_pin.sym} -460 -200 0 0 {name=l22 lab=trim_5}
N -420 60 -460 60 {lab=trim_5}
C {lab_pin.sym} -460 60 0 0 {name=l23 lab=trim_5}
N -420 -80 -460 -80 {lab=trim_4}
C {lab_pin.sym} -460 -80 0 0 {name=l24 lab=trim_4}
N -260 60 -300 60 {lab=trim_4}
C {lab_pin.sym} -300 60 0 0 {name=l25 lab=trim_4}
C {lab_pin.sym} -380 60 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -220 60 0 1 {name=l27 lab=vss}
N -380 90 -380 120 {lab=vss}
N -380 120 -220 120 {lab=vss}
N -220 90 -220 120 {lab=vss}
C {lab_pin.sym} -380 120 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 250 0 0 {name=MN64pa L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -400 370 0 0 {name=MN64pb L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 510 0 0 {name=MN64na L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 510 0 0 {name=MN64nb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 220 -380 190 {lab=vdd}
C {lab_pin.sym} -380 190 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -380 250 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} -380 370 0 1 {name=l31 lab=vdd}
N -380 280 -380 310 {lab=nor64_mid}
N -380 310 -380 340 {lab=nor64_mid}
N -380 310 -160 310 {lab=nor64_mid}
C {lab_pin.sym} -160 310 0 1 {name=l32 lab=nor64_mid}
N -160 310 -160 330 {lab=nor64_mid}
C {capa.sym} -160 360 0 0 {name=Cw_nor64_mid value=2f m=1}
C {lab_pin.sym} -160 390 0 1 {name=l33 lab=vss}
N -380 400 -380 440 {lab=nor64}
N -380 440 -380 480 {lab=nor64}
N -380 440 -220 440 {lab=nor64}
N -220 440 -220 480 {lab=nor64}
N -220 440 -80 440 {lab=nor64}
C {lab_pin.sym} -80 440 0 1 {name=l34 lab=nor64}
N -80 440 -80 460 {lab=nor64}
C {capa.sym} -80 490 0 0 {name=Cw_nor64 value=2f m=1}
C {lab_pin.sym} -80 520 0 1 {name=l35 lab=vss}
N -420 250 -460 250 {lab=trim_6}
C {lab_pin.sym} -460 250 0 0 {name=l36 lab=trim_6}
N -420 510 -460 510 {lab=trim_6}
C {lab_pin.sym} -460 510 0 0 {name=l37 lab=trim_6}
N -420 370 -460 370 {lab=trim_4}
C {lab_pin.sym} -460 370 0 0 {name=l38 lab=trim_4}
N -260 510 -300 510 {lab=trim_4}
C {lab_pin.sym} -300 510 0 0 {name=l39 lab=trim_4}
C {lab_pin.sym} -380 510 0 1 {name=l40 lab=vss}
C {lab_pin.sym} -220 510 0 1 {name=l41 lab=vss}
N -380 540 -380 570 {lab=vss}
N -380 570 -220 570 {lab=vss}
N -220 540 -220 570 {lab=vss}
C {lab_pin.sym} -380 570 0 0 {name=l42 lab=vss}
T {segment line drivers} 200 -1130 0 0 0.4 0.4 {}
T {0.84 um of pull-up a unit on every line, so every line at vdd droops by the same fraction as the node ramps} 200 -1090 0 0 0.2 0.2 {}
T {NOR2 pull-ups are in series at twice the width. Every line at vdd is held through one fixed path, whatever the code.} 200 -1060 0 0 0.2 0.2 {}
T {segoff_4 = not trim_6} 240 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MS4ap L=0.15 W=13.44 nf=4 mult=1 ad=1.9488 as=2.9232 pd=14.6 ps=21.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -680 0 0 {name=MS4an L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -830 320 -860 {lab=vdd}
C {lab_pin.sym} 320 -860 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 320 -800 0 1 {name=l44 lab=vdd}
N 320 -770 320 -740 {lab=segoff_4}
N 320 -740 320 -710 {lab=segoff_4}
N 280 -800 280 -740 {lab=trim_6}
N 280 -740 280 -680 {lab=trim_6}
N 240 -740 280 -740 {lab=trim_6}
C {lab_pin.sym} 240 -740 0 0 {name=l45 lab=trim_6}
N 320 -740 440 -740 {lab=segoff_4}
C {lab_pin.sym} 440 -740 0 1 {name=l46 lab=segoff_4}
N 440 -740 440 -720 {lab=segoff_4}
C {capa.sym} 440 -690 0 0 {name=Cw_segoff_4 value=5f m=1}
C {lab_pin.sym} 440 -660 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 -680 0 1 {name=l48 lab=vss}
N 320 -650 320 -620 {lab=vss}
C {lab_pin.sym} 320 -620 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 0 {name=MS4bp L=0.15 W=13.44 nf=4 mult=1 ad=1.9488 as=2.9232 pd=14.6 ps=21.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -360 0 0 {name=MS4bn L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -510 320 -540 {lab=vdd}
C {lab_pin.sym} 320 -540 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 320 -480 0 1 {name=l51 lab=vdd}
N 320 -450 320 -420 {lab=segon_4}
N 320 -420 320 -390 {lab=segon_4}
N 280 -480 280 -420 {lab=segoff_4}
N 280 -420 280 -360 {lab=segoff_4}
N 240 -420 280 -420 {lab=segoff_4}
C {lab_pin.sym} 240 -420 0 0 {name=l52 lab=segoff_4}
N 320 -420 440 -420 {lab=segon_4}
C {lab_pin.sym} 440 -420 0 1 {name=l53 lab=segon_4}
N 440 -420 440 -400 {lab=segon_4}
C {capa.sym} 440 -370 0 0 {name=Cw_segon_4 value=2f m=1}
C {lab_pin.sym} 440 -340 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 320 -360 0 1 {name=l55 lab=vss}
N 320 -330 320 -300 {lab=vss}
C {lab_pin.sym} 320 -300 0 1 {name=l56 lab=vss}
T {segoff_2 = nor(trim_6, trim_5)} 240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=MS2apa L=0.15 W=26.88 nf=8 mult=1 ad=3.8976 as=4.872 pd=29.2 ps=36.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -40 0 0 {name=MS2apb L=0.15 W=26.88 nf=8 mult=1 ad=3.8976 as=4.872 pd=29.2 ps=36.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MS2ana L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MS2anb L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -190 320 -220 {lab=vdd}
C {lab_pin.sym} 320 -220 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 320 -160 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 320 -40 0 1 {name=l59 lab=vdd}
N 320 -130 320 -100 {lab=segoff_2_mid}
N 320 -100 320 -70 {lab=segoff_2_mid}
N 320 -100 540 -100 {lab=segoff_2_mid}
C {lab_pin.sym} 540 -100 0 1 {name=l60 lab=segoff_2_mid}
N 540 -100 540 -80 {lab=segoff_2_mid}
C {capa.sym} 540 -50 0 0 {name=Cw_segoff_2_mid value=2f m=1}
C {lab_pin.sym} 540 -20 0 1 {name=l61 lab=vss}
N 320 -10 320 30 {lab=segoff_2}
N 320 30 320 70 {lab=segoff_2}
N 320 30 480 30 {lab=segoff_2}
N 480 30 480 70 {lab=segoff_2}
N 480 30 620 30 {lab=segoff_2}
C {lab_pin.sym} 620 30 0 1 {name=l62 lab=segoff_2}
N 620 30 620 50 {lab=segoff_2}
C {capa.sym} 620 80 0 0 {name=Cw_segoff_2 value=5f m=1}
C {lab_pin.sym} 620 110 0 1 {name=l63 lab=vss}
N 280 -160 240 -160 {lab=trim_6}
C {lab_pin.sym} 240 -160 0 0 {name=l64 lab=trim_6}
N 280 100 240 100 {lab=trim_6}
C {lab_pin.sym} 240 100 0 0 {name=l65 lab=trim_6}
N 280 -40 240 -40 {lab=trim_5}
C {lab_pin.sym} 240 -40 0 0 {name=l66 lab=trim_5}
N 440 100 400 100 {lab=trim_5}
C {lab_pin.sym} 400 100 0 0 {name=l67 lab=trim_5}
C {lab_pin.sym} 320 100 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 480 100 0 1 {name=l69 lab=vss}
N 320 130 320 160 {lab=vss}
N 320 160 480 160 {lab=vss}
N 480 130 480 160 {lab=vss}
C {lab_pin.sym} 320 160 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 340 0 0 {name=MS2bp L=0.15 W=13.44 nf=4 mult=1 ad=1.9488 as=2.9232 pd=14.6 ps=21.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 460 0 0 {name=MS2bn L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 310 320 280 {lab=vdd}
C {lab_pin.sym} 320 280 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 320 340 0 1 {name=l72 lab=vdd}
N 320 370 320 400 {lab=segon_2}
N 320 400 320 430 {lab=segon_2}
N 280 340 280 400 {lab=segoff_2}
N 280 400 280 460 {lab=segoff_2}
N 240 400 280 400 {lab=segoff_2}
C {lab_pin.sym} 240 400 0 0 {name=l73 lab=segoff_2}
N 320 400 440 400 {lab=segon_2}
C {lab_pin.sym} 440 400 0 1 {name=l74 lab=segon_2}
N 440 400 440 420 {lab=segon_2}
C {capa.sym} 440 450 0 0 {name=Cw_segon_2 value=2f m=1}
C {lab_pin.sym} 440 480 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 320 460 0 1 {name=l76 lab=vss}
N 320 490 320 520 {lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l77 lab=vss}
T {segoff_1 = nor(segon_2, trim_4)} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 660 0 0 {name=MS1apa L=0.15 W=26.88 nf=8 mult=1 ad=3.8976 as=4.872 pd=29.2 ps=36.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=MS1apb L=0.15 W=26.88 nf=8 mult=1 ad=3.8976 as=4.872 pd=29.2 ps=36.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 920 0 0 {name=MS1ana L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 920 0 0 {name=MS1anb L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 630 320 600 {lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 320 660 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 320 780 0 1 {name=l80 lab=vdd}
N 320 690 320 720 {lab=segoff_1_mid}
N 320 720 320 750 {lab=segoff_1_mid}
N 320 720 540 720 {lab=segoff_1_mid}
C {lab_pin.sym} 540 720 0 1 {name=l81 lab=segoff_1_mid}
N 540 720 540 740 {lab=segoff_1_mid}
C {capa.sym} 540 770 0 0 {name=Cw_segoff_1_mid value=2f m=1}
C {lab_pin.sym} 540 800 0 1 {name=l82 lab=vss}
N 320 810 320 850 {lab=segoff_1}
N 320 850 320 890 {lab=segoff_1}
N 320 850 480 850 {lab=segoff_1}
N 480 850 480 890 {lab=segoff_1}
N 480 850 620 850 {lab=segoff_1}
C {lab_pin.sym} 620 850 0 1 {name=l83 lab=segoff_1}
N 620 850 620 870 {lab=segoff_1}
C {capa.sym} 620 900 0 0 {name=Cw_segoff_1 value=2f m=1}
C {lab_pin.sym} 620 930 0 1 {name=l84 lab=vss}
N 280 660 240 660 {lab=segon_2}
C {lab_pin.sym} 240 660 0 0 {name=l85 lab=segon_2}
N 280 920 240 920 {lab=segon_2}
C {lab_pin.sym} 240 920 0 0 {name=l86 lab=segon_2}
N 280 780 240 780 {lab=trim_4}
C {lab_pin.sym} 240 780 0 0 {name=l87 lab=trim_4}
N 440 920 400 920 {lab=trim_4}
C {lab_pin.sym} 400 920 0 0 {name=l88 lab=trim_4}
C {lab_pin.sym} 320 920 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 480 920 0 1 {name=l90 lab=vss}
N 320 950 320 980 {lab=vss}
N 320 980 480 980 {lab=vss}
N 480 950 480 980 {lab=vss}
C {lab_pin.sym} 320 980 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1160 0 0 {name=MS1bp L=0.15 W=13.44 nf=4 mult=1 ad=1.9488 as=2.9232 pd=14.6 ps=21.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1280 0 0 {name=MS1bn L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 1130 320 1100 {lab=vdd}
C {lab_pin.sym} 320 1100 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 320 1160 0 1 {name=l93 lab=vdd}
N 320 1190 320 1220 {lab=segon_1}
N 320 1220 320 1250 {lab=segon_1}
N 280 1160 280 1220 {lab=segoff_1}
N 280 1220 280 1280 {lab=segoff_1}
N 240 1220 280 1220 {lab=segoff_1}
C {lab_pin.sym} 240 1220 0 0 {name=l94 lab=segoff_1}
N 320 1220 440 1220 {lab=segon_1}
C {lab_pin.sym} 440 1220 0 1 {name=l95 lab=segon_1}
N 440 1220 440 1240 {lab=segon_1}
C {capa.sym} 440 1270 0 0 {name=Cw_segon_1 value=2f m=1}
C {lab_pin.sym} 440 1300 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 320 1280 0 1 {name=l97 lab=vss}
N 320 1310 320 1340 {lab=vss}
C {lab_pin.sym} 320 1340 0 1 {name=l98 lab=vss}
T {segon_3 = segon_2 and (trim_6 or trim_4)} 240 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1480 0 0 {name=MS3apa L=0.15 W=26.88 nf=8 mult=1 ad=3.8976 as=4.872 pd=29.2 ps=36.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=MS3apb L=0.15 W=26.88 nf=8 mult=1 ad=3.8976 as=4.872 pd=29.2 ps=36.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1740 0 0 {name=MS3ana L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 1740 0 0 {name=MS3anb L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 1450 320 1420 {lab=vdd}
C {lab_pin.sym} 320 1420 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 320 1480 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 320 1600 0 1 {name=l101 lab=vdd}
N 320 1510 320 1540 {lab=segon_3_mid}
N 320 1540 320 1570 {lab=segon_3_mid}
N 320 1540 540 1540 {lab=segon_3_mid}
C {lab_pin.sym} 540 1540 0 1 {name=l102 lab=segon_3_mid}
N 540 1540 540 1560 {lab=segon_3_mid}
C {capa.sym} 540 1590 0 0 {name=Cw_segon_3_mid value=2f m=1}
C {lab_pin.sym} 540 1620 0 1 {name=l103 lab=vss}
N 320 1630 320 1670 {lab=segon_3}
N 320 1670 320 1710 {lab=segon_3}
N 320 1670 480 1670 {lab=segon_3}
N 480 1670 480 1710 {lab=segon_3}
N 480 1670 620 1670 {lab=segon_3}
C {lab_pin.sym} 620 1670 0 1 {name=l104 lab=segon_3}
N 620 1670 620 1690 {lab=segon_3}
C {capa.sym} 620 1720 0 0 {name=Cw_segon_3 value=2f m=1}
C {lab_pin.sym} 620 1750 0 1 {name=l105 lab=vss}
N 280 1480 240 1480 {lab=segoff_2}
C {lab_pin.sym} 240 1480 0 0 {name=l106 lab=segoff_2}
N 280 1740 240 1740 {lab=segoff_2}
C {lab_pin.sym} 240 1740 0 0 {name=l107 lab=segoff_2}
N 280 1600 240 1600 {lab=nor64}
C {lab_pin.sym} 240 1600 0 0 {name=l108 lab=nor64}
N 440 1740 400 1740 {lab=nor64}
C {lab_pin.sym} 400 1740 0 0 {name=l109 lab=nor64}
C {lab_pin.sym} 320 1740 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 480 1740 0 1 {name=l111 lab=vss}
N 320 1770 320 1800 {lab=vss}
N 320 1800 480 1800 {lab=vss}
N 480 1770 480 1800 {lab=vss}
C {lab_pin.sym} 320 1800 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1980 0 0 {name=MS3bp L=0.15 W=13.44 nf=4 mult=1 ad=1.9488 as=2.9232 pd=14.6 ps=21.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 2100 0 0 {name=MS3bn L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 1950 320 1920 {lab=vdd}
C {lab_pin.sym} 320 1920 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 320 1980 0 1 {name=l114 lab=vdd}
N 320 2010 320 2040 {lab=segoff_3}
N 320 2040 320 2070 {lab=segoff_3}
N 280 1980 280 2040 {lab=segon_3}
N 280 2040 280 2100 {lab=segon_3}
N 240 2040 280 2040 {lab=segon_3}
C {lab_pin.sym} 240 2040 0 0 {name=l115 lab=segon_3}
N 320 2040 440 2040 {lab=segoff_3}
C {lab_pin.sym} 440 2040 0 1 {name=l116 lab=segoff_3}
N 440 2040 440 2060 {lab=segoff_3}
C {capa.sym} 440 2090 0 0 {name=Cw_segoff_3 value=2f m=1}
C {lab_pin.sym} 440 2120 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 320 2100 0 1 {name=l118 lab=vss}
N 320 2130 320 2160 {lab=vss}
C {lab_pin.sym} 320 2160 0 1 {name=l119 lab=vss}
T {segon_5 = trim_6 and (trim_5 or trim_4)} 240 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2300 0 0 {name=MS5apa L=0.15 W=26.88 nf=8 mult=1 ad=3.8976 as=4.872 pd=29.2 ps=36.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 2420 0 0 {name=MS5apb L=0.15 W=26.88 nf=8 mult=1 ad=3.8976 as=4.872 pd=29.2 ps=36.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 2560 0 0 {name=MS5ana L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 2560 0 0 {name=MS5anb L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 2270 320 2240 {lab=vdd}
C {lab_pin.sym} 320 2240 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 320 2300 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 320 2420 0 1 {name=l122 lab=vdd}
N 320 2330 320 2360 {lab=segon_5_mid}
N 320 2360 320 2390 {lab=segon_5_mid}
N 320 2360 540 2360 {lab=segon_5_mid}
C {lab_pin.sym} 540 2360 0 1 {name=l123 lab=segon_5_mid}
N 540 2360 540 2380 {lab=segon_5_mid}
C {capa.sym} 540 2410 0 0 {name=Cw_segon_5_mid value=2f m=1}
C {lab_pin.sym} 540 2440 0 1 {name=l124 lab=vss}
N 320 2450 320 2490 {lab=segon_5}
N 320 2490 320 2530 {lab=segon_5}
N 320 2490 480 2490 {lab=segon_5}
N 480 2490 480 2530 {lab=segon_5}
N 480 2490 620 2490 {lab=segon_5}
C {lab_pin.sym} 620 2490 0 1 {name=l125 lab=segon_5}
N 620 2490 620 2510 {lab=segon_5}
C {capa.sym} 620 2540 0 0 {name=Cw_segon_5 value=2f m=1}
C {lab_pin.sym} 620 2570 0 1 {name=l126 lab=vss}
N 280 2300 240 2300 {lab=segoff_4}
C {lab_pin.sym} 240 2300 0 0 {name=l127 lab=segoff_4}
N 280 2560 240 2560 {lab=segoff_4}
C {lab_pin.sym} 240 2560 0 0 {name=l128 lab=segoff_4}
N 280 2420 240 2420 {lab=nor54}
C {lab_pin.sym} 240 2420 0 0 {name=l129 lab=nor54}
N 440 2560 400 2560 {lab=nor54}
C {lab_pin.sym} 400 2560 0 0 {name=l130 lab=nor54}
C {lab_pin.sym} 320 2560 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 480 2560 0 1 {name=l132 lab=vss}
N 320 2590 320 2620 {lab=vss}
N 320 2620 480 2620 {lab=vss}
N 480 2590 480 2620 {lab=vss}
C {lab_pin.sym} 320 2620 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=MS5bp L=0.15 W=13.44 nf=4 mult=1 ad=1.9488 as=2.9232 pd=14.6 ps=21.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -680 0 0 {name=MS5bn L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 -830 1020 -860 {lab=vdd}
C {lab_pin.sym} 1020 -860 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1020 -800 0 1 {name=l135 lab=vdd}
N 1020 -770 1020 -740 {lab=segoff_5}
N 1020 -740 1020 -710 {lab=segoff_5}
N 980 -800 980 -740 {lab=segon_5}
N 980 -740 980 -680 {lab=segon_5}
N 940 -740 980 -740 {lab=segon_5}
C {lab_pin.sym} 940 -740 0 0 {name=l136 lab=segon_5}
N 1020 -740 1140 -740 {lab=segoff_5}
C {lab_pin.sym} 1140 -740 0 1 {name=l137 lab=segoff_5}
N 1140 -740 1140 -720 {lab=segoff_5}
C {capa.sym} 1140 -690 0 0 {name=Cw_segoff_5 value=2f m=1}
C {lab_pin.sym} 1140 -660 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1020 -680 0 1 {name=l139 lab=vss}
N 1020 -650 1020 -620 {lab=vss}
C {lab_pin.sym} 1020 -620 0 1 {name=l140 lab=vss}
T {segon_6 = trim_6 and trim_5} 940 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -480 0 0 {name=MS6apa L=0.15 W=26.88 nf=8 mult=1 ad=3.8976 as=4.872 pd=29.2 ps=36.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -360 0 0 {name=MS6apb L=0.15 W=26.88 nf=8 mult=1 ad=3.8976 as=4.872 pd=29.2 ps=36.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -220 0 0 {name=MS6ana L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -220 0 0 {name=MS6anb L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 -510 1020 -540 {lab=vdd}
C {lab_pin.sym} 1020 -540 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1020 -480 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1020 -360 0 1 {name=l143 lab=vdd}
N 1020 -450 1020 -420 {lab=segon_6_mid}
N 1020 -420 1020 -390 {lab=segon_6_mid}
N 1020 -420 1240 -420 {lab=segon_6_mid}
C {lab_pin.sym} 1240 -420 0 1 {name=l144 lab=segon_6_mid}
N 1240 -420 1240 -400 {lab=segon_6_mid}
C {capa.sym} 1240 -370 0 0 {name=Cw_segon_6_mid value=2f m=1}
C {lab_pin.sym} 1240 -340 0 1 {name=l145 lab=vss}
N 1020 -330 1020 -290 {lab=segon_6}
N 1020 -290 1020 -250 {lab=segon_6}
N 1020 -290 1180 -290 {lab=segon_6}
N 1180 -290 1180 -250 {lab=segon_6}
N 1180 -290 1320 -290 {lab=segon_6}
C {lab_pin.sym} 1320 -290 0 1 {name=l146 lab=segon_6}
N 1320 -290 1320 -270 {lab=segon_6}
C {capa.sym} 1320 -240 0 0 {name=Cw_segon_6 value=2f m=1}
C {lab_pin.sym} 1320 -210 0 1 {name=l147 lab=vss}
N 980 -480 940 -480 {lab=segoff_4}
C {lab_pin.sym} 940 -480 0 0 {name=l148 lab=segoff_4}
N 980 -220 940 -220 {lab=segoff_4}
C {lab_pin.sym} 940 -220 0 0 {name=l149 lab=segoff_4}
N 980 -360 940 -360 {lab=trim_5_b}
C {lab_pin.sym} 940 -360 0 0 {name=l150 lab=trim_5_b}
N 1140 -220 1100 -220 {lab=trim_5_b}
C {lab_pin.sym} 1100 -220 0 0 {name=l151 lab=trim_5_b}
C {lab_pin.sym} 1020 -220 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1180 -220 0 1 {name=l153 lab=vss}
N 1020 -190 1020 -160 {lab=vss}
N 1020 -160 1180 -160 {lab=vss}
N 1180 -190 1180 -160 {lab=vss}
C {lab_pin.sym} 1020 -160 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 20 0 0 {name=MS6bp L=0.15 W=13.44 nf=4 mult=1 ad=1.9488 as=2.9232 pd=14.6 ps=21.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=MS6bn L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 -10 1020 -40 {lab=vdd}
C {lab_pin.sym} 1020 -40 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1020 20 0 1 {name=l156 lab=vdd}
N 1020 50 1020 80 {lab=segoff_6}
N 1020 80 1020 110 {lab=segoff_6}
N 980 20 980 80 {lab=segon_6}
N 980 80 980 140 {lab=segon_6}
N 940 80 980 80 {lab=segon_6}
C {lab_pin.sym} 940 80 0 0 {name=l157 lab=segon_6}
N 1020 80 1140 80 {lab=segoff_6}
C {lab_pin.sym} 1140 80 0 1 {name=l158 lab=segoff_6}
N 1140 80 1140 100 {lab=segoff_6}
C {capa.sym} 1140 130 0 0 {name=Cw_segoff_6 value=2f m=1}
C {lab_pin.sym} 1140 160 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1020 140 0 1 {name=l160 lab=vss}
N 1020 170 1020 200 {lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l161 lab=vss}
T {segon_7 = segon_6 and trim_4} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 340 0 0 {name=MS7apa L=0.15 W=26.88 nf=8 mult=1 ad=3.8976 as=4.872 pd=29.2 ps=36.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 460 0 0 {name=MS7apb L=0.15 W=26.88 nf=8 mult=1 ad=3.8976 as=4.872 pd=29.2 ps=36.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MS7ana L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 600 0 0 {name=MS7anb L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 310 1020 280 {lab=vdd}
C {lab_pin.sym} 1020 280 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 1020 340 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1020 460 0 1 {name=l164 lab=vdd}
N 1020 370 1020 400 {lab=segon_7_mid}
N 1020 400 1020 430 {lab=segon_7_mid}
N 1020 400 1240 400 {lab=segon_7_mid}
C {lab_pin.sym} 1240 400 0 1 {name=l165 lab=segon_7_mid}
N 1240 400 1240 420 {lab=segon_7_mid}
C {capa.sym} 1240 450 0 0 {name=Cw_segon_7_mid value=2f m=1}
C {lab_pin.sym} 1240 480 0 1 {name=l166 lab=vss}
N 1020 490 1020 530 {lab=segon_7}
N 1020 530 1020 570 {lab=segon_7}
N 1020 530 1180 530 {lab=segon_7}
N 1180 530 1180 570 {lab=segon_7}
N 1180 530 1320 530 {lab=segon_7}
C {lab_pin.sym} 1320 530 0 1 {name=l167 lab=segon_7}
N 1320 530 1320 550 {lab=segon_7}
C {capa.sym} 1320 580 0 0 {name=Cw_segon_7 value=2f m=1}
C {lab_pin.sym} 1320 610 0 1 {name=l168 lab=vss}
N 980 340 940 340 {lab=segoff_6}
C {lab_pin.sym} 940 340 0 0 {name=l169 lab=segoff_6}
N 980 600 940 600 {lab=segoff_6}
C {lab_pin.sym} 940 600 0 0 {name=l170 lab=segoff_6}
N 980 460 940 460 {lab=trim_4_b}
C {lab_pin.sym} 940 460 0 0 {name=l171 lab=trim_4_b}
N 1140 600 1100 600 {lab=trim_4_b}
C {lab_pin.sym} 1100 600 0 0 {name=l172 lab=trim_4_b}
C {lab_pin.sym} 1020 600 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1180 600 0 1 {name=l174 lab=vss}
N 1020 630 1020 660 {lab=vss}
N 1020 660 1180 660 {lab=vss}
N 1180 630 1180 660 {lab=vss}
C {lab_pin.sym} 1020 660 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 840 0 0 {name=MS7bp L=0.15 W=13.44 nf=4 mult=1 ad=1.9488 as=2.9232 pd=14.6 ps=21.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=MS7bn L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 810 1020 780 {lab=vdd}
C {lab_pin.sym} 1020 780 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 1020 840 0 1 {name=l177 lab=vdd}
N 1020 870 1020 900 {lab=segoff_7}
N 1020 900 1020 930 {lab=segoff_7}
N 980 840 980 900 {lab=segon_7}
N 980 900 980 960 {lab=segon_7}
N 940 900 980 900 {lab=segon_7}
C {lab_pin.sym} 940 900 0 0 {name=l178 lab=segon_7}
N 1020 900 1140 900 {lab=segoff_7}
C {lab_pin.sym} 1140 900 0 1 {name=l179 lab=segoff_7}
N 1140 900 1140 920 {lab=segoff_7}
C {capa.sym} 1140 950 0 0 {name=Cw_segoff_7 value=2f m=1}
C {lab_pin.sym} 1140 980 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 1020 960 0 1 {name=l181 lab=vss}
N 1020 990 1020 1020 {lab=vss}
C {lab_pin.sym} 1020 1020 0 1 {name=l182 lab=vss}
T {binary bit drivers} 1640 -1130 0 0 0.4 0.4 {}
T {scaled with the units on their line} 1640 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -800 0 0 {name=MB3ap L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -680 0 0 {name=MB3an L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 -830 1720 -860 {lab=vdd}
C {lab_pin.sym} 1720 -860 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1720 -800 0 1 {name=l184 lab=vdd}
N 1720 -770 1720 -740 {lab=bitoff_3}
N 1720 -740 1720 -710 {lab=bitoff_3}
N 1680 -800 1680 -740 {lab=trim_3}
N 1680 -740 1680 -680 {lab=trim_3}
N 1640 -740 1680 -740 {lab=trim_3}
C {lab_pin.sym} 1640 -740 0 0 {name=l185 lab=trim_3}
N 1720 -740 1840 -740 {lab=bitoff_3}
C {lab_pin.sym} 1840 -740 0 1 {name=l186 lab=bitoff_3}
N 1840 -740 1840 -720 {lab=bitoff_3}
C {capa.sym} 1840 -690 0 0 {name=Cw_bitoff_3 value=2f m=1}
C {lab_pin.sym} 1840 -660 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1720 -680 0 1 {name=l188 lab=vss}
N 1720 -650 1720 -620 {lab=vss}
C {lab_pin.sym} 1720 -620 0 1 {name=l189 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -480 0 0 {name=MB3bp L=0.15 W=6.72 nf=2 mult=1 ad=0.9744 as=1.9488 pd=7.3 ps=14.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -360 0 0 {name=MB3bn L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 -510 1720 -540 {lab=vdd}
C {lab_pin.sym} 1720 -540 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 1720 -480 0 1 {name=l191 lab=vdd}
N 1720 -450 1720 -420 {lab=biton_3}
N 1720 -420 1720 -390 {lab=biton_3}
N 1680 -480 1680 -420 {lab=bitoff_3}
N 1680 -420 1680 -360 {lab=bitoff_3}
N 1640 -420 1680 -420 {lab=bitoff_3}
C {lab_pin.sym} 1640 -420 0 0 {name=l192 lab=bitoff_3}
N 1720 -420 1840 -420 {lab=biton_3}
C {lab_pin.sym} 1840 -420 0 1 {name=l193 lab=biton_3}
N 1840 -420 1840 -400 {lab=biton_3}
C {capa.sym} 1840 -370 0 0 {name=Cw_biton_3 value=2f m=1}
C {lab_pin.sym} 1840 -340 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 1720 -360 0 1 {name=l195 lab=vss}
N 1720 -330 1720 -300 {lab=vss}
C {lab_pin.sym} 1720 -300 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -160 0 0 {name=MB2ap L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -40 0 0 {name=MB2an L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 -190 1720 -220 {lab=vdd}
C {lab_pin.sym} 1720 -220 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1720 -160 0 1 {name=l198 lab=vdd}
N 1720 -130 1720 -100 {lab=bitoff_2}
N 1720 -100 1720 -70 {lab=bitoff_2}
N 1680 -160 1680 -100 {lab=trim_2}
N 1680 -100 1680 -40 {lab=trim_2}
N 1640 -100 1680 -100 {lab=trim_2}
C {lab_pin.sym} 1640 -100 0 0 {name=l199 lab=trim_2}
N 1720 -100 1840 -100 {lab=bitoff_2}
C {lab_pin.sym} 1840 -100 0 1 {name=l200 lab=bitoff_2}
N 1840 -100 1840 -80 {lab=bitoff_2}
C {capa.sym} 1840 -50 0 0 {name=Cw_bitoff_2 value=2f m=1}
C {lab_pin.sym} 1840 -20 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1720 -40 0 1 {name=l202 lab=vss}
N 1720 -10 1720 20 {lab=vss}
C {lab_pin.sym} 1720 20 0 1 {name=l203 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 160 0 0 {name=MB2bp L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 280 0 0 {name=MB2bn L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 130 1720 100 {lab=vdd}
C {lab_pin.sym} 1720 100 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 1720 160 0 1 {name=l205 lab=vdd}
N 1720 190 1720 220 {lab=biton_2}
N 1720 220 1720 250 {lab=biton_2}
N 1680 160 1680 220 {lab=bitoff_2}
N 1680 220 1680 280 {lab=bitoff_2}
N 1640 220 1680 220 {lab=bitoff_2}
C {lab_pin.sym} 1640 220 0 0 {name=l206 lab=bitoff_2}
N 1720 220 1840 220 {lab=biton_2}
C {lab_pin.sym} 1840 220 0 1 {name=l207 lab=biton_2}
N 1840 220 1840 240 {lab=biton_2}
C {capa.sym} 1840 270 0 0 {name=Cw_biton_2 value=2f m=1}
C {lab_pin.sym} 1840 300 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 1720 280 0 1 {name=l209 lab=vss}
N 1720 310 1720 340 {lab=vss}
C {lab_pin.sym} 1720 340 0 1 {name=l210 lab=vss}
T {trim_1 and trim_0 drive their noden units, and trimh its nodep unit, directly: one or two units need no buffer} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 520 0 0 {name=MB1ap L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 640 0 0 {name=MB1an L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 490 1720 460 {lab=vdd}
C {lab_pin.sym} 1720 460 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1720 520 0 1 {name=l212 lab=vdd}
N 1720 550 1720 580 {lab=bitoff_1}
N 1720 580 1720 610 {lab=bitoff_1}
N 1680 520 1680 580 {lab=trim_1}
N 1680 580 1680 640 {lab=trim_1}
N 1640 580 1680 580 {lab=trim_1}
C {lab_pin.sym} 1640 580 0 0 {name=l213 lab=trim_1}
N 1720 580 1840 580 {lab=bitoff_1}
C {lab_pin.sym} 1840 580 0 1 {name=l214 lab=bitoff_1}
N 1840 580 1840 600 {lab=bitoff_1}
C {capa.sym} 1840 630 0 0 {name=Cw_bitoff_1 value=2f m=1}
C {lab_pin.sym} 1840 660 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1720 640 0 1 {name=l216 lab=vss}
N 1720 670 1720 700 {lab=vss}
C {lab_pin.sym} 1720 700 0 1 {name=l217 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 840 0 0 {name=MB0ap L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 960 0 0 {name=MB0an L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 810 1720 780 {lab=vdd}
C {lab_pin.sym} 1720 780 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 1720 840 0 1 {name=l219 lab=vdd}
N 1720 870 1720 900 {lab=bitoff_0}
N 1720 900 1720 930 {lab=bitoff_0}
N 1680 840 1680 900 {lab=trim_0}
N 1680 900 1680 960 {lab=trim_0}
N 1640 900 1680 900 {lab=trim_0}
C {lab_pin.sym} 1640 900 0 0 {name=l220 lab=trim_0}
N 1720 900 1840 900 {lab=bitoff_0}
C {lab_pin.sym} 1840 900 0 1 {name=l221 lab=bitoff_0}
N 1840 900 1840 920 {lab=bitoff_0}
C {capa.sym} 1840 950 0 0 {name=Cw_bitoff_0 value=2f m=1}
C {lab_pin.sym} 1840 980 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1720 960 0 1 {name=l223 lab=vss}
N 1720 990 1720 1020 {lab=vss}
C {lab_pin.sym} 1720 1020 0 1 {name=l224 lab=vss}
T {gate on the node, source and drain on the line: a unit adds its oxide capacitance while its line is at vdd} 2440 -1020 0 0 0.2 0.2 {}
T {0.42 um a unit and mult = units, one device a line. ngspice bins by total width, and wide devices at this length fail the model check.} 2440 -990 0 0 0.2 0.2 {}
T {units on noden} 2440 -1130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -800 0 0 {name=MUNS1 L=\{unit_length\} W=0.42 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2480 -800 2440 -800 {lab=noden}
C {lab_pin.sym} 2520 -800 0 1 {name=l225 lab=vdd}
N 2520 -830 2560 -830 {lab=segon_1}
N 2560 -830 2560 -800 {lab=segon_1}
N 2520 -770 2560 -770 {lab=segon_1}
N 2560 -770 2560 -800 {lab=segon_1}
N 2560 -800 2600 -800 {lab=segon_1}
C {lab_pin.sym} 2600 -800 0 1 {name=l226 lab=segon_1}
T {16 units} 2760 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -700 0 0 {name=MUNS2 L=\{unit_length\} W=0.42 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2480 -700 2440 -700 {lab=noden}
C {lab_pin.sym} 2520 -700 0 1 {name=l227 lab=vdd}
N 2520 -730 2560 -730 {lab=segon_2}
N 2560 -730 2560 -700 {lab=segon_2}
N 2520 -670 2560 -670 {lab=segon_2}
N 2560 -670 2560 -700 {lab=segon_2}
N 2560 -700 2600 -700 {lab=segon_2}
C {lab_pin.sym} 2600 -700 0 1 {name=l228 lab=segon_2}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -600 0 0 {name=MUNS3 L=\{unit_length\} W=0.42 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2480 -600 2440 -600 {lab=noden}
C {lab_pin.sym} 2520 -600 0 1 {name=l229 lab=vdd}
N 2520 -630 2560 -630 {lab=segon_3}
N 2560 -630 2560 -600 {lab=segon_3}
N 2520 -570 2560 -570 {lab=segon_3}
N 2560 -570 2560 -600 {lab=segon_3}
N 2560 -600 2600 -600 {lab=segon_3}
C {lab_pin.sym} 2600 -600 0 1 {name=l230 lab=segon_3}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -500 0 0 {name=MUNS4 L=\{unit_length\} W=0.42 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2480 -500 2440 -500 {lab=noden}
C {lab_pin.sym} 2520 -500 0 1 {name=l231 lab=vdd}
N 2520 -530 2560 -530 {lab=segon_4}
N 2560 -530 2560 -500 {lab=segon_4}
N 2520 -470 2560 -470 {lab=segon_4}
N 2560 -470 2560 -500 {lab=segon_4}
N 2560 -500 2600 -500 {lab=segon_4}
C {lab_pin.sym} 2600 -500 0 1 {name=l232 lab=segon_4}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -400 0 0 {name=MUNS5 L=\{unit_length\} W=0.42 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2480 -400 2440 -400 {lab=noden}
C {lab_pin.sym} 2520 -400 0 1 {name=l233 lab=vdd}
N 2520 -430 2560 -430 {lab=segon_5}
N 2560 -430 2560 -400 {lab=segon_5}
N 2520 -370 2560 -370 {lab=segon_5}
N 2560 -370 2560 -400 {lab=segon_5}
N 2560 -400 2600 -400 {lab=segon_5}
C {lab_pin.sym} 2600 -400 0 1 {name=l234 lab=segon_5}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=MUNS6 L=\{unit_length\} W=0.42 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2480 -300 2440 -300 {lab=noden}
C {lab_pin.sym} 2520 -300 0 1 {name=l235 lab=vdd}
N 2520 -330 2560 -330 {lab=segon_6}
N 2560 -330 2560 -300 {lab=segon_6}
N 2520 -270 2560 -270 {lab=segon_6}
N 2560 -270 2560 -300 {lab=segon_6}
N 2560 -300 2600 -300 {lab=segon_6}
C {lab_pin.sym} 2600 -300 0 1 {name=l236 lab=segon_6}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=MUNS7 L=\{unit_length\} W=0.42 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2480 -200 2440 -200 {lab=noden}
C {lab_pin.sym} 2520 -200 0 1 {name=l237 lab=vdd}
N 2520 -230 2560 -230 {lab=segon_7}
N 2560 -230 2560 -200 {lab=segon_7}
N 2520 -170 2560 -170 {lab=segon_7}
N 2560 -170 2560 -200 {lab=segon_7}
N 2560 -200 2600 -200 {lab=segon_7}
C {lab_pin.sym} 2600 -200 0 1 {name=l238 lab=segon_7}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -100 0 0 {name=MUNB3 L=\{unit_length\} W=0.42 nf=1 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2480 -100 2440 -100 {lab=noden}
C {lab_pin.sym} 2520 -100 0 1 {name=l239 lab=vdd}
N 2520 -130 2560 -130 {lab=biton_3}
N 2560 -130 2560 -100 {lab=biton_3}
N 2520 -70 2560 -70 {lab=biton_3}
N 2560 -70 2560 -100 {lab=biton_3}
N 2560 -100 2600 -100 {lab=biton_3}
C {lab_pin.sym} 2600 -100 0 1 {name=l240 lab=biton_3}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MUNB2 L=\{unit_length\} W=0.42 nf=1 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2480 0 2440 0 {lab=noden}
C {lab_pin.sym} 2520 0 0 1 {name=l241 lab=vdd}
N 2520 -30 2560 -30 {lab=biton_2}
N 2560 -30 2560 0 {lab=biton_2}
N 2520 30 2560 30 {lab=biton_2}
N 2560 30 2560 0 {lab=biton_2}
N 2560 0 2600 0 {lab=biton_2}
C {lab_pin.sym} 2600 0 0 1 {name=l242 lab=biton_2}
C {sky130_fd_pr/pfet_01v8.sym} 2500 100 0 0 {name=MUNB1 L=\{unit_length\} W=0.42 nf=1 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2480 100 2440 100 {lab=noden}
C {lab_pin.sym} 2520 100 0 1 {name=l243 lab=vdd}
N 2520 70 2560 70 {lab=trim_1}
N 2560 70 2560 100 {lab=trim_1}
N 2520 130 2560 130 {lab=trim_1}
N 2560 130 2560 100 {lab=trim_1}
N 2560 100 2600 100 {lab=trim_1}
C {lab_pin.sym} 2600 100 0 1 {name=l244 lab=trim_1}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=MUNB0 L=\{unit_length\} W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2480 200 2440 200 {lab=noden}
C {lab_pin.sym} 2520 200 0 1 {name=l245 lab=vdd}
N 2520 170 2560 170 {lab=trim_0}
N 2560 170 2560 200 {lab=trim_0}
N 2520 230 2560 230 {lab=trim_0}
N 2560 230 2560 200 {lab=trim_0}
N 2560 200 2600 200 {lab=trim_0}
C {lab_pin.sym} 2600 200 0 1 {name=l246 lab=trim_0}
C {sky130_fd_pr/pfet_01v8.sym} 2500 300 0 0 {name=MUND L=\{unit_length\} W=0.42 nf=1 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2480 300 2440 300 {lab=noden}
C {lab_pin.sym} 2520 300 0 1 {name=l247 lab=vdd}
N 2520 270 2560 270 {lab=vss}
N 2560 270 2560 300 {lab=vss}
N 2520 330 2560 330 {lab=vss}
N 2560 330 2560 300 {lab=vss}
N 2560 300 2600 300 {lab=vss}
C {lab_pin.sym} 2600 300 0 1 {name=l248 lab=vss}
T {never on: twin of the fixed and half units} 2760 290 0 0 0.2 0.2 {}
N 2440 -800 2440 300 {lab=noden}
C {lab_pin.sym} 2440 -840 0 0 {name=l249 lab=noden}
N 2440 -840 2440 -800 {lab=noden}
T {units on nodep} 3440 -1130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -800 0 0 {name=MUPS1 L=\{unit_length\} W=0.42 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3480 -800 3440 -800 {lab=nodep}
C {lab_pin.sym} 3520 -800 0 1 {name=l250 lab=vdd}
N 3520 -830 3560 -830 {lab=segoff_1}
N 3560 -830 3560 -800 {lab=segoff_1}
N 3520 -770 3560 -770 {lab=segoff_1}
N 3560 -770 3560 -800 {lab=segoff_1}
N 3560 -800 3600 -800 {lab=segoff_1}
C {lab_pin.sym} 3600 -800 0 1 {name=l251 lab=segoff_1}
T {16 units} 3760 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -700 0 0 {name=MUPS2 L=\{unit_length\} W=0.42 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3480 -700 3440 -700 {lab=nodep}
C {lab_pin.sym} 3520 -700 0 1 {name=l252 lab=vdd}
N 3520 -730 3560 -730 {lab=segoff_2}
N 3560 -730 3560 -700 {lab=segoff_2}
N 3520 -670 3560 -670 {lab=segoff_2}
N 3560 -670 3560 -700 {lab=segoff_2}
N 3560 -700 3600 -700 {lab=segoff_2}
C {lab_pin.sym} 3600 -700 0 1 {name=l253 lab=segoff_2}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -600 0 0 {name=MUPS3 L=\{unit_length\} W=0.42 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3480 -600 3440 -600 {lab=nodep}
C {lab_pin.sym} 3520 -600 0 1 {name=l254 lab=vdd}
N 3520 -630 3560 -630 {lab=segoff_3}
N 3560 -630 3560 -600 {lab=segoff_3}
N 3520 -570 3560 -570 {lab=segoff_3}
N 3560 -570 3560 -600 {lab=segoff_3}
N 3560 -600 3600 -600 {lab=segoff_3}
C {lab_pin.sym} 3600 -600 0 1 {name=l255 lab=segoff_3}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -500 0 0 {name=MUPS4 L=\{unit_length\} W=0.42 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3480 -500 3440 -500 {lab=nodep}
C {lab_pin.sym} 3520 -500 0 1 {name=l256 lab=vdd}
N 3520 -530 3560 -530 {lab=segoff_4}
N 3560 -530 3560 -500 {lab=segoff_4}
N 3520 -470 3560 -470 {lab=segoff_4}
N 3560 -470 3560 -500 {lab=segoff_4}
N 3560 -500 3600 -500 {lab=segoff_4}
C {lab_pin.sym} 3600 -500 0 1 {name=l257 lab=segoff_4}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -400 0 0 {name=MUPS5 L=\{unit_length\} W=0.42 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3480 -400 3440 -400 {lab=nodep}
C {lab_pin.sym} 3520 -400 0 1 {name=l258 lab=vdd}
N 3520 -430 3560 -430 {lab=segoff_5}
N 3560 -430 3560 -400 {lab=segoff_5}
N 3520 -370 3560 -370 {lab=segoff_5}
N 3560 -370 3560 -400 {lab=segoff_5}
N 3560 -400 3600 -400 {lab=segoff_5}
C {lab_pin.sym} 3600 -400 0 1 {name=l259 lab=segoff_5}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -300 0 0 {name=MUPS6 L=\{unit_length\} W=0.42 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3480 -300 3440 -300 {lab=nodep}
C {lab_pin.sym} 3520 -300 0 1 {name=l260 lab=vdd}
N 3520 -330 3560 -330 {lab=segoff_6}
N 3560 -330 3560 -300 {lab=segoff_6}
N 3520 -270 3560 -270 {lab=segoff_6}
N 3560 -270 3560 -300 {lab=segoff_6}
N 3560 -300 3600 -300 {lab=segoff_6}
C {lab_pin.sym} 3600 -300 0 1 {name=l261 lab=segoff_6}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=MUPS7 L=\{unit_length\} W=0.42 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3480 -200 3440 -200 {lab=nodep}
C {lab_pin.sym} 3520 -200 0 1 {name=l262 lab=vdd}
N 3520 -230 3560 -230 {lab=segoff_7}
N 3560 -230 3560 -200 {lab=segoff_7}
N 3520 -170 3560 -170 {lab=segoff_7}
N 3560 -170 3560 -200 {lab=segoff_7}
N 3560 -200 3600 -200 {lab=segoff_7}
C {lab_pin.sym} 3600 -200 0 1 {name=l263 lab=segoff_7}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -100 0 0 {name=MUPB3 L=\{unit_length\} W=0.42 nf=1 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3480 -100 3440 -100 {lab=nodep}
C {lab_pin.sym} 3520 -100 0 1 {name=l264 lab=vdd}
N 3520 -130 3560 -130 {lab=bitoff_3}
N 3560 -130 3560 -100 {lab=bitoff_3}
N 3520 -70 3560 -70 {lab=bitoff_3}
N 3560 -70 3560 -100 {lab=bitoff_3}
N 3560 -100 3600 -100 {lab=bitoff_3}
C {lab_pin.sym} 3600 -100 0 1 {name=l265 lab=bitoff_3}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MUPB2 L=\{unit_length\} W=0.42 nf=1 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3480 0 3440 0 {lab=nodep}
C {lab_pin.sym} 3520 0 0 1 {name=l266 lab=vdd}
N 3520 -30 3560 -30 {lab=bitoff_2}
N 3560 -30 3560 0 {lab=bitoff_2}
N 3520 30 3560 30 {lab=bitoff_2}
N 3560 30 3560 0 {lab=bitoff_2}
N 3560 0 3600 0 {lab=bitoff_2}
C {lab_pin.sym} 3600 0 0 1 {name=l267 lab=bitoff_2}
C {sky130_fd_pr/pfet_01v8.sym} 3500 100 0 0 {name=MUPB1 L=\{unit_length\} W=0.42 nf=1 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3480 100 3440 100 {lab=nodep}
C {lab_pin.sym} 3520 100 0 1 {name=l268 lab=vdd}
N 3520 70 3560 70 {lab=bitoff_1}
N 3560 70 3560 100 {lab=bitoff_1}
N 3520 130 3560 130 {lab=bitoff_1}
N 3560 130 3560 100 {lab=bitoff_1}
N 3560 100 3600 100 {lab=bitoff_1}
C {lab_pin.sym} 3600 100 0 1 {name=l269 lab=bitoff_1}
C {sky130_fd_pr/pfet_01v8.sym} 3500 200 0 0 {name=MUPB0 L=\{unit_length\} W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3480 200 3440 200 {lab=nodep}
C {lab_pin.sym} 3520 200 0 1 {name=l270 lab=vdd}
N 3520 170 3560 170 {lab=bitoff_0}
N 3560 170 3560 200 {lab=bitoff_0}
N 3520 230 3560 230 {lab=bitoff_0}
N 3560 230 3560 200 {lab=bitoff_0}
N 3560 200 3600 200 {lab=bitoff_0}
C {lab_pin.sym} 3600 200 0 1 {name=l271 lab=bitoff_0}
C {sky130_fd_pr/pfet_01v8.sym} 3500 300 0 0 {name=MUPF L=\{unit_length\} W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3480 300 3440 300 {lab=nodep}
C {lab_pin.sym} 3520 300 0 1 {name=l272 lab=vdd}
N 3520 270 3560 270 {lab=vdd}
N 3560 270 3560 300 {lab=vdd}
N 3520 330 3560 330 {lab=vdd}
N 3560 330 3560 300 {lab=vdd}
N 3560 300 3600 300 {lab=vdd}
C {lab_pin.sym} 3600 300 0 1 {name=l273 lab=vdd}
T {always on, balances code 64} 3760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 400 0 0 {name=MUPH L=\{unit_length\} W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3480 400 3440 400 {lab=nodep}
C {lab_pin.sym} 3520 400 0 1 {name=l274 lab=vdd}
N 3520 370 3560 370 {lab=trimh}
N 3560 370 3560 400 {lab=trimh}
N 3520 430 3560 430 {lab=trimh}
N 3560 430 3560 400 {lab=trimh}
N 3560 400 3600 400 {lab=trimh}
C {lab_pin.sym} 3600 400 0 1 {name=l275 lab=trimh}
T {half step: the code minus one half} 3760 390 0 0 0.2 0.2 {}
N 3440 -800 3440 400 {lab=nodep}
C {lab_pin.sym} 3440 -840 0 0 {name=l276 lab=nodep}
N 3440 -840 3440 -800 {lab=nodep}
T {wire loads: 2 fF a net, 5 fF above eight device terminals} -1800 -150 0 0 0.2 0.2 {}

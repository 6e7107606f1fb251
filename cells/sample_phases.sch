v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tops_int follows sample; the NOR keeps its second input
grounded so the edge timing stays as sized} -440 -900 0 0 0.2 0.2 {}
T {tops_int, start of the ordered chain} 60 -850 0 0 0.2 0.2 {}
T {rail_on sensed at the output, so boot_on rises 150 ps after
rail_on has fallen} 1160 -900 0 0 0.2 0.2 {}
T {boot_on falls 150 ps after tops_int and
waits for rail_on to fall} -440 -490 0 0 0.2 0.2 {}
T {drives both bootswitches} 60 -450 0 0 0.2 0.2 {}
T {rail_on rises 150 ps after boot_on
falls, and falls as soon as tops_on
rises} -440 -90 0 0 0.2 0.2 {}
T {drives both rail switches, 60 fF} 60 -50 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=sample}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=top_short}
C {opin.sym} -600 -520 0 0 {name=p5 lab=tops_on}
C {opin.sym} -600 -500 0 0 {name=p6 lab=boot_on}
C {opin.sym} -600 -480 0 0 {name=p7 lab=rail_on}
C {sky130_fd_pr/pfet_01v8.sym} -400 -800 0 0 {name=Mtsnpa L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -830 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -420 -800 0 0 {name=l2 lab=sample}
C {lab_pin.sym} -380 -770 0 0 {name=l3 lab=Mtsn_m}
C {lab_pin.sym} -380 -800 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -400 -700 0 0 {name=Mtsnpb L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -730 0 0 {name=l5 lab=Mtsn_m}
C {lab_pin.sym} -420 -700 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -380 -670 0 0 {name=l7 lab=tops_b}
C {lab_pin.sym} -380 -700 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -600 0 0 {name=Mtsnna L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -630 0 0 {name=l9 lab=tops_b}
C {lab_pin.sym} -420 -600 0 0 {name=l10 lab=sample}
C {lab_pin.sym} -380 -570 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -380 -600 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -600 0 0 {name=Mtsnnb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -630 0 0 {name=l13 lab=tops_b}
C {lab_pin.sym} -220 -600 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -180 -570 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -180 -600 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=Mtsp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 -800 0 0 {name=l18 lab=tops_b}
C {lab_pin.sym} 20 -770 0 0 {name=l19 lab=tops_int}
C {lab_pin.sym} 20 -800 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=Mtsn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l21 lab=tops_int}
C {lab_pin.sym} -20 -700 0 0 {name=l22 lab=tops_b}
C {lab_pin.sym} 20 -670 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 -700 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=Md1p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -830 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 -800 0 0 {name=l26 lab=tops_int}
C {lab_pin.sym} 420 -770 0 0 {name=l27 lab=d1}
C {lab_pin.sym} 420 -800 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=Md1n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 380 -700 0 0 {name=l30 lab=tops_int}
C {lab_pin.sym} 420 -670 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 -700 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -800 0 0 {name=Md2p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -830 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 -800 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 820 -770 0 0 {name=l35 lab=tops_dly}
C {lab_pin.sym} 820 -800 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=Md2n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -730 0 0 {name=l37 lab=tops_dly}
C {lab_pin.sym} 780 -700 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 820 -670 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 -700 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=Md6p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 -800 0 0 {name=l42 lab=rail_on}
C {lab_pin.sym} 1220 -770 0 0 {name=l43 lab=rail_off}
C {lab_pin.sym} 1220 -800 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -700 0 0 {name=Md6n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 0 {name=l45 lab=rail_off}
C {lab_pin.sym} 1180 -700 0 0 {name=l46 lab=rail_on}
C {lab_pin.sym} 1220 -670 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 -700 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -800 0 0 {name=Md7p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1580 -800 0 0 {name=l50 lab=rail_off}
C {lab_pin.sym} 1620 -770 0 0 {name=l51 lab=d7}
C {lab_pin.sym} 1620 -800 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -700 0 0 {name=Md7n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 0 {name=l53 lab=d7}
C {lab_pin.sym} 1580 -700 0 0 {name=l54 lab=rail_off}
C {lab_pin.sym} 1620 -670 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 -700 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -800 0 0 {name=Md8p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -830 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1980 -800 0 0 {name=l58 lab=d7}
C {lab_pin.sym} 2020 -770 0 0 {name=l59 lab=rail_off_dly}
C {lab_pin.sym} 2020 -800 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -700 0 0 {name=Md8n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 0 {name=l61 lab=rail_off_dly}
C {lab_pin.sym} 1980 -700 0 0 {name=l62 lab=d7}
C {lab_pin.sym} 2020 -670 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2020 -700 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=Mbnpa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -430 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -420 -400 0 0 {name=l66 lab=tops_dly}
C {lab_pin.sym} -380 -370 0 0 {name=l67 lab=boot_b}
C {lab_pin.sym} -380 -400 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=Mbnpb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -220 -400 0 0 {name=l70 lab=rail_off_dly}
C {lab_pin.sym} -180 -370 0 0 {name=l71 lab=boot_b}
C {lab_pin.sym} -180 -400 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=Mbnna L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l73 lab=boot_b}
C {lab_pin.sym} -420 -300 0 0 {name=l74 lab=tops_dly}
C {lab_pin.sym} -380 -270 0 0 {name=l75 lab=Mbn_m}
C {lab_pin.sym} -380 -300 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=Mbnnb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l77 lab=Mbn_m}
C {lab_pin.sym} -420 -200 0 0 {name=l78 lab=rail_off_dly}
C {lab_pin.sym} -380 -170 0 0 {name=l79 lab=vss}
C {lab_pin.sym} -380 -200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mbp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l82 lab=boot_b}
C {lab_pin.sym} 20 -370 0 0 {name=l83 lab=boot_on}
C {lab_pin.sym} 20 -400 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mbn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l85 lab=boot_on}
C {lab_pin.sym} -20 -300 0 0 {name=l86 lab=boot_b}
C {lab_pin.sym} 20 -270 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=Md3p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l90 lab=boot_on}
C {lab_pin.sym} 420 -370 0 0 {name=l91 lab=d3}
C {lab_pin.sym} 420 -400 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=Md3n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l93 lab=d3}
C {lab_pin.sym} 380 -300 0 0 {name=l94 lab=boot_on}
C {lab_pin.sym} 420 -270 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 420 -300 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=Md4p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l98 lab=d3}
C {lab_pin.sym} 820 -370 0 0 {name=l99 lab=d4}
C {lab_pin.sym} 820 -400 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=Md4n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l101 lab=d4}
C {lab_pin.sym} 780 -300 0 0 {name=l102 lab=d3}
C {lab_pin.sym} 820 -270 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 820 -300 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=Md5p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l106 lab=d4}
C {lab_pin.sym} 1220 -370 0 0 {name=l107 lab=boot_dly_b}
C {lab_pin.sym} 1220 -400 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=Md5n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l109 lab=boot_dly_b}
C {lab_pin.sym} 1180 -300 0 0 {name=l110 lab=d4}
C {lab_pin.sym} 1220 -270 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 -300 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=Mrnpa L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} -420 0 0 0 {name=l114 lab=boot_dly_b}
C {lab_pin.sym} -380 30 0 0 {name=l115 lab=rail_b}
C {lab_pin.sym} -380 0 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=Mrnpb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} -220 0 0 0 {name=l118 lab=tops_b}
C {lab_pin.sym} -180 30 0 0 {name=l119 lab=rail_b}
C {lab_pin.sym} -180 0 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=Mrnna L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 70 0 0 {name=l121 lab=rail_b}
C {lab_pin.sym} -420 100 0 0 {name=l122 lab=boot_dly_b}
C {lab_pin.sym} -380 130 0 0 {name=l123 lab=Mrn_m}
C {lab_pin.sym} -380 100 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=Mrnnb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l125 lab=Mrn_m}
C {lab_pin.sym} -420 200 0 0 {name=l126 lab=tops_b}
C {lab_pin.sym} -380 230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} -380 200 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mrp L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l130 lab=rail_b}
C {lab_pin.sym} 20 30 0 0 {name=l131 lab=rail_on}
C {lab_pin.sym} 20 0 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mrn L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l133 lab=rail_on}
C {lab_pin.sym} -20 100 0 0 {name=l134 lab=rail_b}
C {lab_pin.sym} 20 130 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l136 lab=vss}
T {top_short joins only here, so during the trim the rails stay on
vcm and the bootswitches stay open; the NAND sits at the level of
tops_int, so tops_on keeps its lead over boot_on} -420 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -1100 0 0 {name=Mtsip L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -1130 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} -420 -1100 0 0 {name=l202 lab=top_short}
C {lab_pin.sym} -380 -1070 0 0 {name=l203 lab=top_short_b}
C {lab_pin.sym} -380 -1100 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -1000 0 0 {name=Mtsin L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -1030 0 0 {name=l205 lab=top_short_b}
C {lab_pin.sym} -420 -1000 0 0 {name=l206 lab=top_short}
C {lab_pin.sym} -380 -970 0 0 {name=l207 lab=vss}
C {lab_pin.sym} -380 -1000 0 0 {name=l208 lab=vss}
T {NAND as strong as the old output inverter,
drives both top_reset cells} 60 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1100 0 0 {name=Mtopa L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} -20 -1100 0 0 {name=l210 lab=tops_b}
C {lab_pin.sym} 20 -1070 0 0 {name=l211 lab=tops_on}
C {lab_pin.sym} 20 -1100 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1100 0 0 {name=Mtopb L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1130 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 180 -1100 0 0 {name=l214 lab=top_short_b}
C {lab_pin.sym} 220 -1070 0 0 {name=l215 lab=tops_on}
C {lab_pin.sym} 220 -1100 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=Mtona L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l217 lab=tops_on}
C {lab_pin.sym} -20 -1000 0 0 {name=l218 lab=tops_b}
C {lab_pin.sym} 20 -970 0 0 {name=l219 lab=Mton_m}
C {lab_pin.sym} 20 -1000 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -900 0 0 {name=Mtonb L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -930 0 0 {name=l221 lab=Mton_m}
C {lab_pin.sym} -20 -900 0 0 {name=l222 lab=top_short_b}
C {lab_pin.sym} 20 -870 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 20 -900 0 0 {name=l224 lab=vss}

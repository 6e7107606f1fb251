v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 -870 0 0 {name=p2 lab=vss}
C {ipin.sym} -1000 -840 0 0 {name=p3 lab=clk}
C {ipin.sym} -1000 -810 0 0 {name=p4 lab=en}
C {ipin.sym} -1000 -780 0 0 {name=p5 lab=inp}
C {ipin.sym} -1000 -750 0 0 {name=p6 lab=inn}
C {ipin.sym} -1000 -720 0 0 {name=p7 lab=pbias}
C {opin.sym} -1000 -690 0 0 {name=p8 lab=out}
C {iopin.sym} -1000 -660 0 0 {name=p9 lab=nodep}
C {iopin.sym} -1000 -630 0 0 {name=p10 lab=noden}
T {clock gate} -640 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -840 0 0 {name=MG1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nand: rst falls when clk and en are both high} -510 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -720 0 0 {name=MG2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -600 0 0 {name=MG3 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {6 um: rst also drives the kick-cancel pair} -510 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -480 0 0 {name=MG4 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -600 -360 0 0 {name=MG5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {eval releases the latch precharge} -510 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -240 0 0 {name=MG6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -580 -840 -550 -840 {lab=vdd}
C {lab_pin.sym} -550 -840 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -580 -870 -580 -880 {lab=vdd}
C {lab_pin.sym} -580 -880 0 1 {name=l2 sig_type=std_logic lab=vdd}
N -580 -810 -580 -800 {lab=rst}
C {lab_pin.sym} -580 -800 0 1 {name=l3 sig_type=std_logic lab=rst}
N -620 -840 -660 -840 {lab=clk}
C {lab_pin.sym} -660 -840 0 0 {name=l4 sig_type=std_logic lab=clk}
N -580 -720 -550 -720 {lab=vdd}
C {lab_pin.sym} -550 -720 0 1 {name=l5 sig_type=std_logic lab=vdd}
N -580 -750 -580 -760 {lab=vdd}
C {lab_pin.sym} -580 -760 0 1 {name=l6 sig_type=std_logic lab=vdd}
N -580 -690 -580 -660 {lab=rst}
N -580 -660 -580 -630 {lab=rst}
N -580 -660 -530 -660 {lab=rst}
C {lab_pin.sym} -530 -660 0 1 {name=l7 sig_type=std_logic lab=rst}
N -620 -720 -660 -720 {lab=en}
C {lab_pin.sym} -660 -720 0 0 {name=l8 sig_type=std_logic lab=en}
N -580 -600 -550 -600 {lab=vss}
C {lab_pin.sym} -550 -600 0 1 {name=l9 sig_type=std_logic lab=vss}
N -580 -570 -580 -540 {lab=gate_mid}
N -580 -540 -580 -510 {lab=gate_mid}
N -580 -540 -530 -540 {lab=gate_mid}
C {lab_pin.sym} -530 -540 0 1 {name=l10 sig_type=std_logic lab=gate_mid}
N -620 -600 -660 -600 {lab=clk}
C {lab_pin.sym} -660 -600 0 0 {name=l11 sig_type=std_logic lab=clk}
N -580 -480 -550 -480 {lab=vss}
C {lab_pin.sym} -550 -480 0 1 {name=l12 sig_type=std_logic lab=vss}
N -580 -450 -580 -440 {lab=vss}
C {lab_pin.sym} -580 -440 0 1 {name=l13 sig_type=std_logic lab=vss}
N -620 -480 -660 -480 {lab=en}
C {lab_pin.sym} -660 -480 0 0 {name=l14 sig_type=std_logic lab=en}
N -580 -360 -550 -360 {lab=vdd}
C {lab_pin.sym} -550 -360 0 1 {name=l15 sig_type=std_logic lab=vdd}
N -580 -390 -580 -400 {lab=vdd}
C {lab_pin.sym} -580 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
N -580 -330 -580 -300 {lab=eval}
N -580 -300 -580 -270 {lab=eval}
N -580 -300 -530 -300 {lab=eval}
C {lab_pin.sym} -530 -300 0 1 {name=l17 sig_type=std_logic lab=eval}
N -620 -360 -620 -240 {lab=rst}
N -620 -300 -660 -300 {lab=rst}
C {lab_pin.sym} -660 -300 0 0 {name=l18 sig_type=std_logic lab=rst}
N -580 -240 -550 -240 {lab=vss}
C {lab_pin.sym} -550 -240 0 1 {name=l19 sig_type=std_logic lab=vss}
N -580 -210 -580 -200 {lab=vss}
C {lab_pin.sym} -580 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {tail switch} -640 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 120 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nand4: the tail runs from the clock edge until the latch fires} -510 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 240 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -600 360 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 um: wider cuts the tail sooner but slows the latch} -510 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 480 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 600 0 0 {name=MN5 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clk nearest ton_b, since it arrives last} -510 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 720 0 0 {name=MN6 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 840 0 0 {name=MN7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two half stacks in swapped order load latp and latn alike} -510 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 960 0 0 {name=MN8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -580 120 -550 120 {lab=vdd}
C {lab_pin.sym} -550 120 0 1 {name=l21 sig_type=std_logic lab=vdd}
N -580 90 -580 80 {lab=vdd}
C {lab_pin.sym} -580 80 0 1 {name=l22 sig_type=std_logic lab=vdd}
N -580 150 -580 160 {lab=ton_b}
C {lab_pin.sym} -580 160 0 1 {name=l23 sig_type=std_logic lab=ton_b}
N -620 120 -660 120 {lab=clk}
C {lab_pin.sym} -660 120 0 0 {name=l24 sig_type=std_logic lab=clk}
N -580 240 -550 240 {lab=vdd}
C {lab_pin.sym} -550 240 0 1 {name=l25 sig_type=std_logic lab=vdd}
N -580 210 -580 200 {lab=vdd}
C {lab_pin.sym} -580 200 0 1 {name=l26 sig_type=std_logic lab=vdd}
N -580 270 -580 280 {lab=ton_b}
C {lab_pin.sym} -580 280 0 1 {name=l27 sig_type=std_logic lab=ton_b}
N -620 240 -660 240 {lab=en}
C {lab_pin.sym} -660 240 0 0 {name=l28 sig_type=std_logic lab=en}
N -580 360 -550 360 {lab=vdd}
C {lab_pin.sym} -550 360 0 1 {name=l29 sig_type=std_logic lab=vdd}
N -580 330 -580 320 {lab=vdd}
C {lab_pin.sym} -580 320 0 1 {name=l30 sig_type=std_logic lab=vdd}
N -580 390 -580 400 {lab=ton_b}
C {lab_pin.sym} -580 400 0 1 {name=l31 sig_type=std_logic lab=ton_b}
N -620 360 -660 360 {lab=latp}
C {lab_pin.sym} -660 360 0 0 {name=l32 sig_type=std_logic lab=latp}
N -580 480 -550 480 {lab=vdd}
C {lab_pin.sym} -550 480 0 1 {name=l33 sig_type=std_logic lab=vdd}
N -580 450 -580 440 {lab=vdd}
C {lab_pin.sym} -580 440 0 1 {name=l34 sig_type=std_logic lab=vdd}
N -580 510 -580 540 {lab=ton_b}
N -580 540 -580 570 {lab=ton_b}
N -580 540 -530 540 {lab=ton_b}
C {lab_pin.sym} -530 540 0 1 {name=l35 sig_type=std_logic lab=ton_b}
N -620 480 -660 480 {lab=latn}
C {lab_pin.sym} -660 480 0 0 {name=l36 sig_type=std_logic lab=latn}
N -580 600 -550 600 {lab=vss}
C {lab_pin.sym} -550 600 0 1 {name=l37 sig_type=std_logic lab=vss}
N -580 630 -580 660 {lab=ton_m1}
N -580 660 -580 690 {lab=ton_m1}
N -580 660 -530 660 {lab=ton_m1}
C {lab_pin.sym} -530 660 0 1 {name=l38 sig_type=std_logic lab=ton_m1}
N -620 600 -660 600 {lab=clk}
C {lab_pin.sym} -660 600 0 0 {name=l39 sig_type=std_logic lab=clk}
N -580 720 -550 720 {lab=vss}
C {lab_pin.sym} -550 720 0 1 {name=l40 sig_type=std_logic lab=vss}
N -580 750 -580 780 {lab=ton_m2}
N -580 780 -580 810 {lab=ton_m2}
N -580 780 -530 780 {lab=ton_m2}
C {lab_pin.sym} -530 780 0 1 {name=l41 sig_type=std_logic lab=ton_m2}
N -620 720 -660 720 {lab=en}
C {lab_pin.sym} -660 720 0 0 {name=l42 sig_type=std_logic lab=en}
N -580 840 -550 840 {lab=vss}
C {lab_pin.sym} -550 840 0 1 {name=l43 sig_type=std_logic lab=vss}
N -580 870 -580 900 {lab=ton_m3}
N -580 900 -580 930 {lab=ton_m3}
N -580 900 -530 900 {lab=ton_m3}
C {lab_pin.sym} -530 900 0 1 {name=l44 sig_type=std_logic lab=ton_m3}
N -620 840 -660 840 {lab=latp}
C {lab_pin.sym} -660 840 0 0 {name=l45 sig_type=std_logic lab=latp}
N -580 960 -550 960 {lab=vss}
C {lab_pin.sym} -550 960 0 1 {name=l46 sig_type=std_logic lab=vss}
N -580 990 -580 1000 {lab=vss}
C {lab_pin.sym} -580 1000 0 1 {name=l47 sig_type=std_logic lab=vss}
N -620 960 -660 960 {lab=latn}
C {lab_pin.sym} -660 960 0 0 {name=l48 sig_type=std_logic lab=latn}
C {sky130_fd_pr/nfet_01v8.sym} -600 1260 0 0 {name=MN9 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 1380 0 0 {name=MN10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -580 1260 -550 1260 {lab=vss}
C {lab_pin.sym} -550 1260 0 1 {name=l49 sig_type=std_logic lab=vss}
N -580 1230 -580 1220 {lab=ton_m2}
C {lab_pin.sym} -580 1220 0 1 {name=l50 sig_type=std_logic lab=ton_m2}
N -580 1290 -580 1320 {lab=ton_m4}
N -580 1320 -580 1350 {lab=ton_m4}
N -580 1320 -530 1320 {lab=ton_m4}
C {lab_pin.sym} -530 1320 0 1 {name=l51 sig_type=std_logic lab=ton_m4}
N -620 1260 -660 1260 {lab=latn}
C {lab_pin.sym} -660 1260 0 0 {name=l52 sig_type=std_logic lab=latn}
N -580 1380 -550 1380 {lab=vss}
C {lab_pin.sym} -550 1380 0 1 {name=l53 sig_type=std_logic lab=vss}
N -580 1410 -580 1420 {lab=vss}
C {lab_pin.sym} -580 1420 0 1 {name=l54 sig_type=std_logic lab=vss}
N -620 1380 -660 1380 {lab=latp}
C {lab_pin.sym} -660 1380 0 0 {name=l55 sig_type=std_logic lab=latp}
T {integrating stage} 360 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -840 0 0 {name=MT L=1 W=350 nf=140 mult=1 ad=50.75 as=51.475 pd=390.6 ps=396.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {140 fingers of the bias diode (2.5/1): about 700 uA at tt, 500 uA at ss_cold. Its drain sits at vdd in reset and lifts the tail by charge sharing when the switch closes.} 490 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -680 0 0 {name=MSW L=0.15 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch, opened by ton_b when the latch fires} 490 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -520 0 0 {name=M1 L=0.35 W=230 nf=23 mult=1 ad=34.8 as=34.8 pd=246.96 ps=246.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt 230/0.35, 23 fingers. Wells on vdd, so the tail does not reach the top plates through the wells.} 490 -530 0 0 0.2 0.2 {}
N 420 -840 450 -840 {lab=vdd}
C {lab_pin.sym} 450 -840 0 1 {name=l56 sig_type=std_logic lab=vdd}
N 420 -870 420 -880 {lab=vdd}
C {lab_pin.sym} 420 -880 0 1 {name=l57 sig_type=std_logic lab=vdd}
N 420 -810 420 -760 {lab=tail_src}
N 420 -760 420 -710 {lab=tail_src}
N 420 -760 470 -760 {lab=tail_src}
C {lab_pin.sym} 470 -760 0 1 {name=l58 sig_type=std_logic lab=tail_src}
N 380 -840 340 -840 {lab=pbias}
C {lab_pin.sym} 340 -840 0 0 {name=l59 sig_type=std_logic lab=pbias}
N 420 -680 450 -680 {lab=vdd}
C {lab_pin.sym} 450 -680 0 1 {name=l60 sig_type=std_logic lab=vdd}
N 420 -650 420 -600 {lab=tail}
N 420 -600 420 -550 {lab=tail}
N 420 -600 470 -600 {lab=tail}
C {lab_pin.sym} 470 -600 0 1 {name=l61 sig_type=std_logic lab=tail}
N 380 -680 340 -680 {lab=ton_b}
C {lab_pin.sym} 340 -680 0 0 {name=l62 sig_type=std_logic lab=ton_b}
N 420 -520 450 -520 {lab=vdd}
C {lab_pin.sym} 450 -520 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 420 -490 420 -480 {lab=nodep}
C {lab_pin.sym} 420 -480 0 1 {name=l64 sig_type=std_logic lab=nodep}
N 380 -520 340 -520 {lab=inp}
C {lab_pin.sym} 340 -520 0 0 {name=l65 sig_type=std_logic lab=inp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M2 L=0.35 W=230 nf=23 mult=1 ad=34.8 as=34.8 pd=246.96 ps=246.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {The drains are most of the integration node, so the pair width also sets the trim step.} 490 -210 0 0 0.2 0.2 {}
N 420 -200 450 -200 {lab=vdd}
C {lab_pin.sym} 450 -200 0 1 {name=l66 sig_type=std_logic lab=vdd}
N 420 -230 420 -240 {lab=tail}
C {lab_pin.sym} 420 -240 0 1 {name=l67 sig_type=std_logic lab=tail}
N 420 -170 420 -160 {lab=noden}
C {lab_pin.sym} 420 -160 0 1 {name=l68 sig_type=std_logic lab=noden}
N 380 -200 340 -200 {lab=inn}
C {lab_pin.sym} 340 -200 0 0 {name=l69 sig_type=std_logic lab=inn}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MK1 L=1.2 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {kick cancel: inverted while rst is high, so its channel charge leaves the top plate as the pair takes its own. With 12/1.2 the bench reads 83 mV of kick at ff_hot, with 8/1.2 100 mV.} 490 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=MK2 L=1.2 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 480 450 480 {lab=vdd}
C {lab_pin.sym} 450 480 0 1 {name=l70 sig_type=std_logic lab=vdd}
N 420 450 420 440 {lab=rst}
C {lab_pin.sym} 420 440 0 1 {name=l71 sig_type=std_logic lab=rst}
N 420 510 420 560 {lab=rst}
N 420 560 420 610 {lab=rst}
N 420 560 470 560 {lab=rst}
C {lab_pin.sym} 470 560 0 1 {name=l72 sig_type=std_logic lab=rst}
N 380 480 340 480 {lab=inp}
C {lab_pin.sym} 340 480 0 0 {name=l73 sig_type=std_logic lab=inp}
N 420 640 450 640 {lab=vdd}
C {lab_pin.sym} 450 640 0 1 {name=l74 sig_type=std_logic lab=vdd}
N 420 670 420 680 {lab=rst}
C {lab_pin.sym} 420 680 0 1 {name=l75 sig_type=std_logic lab=rst}
N 380 640 340 640 {lab=inn}
C {lab_pin.sym} 340 640 0 0 {name=l76 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MTR L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {The tail goes to vss in reset and as soon as the latch fires, so the pair leaves inversion and its channel charge returns to the top plates.} 490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {integration nodes reset to vss, about 100 fF each with the trim bank} 490 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 0 450 0 {lab=vss}
C {lab_pin.sym} 450 0 0 1 {name=l77 sig_type=std_logic lab=vss}
N 420 -30 420 -40 {lab=tail}
C {lab_pin.sym} 420 -40 0 1 {name=l78 sig_type=std_logic lab=tail}
N 420 30 420 40 {lab=vss}
C {lab_pin.sym} 420 40 0 1 {name=l79 sig_type=std_logic lab=vss}
N 380 0 340 0 {lab=ton_b}
C {lab_pin.sym} 340 0 0 0 {name=l80 sig_type=std_logic lab=ton_b}
N 420 160 450 160 {lab=vss}
C {lab_pin.sym} 450 160 0 1 {name=l81 sig_type=std_logic lab=vss}
N 420 130 420 120 {lab=nodep}
C {lab_pin.sym} 420 120 0 1 {name=l82 sig_type=std_logic lab=nodep}
N 420 190 420 200 {lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l83 sig_type=std_logic lab=vss}
N 380 160 380 320 {lab=rst}
N 380 240 340 240 {lab=rst}
C {lab_pin.sym} 340 240 0 0 {name=l84 sig_type=std_logic lab=rst}
N 420 320 450 320 {lab=vss}
C {lab_pin.sym} 450 320 0 1 {name=l85 sig_type=std_logic lab=vss}
N 420 290 420 280 {lab=noden}
C {lab_pin.sym} 420 280 0 1 {name=l86 sig_type=std_logic lab=noden}
N 420 350 420 360 {lab=vss}
C {lab_pin.sym} 420 360 0 1 {name=l87 sig_type=std_logic lab=vss}
T {latch stage} 1460 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -840 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge to vdd} 1590 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=MR4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -560 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -420 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -280 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -140 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M3 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt 5/0.15: at ss_cold the latch fires with the drains near 0.8 V} 1590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 140 0 0 {name=M4 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1520 -840 1550 -840 {lab=vdd}
C {lab_pin.sym} 1550 -840 0 1 {name=l88 sig_type=std_logic lab=vdd}
N 1520 -870 1520 -880 {lab=vdd}
C {lab_pin.sym} 1520 -880 0 1 {name=l89 sig_type=std_logic lab=vdd}
N 1520 -810 1520 -800 {lab=latp}
C {lab_pin.sym} 1520 -800 0 1 {name=l90 sig_type=std_logic lab=latp}
N 1480 -840 1480 -700 {lab=eval}
N 1480 -770 1440 -770 {lab=eval}
C {lab_pin.sym} 1440 -770 0 0 {name=l91 sig_type=std_logic lab=eval}
N 1520 -700 1550 -700 {lab=vdd}
C {lab_pin.sym} 1550 -700 0 1 {name=l92 sig_type=std_logic lab=vdd}
N 1520 -730 1520 -740 {lab=vdd}
C {lab_pin.sym} 1520 -740 0 1 {name=l93 sig_type=std_logic lab=vdd}
N 1520 -670 1520 -660 {lab=latn}
C {lab_pin.sym} 1520 -660 0 1 {name=l94 sig_type=std_logic lab=latn}
N 1520 -560 1550 -560 {lab=vdd}
C {lab_pin.sym} 1550 -560 0 1 {name=l95 sig_type=std_logic lab=vdd}
N 1520 -590 1520 -600 {lab=vdd}
C {lab_pin.sym} 1520 -600 0 1 {name=l96 sig_type=std_logic lab=vdd}
N 1520 -530 1520 -520 {lab=latp}
C {lab_pin.sym} 1520 -520 0 1 {name=l97 sig_type=std_logic lab=latp}
N 1480 -560 1440 -560 {lab=latn}
C {lab_pin.sym} 1440 -560 0 0 {name=l98 sig_type=std_logic lab=latn}
N 1520 -420 1550 -420 {lab=vdd}
C {lab_pin.sym} 1550 -420 0 1 {name=l99 sig_type=std_logic lab=vdd}
N 1520 -450 1520 -460 {lab=vdd}
C {lab_pin.sym} 1520 -460 0 1 {name=l100 sig_type=std_logic lab=vdd}
N 1520 -390 1520 -380 {lab=latn}
C {lab_pin.sym} 1520 -380 0 1 {name=l101 sig_type=std_logic lab=latn}
N 1480 -420 1440 -420 {lab=latp}
C {lab_pin.sym} 1440 -420 0 0 {name=l102 sig_type=std_logic lab=latp}
N 1520 -280 1550 -280 {lab=vss}
C {lab_pin.sym} 1550 -280 0 1 {name=l103 sig_type=std_logic lab=vss}
N 1520 -310 1520 -320 {lab=latp}
C {lab_pin.sym} 1520 -320 0 1 {name=l104 sig_type=std_logic lab=latp}
N 1520 -250 1520 -240 {lab=yp}
C {lab_pin.sym} 1520 -240 0 1 {name=l105 sig_type=std_logic lab=yp}
N 1480 -280 1440 -280 {lab=latn}
C {lab_pin.sym} 1440 -280 0 0 {name=l106 sig_type=std_logic lab=latn}
N 1520 -140 1550 -140 {lab=vss}
C {lab_pin.sym} 1550 -140 0 1 {name=l107 sig_type=std_logic lab=vss}
N 1520 -170 1520 -180 {lab=latn}
C {lab_pin.sym} 1520 -180 0 1 {name=l108 sig_type=std_logic lab=latn}
N 1520 -110 1520 -100 {lab=yn}
C {lab_pin.sym} 1520 -100 0 1 {name=l109 sig_type=std_logic lab=yn}
N 1480 -140 1440 -140 {lab=latp}
C {lab_pin.sym} 1440 -140 0 0 {name=l110 sig_type=std_logic lab=latp}
N 1520 0 1550 0 {lab=vss}
C {lab_pin.sym} 1550 0 0 1 {name=l111 sig_type=std_logic lab=vss}
N 1520 -30 1520 -40 {lab=yp}
C {lab_pin.sym} 1520 -40 0 1 {name=l112 sig_type=std_logic lab=yp}
N 1520 30 1520 40 {lab=vss}
C {lab_pin.sym} 1520 40 0 1 {name=l113 sig_type=std_logic lab=vss}
N 1480 0 1440 0 {lab=nodep}
C {lab_pin.sym} 1440 0 0 0 {name=l114 sig_type=std_logic lab=nodep}
N 1520 140 1550 140 {lab=vss}
C {lab_pin.sym} 1550 140 0 1 {name=l115 sig_type=std_logic lab=vss}
N 1520 110 1520 100 {lab=yn}
C {lab_pin.sym} 1520 100 0 1 {name=l116 sig_type=std_logic lab=yn}
N 1520 170 1520 180 {lab=vss}
C {lab_pin.sym} 1520 180 0 1 {name=l117 sig_type=std_logic lab=vss}
N 1480 140 1440 140 {lab=noden}
C {lab_pin.sym} 1440 140 0 0 {name=l118 sig_type=std_logic lab=noden}
T {SR latch with freeze} 2660 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -840 0 0 {name=MB1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverters keep the latch state off latp and latn} 2790 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -720 0 0 {name=MB2 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -600 0 0 {name=MB3 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -480 0 0 {name=MB4 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2720 -840 2750 -840 {lab=vdd}
C {lab_pin.sym} 2750 -840 0 1 {name=l119 sig_type=std_logic lab=vdd}
N 2720 -870 2720 -880 {lab=vdd}
C {lab_pin.sym} 2720 -880 0 1 {name=l120 sig_type=std_logic lab=vdd}
N 2720 -810 2720 -780 {lab=set}
N 2720 -780 2720 -750 {lab=set}
N 2720 -780 2770 -780 {lab=set}
C {lab_pin.sym} 2770 -780 0 1 {name=l121 sig_type=std_logic lab=set}
N 2680 -840 2680 -720 {lab=latn}
N 2680 -780 2640 -780 {lab=latn}
C {lab_pin.sym} 2640 -780 0 0 {name=l122 sig_type=std_logic lab=latn}
N 2720 -720 2750 -720 {lab=vss}
C {lab_pin.sym} 2750 -720 0 1 {name=l123 sig_type=std_logic lab=vss}
N 2720 -690 2720 -680 {lab=vss}
C {lab_pin.sym} 2720 -680 0 1 {name=l124 sig_type=std_logic lab=vss}
N 2720 -600 2750 -600 {lab=vdd}
C {lab_pin.sym} 2750 -600 0 1 {name=l125 sig_type=std_logic lab=vdd}
N 2720 -630 2720 -640 {lab=vdd}
C {lab_pin.sym} 2720 -640 0 1 {name=l126 sig_type=std_logic lab=vdd}
N 2720 -570 2720 -540 {lab=reset}
N 2720 -540 2720 -510 {lab=reset}
N 2720 -540 2770 -540 {lab=reset}
C {lab_pin.sym} 2770 -540 0 1 {name=l127 sig_type=std_logic lab=reset}
N 2680 -600 2680 -480 {lab=latp}
N 2680 -540 2640 -540 {lab=latp}
C {lab_pin.sym} 2640 -540 0 0 {name=l128 sig_type=std_logic lab=latp}
N 2720 -480 2750 -480 {lab=vss}
C {lab_pin.sym} 2750 -480 0 1 {name=l129 sig_type=std_logic lab=vss}
N 2720 -450 2720 -440 {lab=vss}
C {lab_pin.sym} 2720 -440 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -240 0 0 {name=MS1 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {q = not(reset and open, or qb)} 2790 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -120 0 0 {name=MS2 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MS3 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 120 0 0 {name=MS4 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {open low: the latch holds and takes no set or reset} 2790 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 240 0 0 {name=MS5 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 360 0 0 {name=MS6 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2720 -240 2750 -240 {lab=vdd}
C {lab_pin.sym} 2750 -240 0 1 {name=l131 sig_type=std_logic lab=vdd}
N 2720 -270 2720 -280 {lab=vdd}
C {lab_pin.sym} 2720 -280 0 1 {name=l132 sig_type=std_logic lab=vdd}
N 2720 -210 2720 -200 {lab=q_m1}
C {lab_pin.sym} 2720 -200 0 1 {name=l133 sig_type=std_logic lab=q_m1}
N 2680 -240 2640 -240 {lab=reset}
C {lab_pin.sym} 2640 -240 0 0 {name=l134 sig_type=std_logic lab=reset}
N 2720 -120 2750 -120 {lab=vdd}
C {lab_pin.sym} 2750 -120 0 1 {name=l135 sig_type=std_logic lab=vdd}
N 2720 -150 2720 -160 {lab=vdd}
C {lab_pin.sym} 2720 -160 0 1 {name=l136 sig_type=std_logic lab=vdd}
N 2720 -90 2720 -60 {lab=q_m1}
N 2720 -60 2720 -30 {lab=q_m1}
N 2720 -60 2770 -60 {lab=q_m1}
C {lab_pin.sym} 2770 -60 0 1 {name=l137 sig_type=std_logic lab=q_m1}
N 2680 -120 2640 -120 {lab=open}
C {lab_pin.sym} 2640 -120 0 0 {name=l138 sig_type=std_logic lab=open}
N 2720 0 2750 0 {lab=vdd}
C {lab_pin.sym} 2750 0 0 1 {name=l139 sig_type=std_logic lab=vdd}
N 2720 30 2720 60 {lab=q}
N 2720 60 2720 90 {lab=q}
N 2720 60 2770 60 {lab=q}
C {lab_pin.sym} 2770 60 0 1 {name=l140 sig_type=std_logic lab=q}
N 2680 0 2640 0 {lab=qb}
C {lab_pin.sym} 2640 0 0 0 {name=l141 sig_type=std_logic lab=qb}
N 2720 120 2750 120 {lab=vss}
C {lab_pin.sym} 2750 120 0 1 {name=l142 sig_type=std_logic lab=vss}
N 2720 150 2720 180 {lab=q_m2}
N 2720 180 2720 210 {lab=q_m2}
N 2720 180 2770 180 {lab=q_m2}
C {lab_pin.sym} 2770 180 0 1 {name=l143 sig_type=std_logic lab=q_m2}
N 2680 120 2640 120 {lab=reset}
C {lab_pin.sym} 2640 120 0 0 {name=l144 sig_type=std_logic lab=reset}
N 2720 240 2750 240 {lab=vss}
C {lab_pin.sym} 2750 240 0 1 {name=l145 sig_type=std_logic lab=vss}
N 2720 270 2720 280 {lab=vss}
C {lab_pin.sym} 2720 280 0 1 {name=l146 sig_type=std_logic lab=vss}
N 2680 240 2640 240 {lab=open}
C {lab_pin.sym} 2640 240 0 0 {name=l147 sig_type=std_logic lab=open}
N 2720 360 2750 360 {lab=vss}
C {lab_pin.sym} 2750 360 0 1 {name=l148 sig_type=std_logic lab=vss}
N 2720 330 2720 320 {lab=q}
C {lab_pin.sym} 2720 320 0 1 {name=l149 sig_type=std_logic lab=q}
N 2720 390 2720 400 {lab=vss}
C {lab_pin.sym} 2720 400 0 1 {name=l150 sig_type=std_logic lab=vss}
N 2680 360 2640 360 {lab=qb}
C {lab_pin.sym} 2640 360 0 0 {name=l151 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -840 0 0 {name=MS7 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {qb = not(set and open, or q)} 3990 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -720 0 0 {name=MS8 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -600 0 0 {name=MS9 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -480 0 0 {name=MS10 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -360 0 0 {name=MS11 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -240 0 0 {name=MS12 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3920 -840 3950 -840 {lab=vdd}
C {lab_pin.sym} 3950 -840 0 1 {name=l152 sig_type=std_logic lab=vdd}
N 3920 -870 3920 -880 {lab=vdd}
C {lab_pin.sym} 3920 -880 0 1 {name=l153 sig_type=std_logic lab=vdd}
N 3920 -810 3920 -800 {lab=qb_m1}
C {lab_pin.sym} 3920 -800 0 1 {name=l154 sig_type=std_logic lab=qb_m1}
N 3880 -840 3840 -840 {lab=set}
C {lab_pin.sym} 3840 -840 0 0 {name=l155 sig_type=std_logic lab=set}
N 3920 -720 3950 -720 {lab=vdd}
C {lab_pin.sym} 3950 -720 0 1 {name=l156 sig_type=std_logic lab=vdd}
N 3920 -750 3920 -760 {lab=vdd}
C {lab_pin.sym} 3920 -760 0 1 {name=l157 sig_type=std_logic lab=vdd}
N 3920 -690 3920 -660 {lab=qb_m1}
N 3920 -660 3920 -630 {lab=qb_m1}
N 3920 -660 3970 -660 {lab=qb_m1}
C {lab_pin.sym} 3970 -660 0 1 {name=l158 sig_type=std_logic lab=qb_m1}
N 3880 -720 3840 -720 {lab=open}
C {lab_pin.sym} 3840 -720 0 0 {name=l159 sig_type=std_logic lab=open}
N 3920 -600 3950 -600 {lab=vdd}
C {lab_pin.sym} 3950 -600 0 1 {name=l160 sig_type=std_logic lab=vdd}
N 3920 -570 3920 -540 {lab=qb}
N 3920 -540 3920 -510 {lab=qb}
N 3920 -540 3970 -540 {lab=qb}
C {lab_pin.sym} 3970 -540 0 1 {name=l161 sig_type=std_logic lab=qb}
N 3880 -600 3840 -600 {lab=q}
C {lab_pin.sym} 3840 -600 0 0 {name=l162 sig_type=std_logic lab=q}
N 3920 -480 3950 -480 {lab=vss}
C {lab_pin.sym} 3950 -480 0 1 {name=l163 sig_type=std_logic lab=vss}
N 3920 -450 3920 -420 {lab=qb_m2}
N 3920 -420 3920 -390 {lab=qb_m2}
N 3920 -420 3970 -420 {lab=qb_m2}
C {lab_pin.sym} 3970 -420 0 1 {name=l164 sig_type=std_logic lab=qb_m2}
N 3880 -480 3840 -480 {lab=set}
C {lab_pin.sym} 3840 -480 0 0 {name=l165 sig_type=std_logic lab=set}
N 3920 -360 3950 -360 {lab=vss}
C {lab_pin.sym} 3950 -360 0 1 {name=l166 sig_type=std_logic lab=vss}
N 3920 -330 3920 -320 {lab=vss}
C {lab_pin.sym} 3920 -320 0 1 {name=l167 sig_type=std_logic lab=vss}
N 3880 -360 3840 -360 {lab=open}
C {lab_pin.sym} 3840 -360 0 0 {name=l168 sig_type=std_logic lab=open}
N 3920 -240 3950 -240 {lab=vss}
C {lab_pin.sym} 3950 -240 0 1 {name=l169 sig_type=std_logic lab=vss}
N 3920 -270 3920 -280 {lab=qb}
C {lab_pin.sym} 3920 -280 0 1 {name=l170 sig_type=std_logic lab=qb}
N 3920 -210 3920 -200 {lab=vss}
C {lab_pin.sym} 3920 -200 0 1 {name=l171 sig_type=std_logic lab=vss}
N 3880 -240 3840 -240 {lab=q}
C {lab_pin.sym} 3840 -240 0 0 {name=l172 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=MO1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the controller input} 3990 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 120 0 0 {name=MO2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3900 240 0 0 {name=MO3 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twin load on q} 3990 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 360 0 0 {name=MO4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3920 0 3950 0 {lab=vdd}
C {lab_pin.sym} 3950 0 0 1 {name=l173 sig_type=std_logic lab=vdd}
N 3920 -30 3920 -40 {lab=vdd}
C {lab_pin.sym} 3920 -40 0 1 {name=l174 sig_type=std_logic lab=vdd}
N 3920 30 3920 60 {lab=out}
N 3920 60 3920 90 {lab=out}
N 3920 60 3970 60 {lab=out}
C {lab_pin.sym} 3970 60 0 1 {name=l175 sig_type=std_logic lab=out}
N 3880 0 3880 120 {lab=qb}
N 3880 60 3840 60 {lab=qb}
C {lab_pin.sym} 3840 60 0 0 {name=l176 sig_type=std_logic lab=qb}
N 3920 120 3950 120 {lab=vss}
C {lab_pin.sym} 3950 120 0 1 {name=l177 sig_type=std_logic lab=vss}
N 3920 150 3920 160 {lab=vss}
C {lab_pin.sym} 3920 160 0 1 {name=l178 sig_type=std_logic lab=vss}
N 3920 240 3950 240 {lab=vdd}
C {lab_pin.sym} 3950 240 0 1 {name=l179 sig_type=std_logic lab=vdd}
N 3920 210 3920 200 {lab=vdd}
C {lab_pin.sym} 3920 200 0 1 {name=l180 sig_type=std_logic lab=vdd}
N 3920 270 3920 300 {lab=q_load}
N 3920 300 3920 330 {lab=q_load}
N 3920 300 3970 300 {lab=q_load}
C {lab_pin.sym} 3970 300 0 1 {name=l181 sig_type=std_logic lab=q_load}
N 3880 240 3880 360 {lab=q}
N 3880 300 3840 300 {lab=q}
C {lab_pin.sym} 3840 300 0 0 {name=l182 sig_type=std_logic lab=q}
N 3920 360 3950 360 {lab=vss}
C {lab_pin.sym} 3950 360 0 1 {name=l183 sig_type=std_logic lab=vss}
N 3920 390 3920 400 {lab=vss}
C {lab_pin.sym} 3920 400 0 1 {name=l184 sig_type=std_logic lab=vss}
T {freeze timer} 5060 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -840 0 0 {name=MF1 L=1 W=10 nf=4 mult=1 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {replica of the tail, 4 fingers: the ramp follows the bias current over the corners} 5190 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -680 0 0 {name=MF2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the ramp at vss in reset and takes the replica current} 5190 -690 0 0 0.2 0.2 {}
N 5120 -840 5150 -840 {lab=vdd}
C {lab_pin.sym} 5150 -840 0 1 {name=l185 sig_type=std_logic lab=vdd}
N 5120 -870 5120 -880 {lab=vdd}
C {lab_pin.sym} 5120 -880 0 1 {name=l186 sig_type=std_logic lab=vdd}
N 5120 -810 5120 -760 {lab=ramp}
N 5120 -760 5120 -710 {lab=ramp}
N 5120 -760 5170 -760 {lab=ramp}
C {lab_pin.sym} 5170 -760 0 1 {name=l187 sig_type=std_logic lab=ramp}
N 5080 -840 5040 -840 {lab=pbias}
C {lab_pin.sym} 5040 -840 0 0 {name=l188 sig_type=std_logic lab=pbias}
N 5120 -680 5150 -680 {lab=vss}
C {lab_pin.sym} 5150 -680 0 1 {name=l189 sig_type=std_logic lab=vss}
N 5120 -650 5120 -640 {lab=vss}
C {lab_pin.sym} 5120 -640 0 1 {name=l190 sig_type=std_logic lab=vss}
N 5080 -680 5040 -680 {lab=rst}
C {lab_pin.sym} 5040 -680 0 0 {name=l191 sig_type=std_logic lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -520 0 0 {name=MCR L=1.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MOS ramp capacitor. It inverts from Vtn, earlier at ff_hot, so the fast corner gets more capacitance and the gate time spreads 1.5 to 1 over the corners where a fixed capacitor gave 2 to 1.} 5190 -530 0 0 0.2 0.2 {}
N 5120 -520 5150 -520 {lab=vss}
C {lab_pin.sym} 5150 -520 0 1 {name=l192 sig_type=std_logic lab=vss}
N 5120 -550 5120 -560 {lab=vss}
C {lab_pin.sym} 5120 -560 0 1 {name=l193 sig_type=std_logic lab=vss}
N 5120 -490 5120 -480 {lab=vss}
C {lab_pin.sym} 5120 -480 0 1 {name=l194 sig_type=std_logic lab=vss}
N 5080 -520 5040 -520 {lab=ramp}
C {lab_pin.sym} 5040 -520 0 0 {name=l195 sig_type=std_logic lab=ramp}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -320 0 0 {name=MF3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {detector at half the supply, which rises with vdd and slows the fast corner} 5190 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -200 0 0 {name=MF4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -80 0 0 {name=MF5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5100 40 0 0 {name=MF6 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5100 160 0 0 {name=MF7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {open falls: the SR latch takes no more decisions this cycle} 5190 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 280 0 0 {name=MF8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5120 -320 5150 -320 {lab=vdd}
C {lab_pin.sym} 5150 -320 0 1 {name=l196 sig_type=std_logic lab=vdd}
N 5120 -350 5120 -360 {lab=vdd}
C {lab_pin.sym} 5120 -360 0 1 {name=l197 sig_type=std_logic lab=vdd}
N 5120 -290 5120 -260 {lab=fdet}
N 5120 -260 5120 -230 {lab=fdet}
N 5120 -260 5170 -260 {lab=fdet}
C {lab_pin.sym} 5170 -260 0 1 {name=l198 sig_type=std_logic lab=fdet}
N 5080 -320 5080 -200 {lab=ramp}
N 5080 -260 5040 -260 {lab=ramp}
C {lab_pin.sym} 5040 -260 0 0 {name=l199 sig_type=std_logic lab=ramp}
N 5120 -200 5150 -200 {lab=vss}
C {lab_pin.sym} 5150 -200 0 1 {name=l200 sig_type=std_logic lab=vss}
N 5120 -170 5120 -160 {lab=vss}
C {lab_pin.sym} 5120 -160 0 1 {name=l201 sig_type=std_logic lab=vss}
N 5120 -80 5150 -80 {lab=vdd}
C {lab_pin.sym} 5150 -80 0 1 {name=l202 sig_type=std_logic lab=vdd}
N 5120 -110 5120 -120 {lab=vdd}
C {lab_pin.sym} 5120 -120 0 1 {name=l203 sig_type=std_logic lab=vdd}
N 5120 -50 5120 -20 {lab=fdet_b}
N 5120 -20 5120 10 {lab=fdet_b}
N 5120 -20 5170 -20 {lab=fdet_b}
C {lab_pin.sym} 5170 -20 0 1 {name=l204 sig_type=std_logic lab=fdet_b}
N 5080 -80 5080 40 {lab=fdet}
N 5080 -20 5040 -20 {lab=fdet}
C {lab_pin.sym} 5040 -20 0 0 {name=l205 sig_type=std_logic lab=fdet}
N 5120 40 5150 40 {lab=vss}
C {lab_pin.sym} 5150 40 0 1 {name=l206 sig_type=std_logic lab=vss}
N 5120 70 5120 80 {lab=vss}
C {lab_pin.sym} 5120 80 0 1 {name=l207 sig_type=std_logic lab=vss}
N 5120 160 5150 160 {lab=vdd}
C {lab_pin.sym} 5150 160 0 1 {name=l208 sig_type=std_logic lab=vdd}
N 5120 130 5120 120 {lab=vdd}
C {lab_pin.sym} 5120 120 0 1 {name=l209 sig_type=std_logic lab=vdd}
N 5120 190 5120 220 {lab=open}
N 5120 220 5120 250 {lab=open}
N 5120 220 5170 220 {lab=open}
C {lab_pin.sym} 5170 220 0 1 {name=l210 sig_type=std_logic lab=open}
N 5080 160 5080 280 {lab=fdet_b}
N 5080 220 5040 220 {lab=fdet_b}
C {lab_pin.sym} 5040 220 0 0 {name=l211 sig_type=std_logic lab=fdet_b}
N 5120 280 5150 280 {lab=vss}
C {lab_pin.sym} 5150 280 0 1 {name=l212 sig_type=std_logic lab=vss}
N 5120 310 5120 320 {lab=vss}
C {lab_pin.sym} 5120 320 0 1 {name=l213 sig_type=std_logic lab=vss}
T {wire loads: 2 fF a net, 5 fF above eight device terminals} 6260 -960 0 0 0.4 0.4 {}
C {capa.sym} 6300 -820 0 0 {name=Cw_rst value=5f m=1}
N 6300 -850 6300 -870 {lab=rst}
C {lab_pin.sym} 6300 -870 0 1 {name=l214 sig_type=std_logic lab=rst}
N 6300 -790 6300 -770 {lab=vss}
C {lab_pin.sym} 6300 -770 0 1 {name=l215 sig_type=std_logic lab=vss}
C {capa.sym} 6500 -820 0 0 {name=Cw_latp value=5f m=1}
N 6500 -850 6500 -870 {lab=latp}
C {lab_pin.sym} 6500 -870 0 1 {name=l216 sig_type=std_logic lab=latp}
N 6500 -790 6500 -770 {lab=vss}
C {lab_pin.sym} 6500 -770 0 1 {name=l217 sig_type=std_logic lab=vss}
C {capa.sym} 6700 -820 0 0 {name=Cw_latn value=5f m=1}
N 6700 -850 6700 -870 {lab=latn}
C {lab_pin.sym} 6700 -870 0 1 {name=l218 sig_type=std_logic lab=latn}
N 6700 -790 6700 -770 {lab=vss}
C {lab_pin.sym} 6700 -770 0 1 {name=l219 sig_type=std_logic lab=vss}
C {capa.sym} 6900 -820 0 0 {name=Cw_gate_mid value=2f m=1}
N 6900 -850 6900 -870 {lab=gate_mid}
C {lab_pin.sym} 6900 -870 0 1 {name=l220 sig_type=std_logic lab=gate_mid}
N 6900 -790 6900 -770 {lab=vss}
C {lab_pin.sym} 6900 -770 0 1 {name=l221 sig_type=std_logic lab=vss}
C {capa.sym} 7100 -820 0 0 {name=Cw_eval value=2f m=1}
N 7100 -850 7100 -870 {lab=eval}
C {lab_pin.sym} 7100 -870 0 1 {name=l222 sig_type=std_logic lab=eval}
N 7100 -790 7100 -770 {lab=vss}
C {lab_pin.sym} 7100 -770 0 1 {name=l223 sig_type=std_logic lab=vss}
C {capa.sym} 7300 -820 0 0 {name=Cw_ton_b value=2f m=1}
N 7300 -850 7300 -870 {lab=ton_b}
C {lab_pin.sym} 7300 -870 0 1 {name=l224 sig_type=std_logic lab=ton_b}
N 7300 -790 7300 -770 {lab=vss}
C {lab_pin.sym} 7300 -770 0 1 {name=l225 sig_type=std_logic lab=vss}
C {capa.sym} 6300 -620 0 0 {name=Cw_ton_m1 value=2f m=1}
N 6300 -650 6300 -670 {lab=ton_m1}
C {lab_pin.sym} 6300 -670 0 1 {name=l226 sig_type=std_logic lab=ton_m1}
N 6300 -590 6300 -570 {lab=vss}
C {lab_pin.sym} 6300 -570 0 1 {name=l227 sig_type=std_logic lab=vss}
C {capa.sym} 6500 -620 0 0 {name=Cw_ton_m2 value=2f m=1}
N 6500 -650 6500 -670 {lab=ton_m2}
C {lab_pin.sym} 6500 -670 0 1 {name=l228 sig_type=std_logic lab=ton_m2}
N 6500 -590 6500 -570 {lab=vss}
C {lab_pin.sym} 6500 -570 0 1 {name=l229 sig_type=std_logic lab=vss}
C {capa.sym} 6700 -620 0 0 {name=Cw_ton_m3 value=2f m=1}
N 6700 -650 6700 -670 {lab=ton_m3}
C {lab_pin.sym} 6700 -670 0 1 {name=l230 sig_type=std_logic lab=ton_m3}
N 6700 -590 6700 -570 {lab=vss}
C {lab_pin.sym} 6700 -570 0 1 {name=l231 sig_type=std_logic lab=vss}
C {capa.sym} 6900 -620 0 0 {name=Cw_ton_m4 value=2f m=1}
N 6900 -650 6900 -670 {lab=ton_m4}
C {lab_pin.sym} 6900 -670 0 1 {name=l232 sig_type=std_logic lab=ton_m4}
N 6900 -590 6900 -570 {lab=vss}
C {lab_pin.sym} 6900 -570 0 1 {name=l233 sig_type=std_logic lab=vss}
C {capa.sym} 7100 -620 0 0 {name=Cw_tail_src value=2f m=1}
N 7100 -650 7100 -670 {lab=tail_src}
C {lab_pin.sym} 7100 -670 0 1 {name=l234 sig_type=std_logic lab=tail_src}
N 7100 -590 7100 -570 {lab=vss}
C {lab_pin.sym} 7100 -570 0 1 {name=l235 sig_type=std_logic lab=vss}
C {capa.sym} 7300 -620 0 0 {name=Cw_tail value=2f m=1}
N 7300 -650 7300 -670 {lab=tail}
C {lab_pin.sym} 7300 -670 0 1 {name=l236 sig_type=std_logic lab=tail}
N 7300 -590 7300 -570 {lab=vss}
C {lab_pin.sym} 7300 -570 0 1 {name=l237 sig_type=std_logic lab=vss}
C {capa.sym} 6300 -420 0 0 {name=Cw_yp value=2f m=1}
N 6300 -450 6300 -470 {lab=yp}
C {lab_pin.sym} 6300 -470 0 1 {name=l238 sig_type=std_logic lab=yp}
N 6300 -390 6300 -370 {lab=vss}
C {lab_pin.sym} 6300 -370 0 1 {name=l239 sig_type=std_logic lab=vss}
C {capa.sym} 6500 -420 0 0 {name=Cw_yn value=2f m=1}
N 6500 -450 6500 -470 {lab=yn}
C {lab_pin.sym} 6500 -470 0 1 {name=l240 sig_type=std_logic lab=yn}
N 6500 -390 6500 -370 {lab=vss}
C {lab_pin.sym} 6500 -370 0 1 {name=l241 sig_type=std_logic lab=vss}
C {capa.sym} 6700 -420 0 0 {name=Cw_set value=2f m=1}
N 6700 -450 6700 -470 {lab=set}
C {lab_pin.sym} 6700 -470 0 1 {name=l242 sig_type=std_logic lab=set}
N 6700 -390 6700 -370 {lab=vss}
C {lab_pin.sym} 6700 -370 0 1 {name=l243 sig_type=std_logic lab=vss}
C {capa.sym} 6900 -420 0 0 {name=Cw_reset value=2f m=1}
N 6900 -450 6900 -470 {lab=reset}
C {lab_pin.sym} 6900 -470 0 1 {name=l244 sig_type=std_logic lab=reset}
N 6900 -390 6900 -370 {lab=vss}
C {lab_pin.sym} 6900 -370 0 1 {name=l245 sig_type=std_logic lab=vss}
C {capa.sym} 7100 -420 0 0 {name=Cw_q_m1 value=2f m=1}
N 7100 -450 7100 -470 {lab=q_m1}
C {lab_pin.sym} 7100 -470 0 1 {name=l246 sig_type=std_logic lab=q_m1}
N 7100 -390 7100 -370 {lab=vss}
C {lab_pin.sym} 7100 -370 0 1 {name=l247 sig_type=std_logic lab=vss}
C {capa.sym} 7300 -420 0 0 {name=Cw_q_m2 value=2f m=1}
N 7300 -450 7300 -470 {lab=q_m2}
C {lab_pin.sym} 7300 -470 0 1 {name=l248 sig_type=std_logic lab=q_m2}
N 7300 -390 7300 -370 {lab=vss}
C {lab_pin.sym} 7300 -370 0 1 {name=l249 sig_type=std_logic lab=vss}
C {capa.sym} 6300 -220 0 0 {name=Cw_qb_m1 value=2f m=1}
N 6300 -250 6300 -270 {lab=qb_m1}
C {lab_pin.sym} 6300 -270 0 1 {name=l250 sig_type=std_logic lab=qb_m1}
N 6300 -190 6300 -170 {lab=vss}
C {lab_pin.sym} 6300 -170 0 1 {name=l251 sig_type=std_logic lab=vss}
C {capa.sym} 6500 -220 0 0 {name=Cw_qb_m2 value=2f m=1}
N 6500 -250 6500 -270 {lab=qb_m2}
C {lab_pin.sym} 6500 -270 0 1 {name=l252 sig_type=std_logic lab=qb_m2}
N 6500 -190 6500 -170 {lab=vss}
C {lab_pin.sym} 6500 -170 0 1 {name=l253 sig_type=std_logic lab=vss}
C {capa.sym} 6700 -220 0 0 {name=Cw_q value=2f m=1}
N 6700 -250 6700 -270 {lab=q}
C {lab_pin.sym} 6700 -270 0 1 {name=l254 sig_type=std_logic lab=q}
N 6700 -190 6700 -170 {lab=vss}
C {lab_pin.sym} 6700 -170 0 1 {name=l255 sig_type=std_logic lab=vss}
C {capa.sym} 6900 -220 0 0 {name=Cw_qb value=2f m=1}
N 6900 -250 6900 -270 {lab=qb}
C {lab_pin.sym} 6900 -270 0 1 {name=l256 sig_type=std_logic lab=qb}
N 6900 -190 6900 -170 {lab=vss}
C {lab_pin.sym} 6900 -170 0 1 {name=l257 sig_type=std_logic lab=vss}
C {capa.sym} 7100 -220 0 0 {name=Cw_q_load value=2f m=1}
N 7100 -250 7100 -270 {lab=q_load}
C {lab_pin.sym} 7100 -270 0 1 {name=l258 sig_type=std_logic lab=q_load}
N 7100 -190 7100 -170 {lab=vss}
C {lab_pin.sym} 7100 -170 0 1 {name=l259 sig_type=std_logic lab=vss}
C {capa.sym} 7300 -220 0 0 {name=Cw_open value=2f m=1}
N 7300 -250 7300 -270 {lab=open}
C {lab_pin.sym} 7300 -270 0 1 {name=l260 sig_type=std_logic lab=open}
N 7300 -190 7300 -170 {lab=vss}
C {lab_pin.sym} 7300 -170 0 1 {name=l261 sig_type=std_logic lab=vss}
C {capa.sym} 6300 -20 0 0 {name=Cw_ramp value=2f m=1}
N 6300 -50 6300 -70 {lab=ramp}
C {lab_pin.sym} 6300 -70 0 1 {name=l262 sig_type=std_logic lab=ramp}
N 6300 10 6300 30 {lab=vss}
C {lab_pin.sym} 6300 30 0 1 {name=l263 sig_type=std_logic lab=vss}
C {capa.sym} 6500 -20 0 0 {name=Cw_fdet value=2f m=1}
N 6500 -50 6500 -70 {lab=fdet}
C {lab_pin.sym} 6500 -70 0 1 {name=l264 sig_type=std_logic lab=fdet}
N 6500 10 6500 30 {lab=vss}
C {lab_pin.sym} 6500 30 0 1 {name=l265 sig_type=std_logic lab=vss}
C {capa.sym} 6700 -20 0 0 {name=Cw_fdet_b value=2f m=1}
N 6700 -50 6700 -70 {lab=fdet_b}
C {lab_pin.sym} 6700 -70 0 1 {name=l266 sig_type=std_logic lab=fdet_b}
N 6700 10 6700 30 {lab=vss}
C {lab_pin.sym} 6700 30 0 1 {name=l267 sig_type=std_logic lab=vss}

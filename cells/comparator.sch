v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -1000 -740 0 0 {name=p3 lab=clk}
C {ipin.sym} -1000 -710 0 0 {name=p4 lab=en}
C {ipin.sym} -1000 -680 0 0 {name=p5 lab=inp}
C {ipin.sym} -1000 -650 0 0 {name=p6 lab=inn}
C {opin.sym} -1000 -620 0 0 {name=p7 lab=out}
C {iopin.sym} -1000 -590 0 0 {name=p8 lab=nodep}
C {iopin.sym} -1000 -560 0 0 {name=p9 lab=noden}
T {clock gate} -640 -910 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -800 0 0 {name=MG1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -830 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -620 -800 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -580 -770 0 1 {name=l3 lab=rst}
C {lab_pin.sym} -580 -800 0 1 {name=l4 lab=vdd}
T {nand: rst falls when clk and en are both high} -450 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -650 0 0 {name=MG2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -680 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -620 -650 0 0 {name=l6 lab=en}
C {lab_pin.sym} -580 -620 0 1 {name=l7 lab=rst}
C {lab_pin.sym} -580 -650 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 -500 0 0 {name=MG3 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -530 0 1 {name=l9 lab=rst}
C {lab_pin.sym} -620 -500 0 0 {name=l10 lab=clk}
C {lab_pin.sym} -580 -470 0 1 {name=l11 lab=gate_mid}
C {lab_pin.sym} -580 -500 0 1 {name=l12 lab=vss}
T {3 um stack: rst falls in 45 ps at ss_cold into the tail gate} -450 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -350 0 0 {name=MG4 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -380 0 1 {name=l13 lab=gate_mid}
C {lab_pin.sym} -620 -350 0 0 {name=l14 lab=en}
C {lab_pin.sym} -580 -320 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -580 -350 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 -200 0 0 {name=MG5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -620 -200 0 0 {name=l18 lab=rst}
C {lab_pin.sym} -580 -170 0 1 {name=l19 lab=eval}
C {lab_pin.sym} -580 -200 0 1 {name=l20 lab=vdd}
T {eval releases the latch precharge} -450 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -50 0 0 {name=MG6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -80 0 1 {name=l21 lab=eval}
C {lab_pin.sym} -620 -50 0 0 {name=l22 lab=rst}
C {lab_pin.sym} -580 -20 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -580 -50 0 1 {name=l24 lab=vss}
T {integrating stage} 360 -910 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -800 0 0 {name=MT L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 380 -800 0 0 {name=l26 lab=rst}
C {lab_pin.sym} 420 -770 0 1 {name=l27 lab=tail_src}
C {lab_pin.sym} 420 -800 0 1 {name=l28 lab=vdd}
T {lvt 4/0.5 limits the tail current. Wider, the first stage overpowers the latch at ff_hot and the SR latch repeats the last decision.} 550 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -650 0 0 {name=M1 L=0.35 W=230 nf=23 mult=1 ad=34.8 as=34.8 pd=246.96 ps=246.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -680 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 380 -650 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 420 -620 0 1 {name=l31 lab=nodep}
C {lab_pin.sym} 420 -650 0 1 {name=l32 lab=vdd}
T {lvt 230/0.35, 23 fingers. Wells on vdd: with the wells on the tail the tail swing reached the top plates through the gate-well capacitance.} 550 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=M2 L=0.35 W=230 nf=23 mult=1 ad=34.8 as=34.8 pd=246.96 ps=246.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 380 -500 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 420 -470 0 1 {name=l35 lab=noden}
C {lab_pin.sym} 420 -500 0 1 {name=l36 lab=vdd}
T {The drains are most of the integration node, so the pair width also sets the trim step.} 550 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -350 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -380 0 1 {name=l37 lab=nodep}
C {lab_pin.sym} 380 -350 0 0 {name=l38 lab=rst}
C {lab_pin.sym} 420 -320 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 -350 0 1 {name=l40 lab=vss}
T {integration nodes reset to vss, about 100 fF each with the trim bank} 550 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l41 lab=noden}
C {lab_pin.sym} 380 -200 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 420 -170 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=l44 lab=vss}
T {tail cut and reset} 360 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MC1 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l141 lab=tail_src}
C {lab_pin.sym} 380 200 0 0 {name=l142 lab=set}
C {lab_pin.sym} 420 230 0 1 {name=l143 lab=tail_cut}
C {lab_pin.sym} 420 200 0 1 {name=l144 lab=vdd}
T {The tail current stops as soon as the latch has decided, so the drains and the tail never swing to vdd under the floating top plates.} 550 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 350 0 0 {name=MC2 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=1.16 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l145 lab=tail_cut}
C {lab_pin.sym} 380 350 0 0 {name=l146 lab=reset}
C {lab_pin.sym} 420 380 0 1 {name=l147 lab=tail}
C {lab_pin.sym} 420 350 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MTR L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l149 lab=tail}
C {lab_pin.sym} 380 500 0 0 {name=l150 lab=rst}
C {lab_pin.sym} 420 530 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 420 500 0 1 {name=l152 lab=vss}
T {The tail is held at vss in reset, so every cycle starts alike. A floating tail discharged through the pair and dragged the floating top plates down by up to 0.45 V.} 550 490 0 0 0.2 0.2 {}
T {latch stage} 1460 -910 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -800 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -830 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 -800 0 0 {name=l46 lab=eval}
C {lab_pin.sym} 1520 -770 0 1 {name=l47 lab=latp}
C {lab_pin.sym} 1520 -800 0 1 {name=l48 lab=vdd}
T {precharge to vdd} 1650 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -650 0 0 {name=MR4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -680 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1480 -650 0 0 {name=l50 lab=eval}
C {lab_pin.sym} 1520 -620 0 1 {name=l51 lab=latn}
C {lab_pin.sym} 1520 -650 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1480 -500 0 0 {name=l54 lab=latn}
C {lab_pin.sym} 1520 -470 0 1 {name=l55 lab=latp}
C {lab_pin.sym} 1520 -500 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -350 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -380 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1480 -350 0 0 {name=l58 lab=latp}
C {lab_pin.sym} 1520 -320 0 1 {name=l59 lab=latn}
C {lab_pin.sym} 1520 -350 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l61 lab=latp}
C {lab_pin.sym} 1480 -200 0 0 {name=l62 lab=latn}
C {lab_pin.sym} 1520 -170 0 1 {name=l63 lab=yp}
C {lab_pin.sym} 1520 -200 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -50 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -80 0 1 {name=l65 lab=latn}
C {lab_pin.sym} 1480 -50 0 0 {name=l66 lab=latp}
C {lab_pin.sym} 1520 -20 0 1 {name=l67 lab=yn}
C {lab_pin.sym} 1520 -50 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l69 lab=yp}
C {lab_pin.sym} 1480 100 0 0 {name=l70 lab=nodep}
C {lab_pin.sym} 1520 130 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l72 lab=vss}
T {lvt inputs fire the latch while 0.2 V or more is left across the pair} 1650 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 250 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l73 lab=yn}
C {lab_pin.sym} 1480 250 0 0 {name=l74 lab=noden}
C {lab_pin.sym} 1520 280 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1520 250 0 1 {name=l76 lab=vss}
T {SR latch and output} 2660 -910 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -800 0 0 {name=MB1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -830 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2680 -800 0 0 {name=l78 lab=latn}
C {lab_pin.sym} 2720 -770 0 1 {name=l79 lab=set}
C {lab_pin.sym} 2720 -800 0 1 {name=l80 lab=vdd}
T {inverters keep the latch state off latp and latn: a NAND latch on them gave 1.4 mV of state-dependent offset} 2850 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -650 0 0 {name=MB2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -680 0 1 {name=l81 lab=set}
C {lab_pin.sym} 2680 -650 0 0 {name=l82 lab=latn}
C {lab_pin.sym} 2720 -620 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2720 -650 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -500 0 0 {name=MB3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -530 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2680 -500 0 0 {name=l86 lab=latp}
C {lab_pin.sym} 2720 -470 0 1 {name=l87 lab=reset}
C {lab_pin.sym} 2720 -500 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -350 0 0 {name=MB4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -380 0 1 {name=l89 lab=reset}
C {lab_pin.sym} 2680 -350 0 0 {name=l90 lab=latp}
C {lab_pin.sym} 2720 -320 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2720 -350 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2680 -200 0 0 {name=l94 lab=reset}
C {lab_pin.sym} 2720 -170 0 1 {name=l95 lab=q_mid}
C {lab_pin.sym} 2720 -200 0 1 {name=l96 lab=vdd}
T {NOR latch holds the decision through the reset phase} 2850 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -50 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -80 0 1 {name=l97 lab=q_mid}
C {lab_pin.sym} 2680 -50 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 2720 -20 0 1 {name=l99 lab=q}
C {lab_pin.sym} 2720 -50 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=MS3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=l101 lab=q}
C {lab_pin.sym} 2680 100 0 0 {name=l102 lab=reset}
C {lab_pin.sym} 2720 130 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2720 100 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 250 0 0 {name=MS4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 220 0 1 {name=l105 lab=q}
C {lab_pin.sym} 2680 250 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 2720 280 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2720 250 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -800 0 0 {name=MS5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -830 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 3880 -800 0 0 {name=l110 lab=set}
C {lab_pin.sym} 3920 -770 0 1 {name=l111 lab=qb_mid}
C {lab_pin.sym} 3920 -800 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -650 0 0 {name=MS6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -680 0 1 {name=l113 lab=qb_mid}
C {lab_pin.sym} 3880 -650 0 0 {name=l114 lab=q}
C {lab_pin.sym} 3920 -620 0 1 {name=l115 lab=qb}
C {lab_pin.sym} 3920 -650 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -500 0 0 {name=MS7 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -530 0 1 {name=l117 lab=qb}
C {lab_pin.sym} 3880 -500 0 0 {name=l118 lab=set}
C {lab_pin.sym} 3920 -470 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3920 -500 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -350 0 0 {name=MS8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -380 0 1 {name=l121 lab=qb}
C {lab_pin.sym} 3880 -350 0 0 {name=l122 lab=q}
C {lab_pin.sym} 3920 -320 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3920 -350 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -200 0 0 {name=MO1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -230 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 3880 -200 0 0 {name=l126 lab=qb}
C {lab_pin.sym} 3920 -170 0 1 {name=l127 lab=out}
C {lab_pin.sym} 3920 -200 0 1 {name=l128 lab=vdd}
T {drives the controller input} 4050 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -50 0 0 {name=MO2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -80 0 1 {name=l129 lab=out}
C {lab_pin.sym} 3880 -50 0 0 {name=l130 lab=qb}
C {lab_pin.sym} 3920 -20 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 3920 -50 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 100 0 0 {name=MO3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 70 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 3880 100 0 0 {name=l134 lab=q}
C {lab_pin.sym} 3920 130 0 1 {name=l135 lab=q_load}
C {lab_pin.sym} 3920 100 0 1 {name=l136 lab=vdd}
T {twin load on q} 4050 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 250 0 0 {name=MO4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 220 0 1 {name=l137 lab=q_load}
C {lab_pin.sym} 3880 250 0 0 {name=l138 lab=q}
C {lab_pin.sym} 3920 280 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 3920 250 0 1 {name=l140 lab=vss}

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
T {integrating stage} 460 -910 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -800 0 0 {name=MT L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -830 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 480 -800 0 0 {name=l26 lab=rst}
C {lab_pin.sym} 520 -770 0 1 {name=l27 lab=tail_src}
C {lab_pin.sym} 520 -800 0 1 {name=l28 lab=vdd}
T {lvt 10/0.5 limits the tail current. Its spread over the corners sets the spread of the trim step.} 650 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -650 0 0 {name=M1 L=0.35 W=230 nf=23 mult=1 ad=34.8 as=34.8 pd=246.96 ps=246.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -680 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 480 -650 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 520 -620 0 1 {name=l31 lab=nodep}
C {lab_pin.sym} 520 -650 0 1 {name=l32 lab=vdd}
T {lvt 230/0.35, 23 fingers. Wells on vdd: with the wells on the tail the tail swing reached the top plates through the gate-well capacitance.} 650 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -500 0 0 {name=M2 L=0.35 W=230 nf=23 mult=1 ad=34.8 as=34.8 pd=246.96 ps=246.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 480 -500 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 520 -470 0 1 {name=l35 lab=noden}
C {lab_pin.sym} 520 -500 0 1 {name=l36 lab=vdd}
T {The trim bank is about half of each integration node and the drains most of the rest, so the pair width also sets the trim step.} 650 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -350 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -380 0 1 {name=l37 lab=nodep}
C {lab_pin.sym} 480 -350 0 0 {name=l38 lab=rst}
C {lab_pin.sym} 520 -320 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 520 -350 0 1 {name=l40 lab=vss}
T {integration nodes reset to vss} 650 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l41 lab=noden}
C {lab_pin.sym} 480 -200 0 0 {name=l42 lab=rst}
C {lab_pin.sym} 520 -170 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 -200 0 1 {name=l44 lab=vss}
T {tail cut and preset} 1560 -910 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -800 0 0 {name=MC1 L=0.15 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=l45 lab=tail_src}
C {lab_pin.sym} 1580 -800 0 0 {name=l46 lab=set}
C {lab_pin.sym} 1620 -770 0 1 {name=l47 lab=tail_cut}
C {lab_pin.sym} 1620 -800 0 1 {name=l48 lab=vdd}
T {The tail current stops as soon as the latch has decided, so the drains and the tail never swing to vdd under the floating top plates. 12 um each: at 8 um these two limited the tail current more than MT did.} 1750 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -650 0 0 {name=MC2 L=0.15 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -680 0 1 {name=l49 lab=tail_cut}
C {lab_pin.sym} 1580 -650 0 0 {name=l50 lab=reset}
C {lab_pin.sym} 1620 -620 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1620 -650 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=MTR L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 1580 -500 0 0 {name=l54 lab=rst}
C {lab_pin.sym} 1620 -470 0 1 {name=l55 lab=tail_pre}
C {lab_pin.sym} 1620 -500 0 1 {name=l56 lab=vss}
T {Tail preset: in reset the tail falls through the diode to about one nfet threshold (0.9 V at ss_cold, 0.6 V at ff_hot), 0.3 V below where the pair conducts, so each evaluation starts there and not at vss.} 1750 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -350 0 0 {name=MTS L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -380 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 1580 -350 0 0 {name=l58 lab=set}
C {lab_pin.sym} 1620 -320 0 1 {name=l59 lab=tail_pre}
C {lab_pin.sym} 1620 -350 0 1 {name=l60 lab=vss}
T {set and reset also drop the tail to the preset once the latch has decided, so the pair leaves inversion before the drains reset and gives its channel charge back to the top plates.} 1750 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MTQ L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 1580 -200 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 1620 -170 0 1 {name=l63 lab=tail_pre}
C {lab_pin.sym} 1620 -200 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -50 0 0 {name=MTD L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -80 0 1 {name=l65 lab=tail_pre}
C {lab_pin.sym} 1580 -50 0 0 {name=l66 lab=tail_pre}
C {lab_pin.sym} 1620 -20 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1620 -50 0 1 {name=l68 lab=vss}
T {latch stage} 2660 -910 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -800 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -830 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2680 -800 0 0 {name=l70 lab=eval}
C {lab_pin.sym} 2720 -770 0 1 {name=l71 lab=latp}
C {lab_pin.sym} 2720 -800 0 1 {name=l72 lab=vdd}
T {precharge to vdd} 2850 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -650 0 0 {name=MR4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -680 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2680 -650 0 0 {name=l74 lab=eval}
C {lab_pin.sym} 2720 -620 0 1 {name=l75 lab=latn}
C {lab_pin.sym} 2720 -650 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -500 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -530 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2680 -500 0 0 {name=l78 lab=latn}
C {lab_pin.sym} 2720 -470 0 1 {name=l79 lab=latp}
C {lab_pin.sym} 2720 -500 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -350 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -380 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2680 -350 0 0 {name=l82 lab=latp}
C {lab_pin.sym} 2720 -320 0 1 {name=l83 lab=latn}
C {lab_pin.sym} 2720 -350 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -200 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l85 lab=latp}
C {lab_pin.sym} 2680 -200 0 0 {name=l86 lab=latn}
C {lab_pin.sym} 2720 -170 0 1 {name=l87 lab=yp}
C {lab_pin.sym} 2720 -200 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -50 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -80 0 1 {name=l89 lab=latn}
C {lab_pin.sym} 2680 -50 0 0 {name=l90 lab=latp}
C {lab_pin.sym} 2720 -20 0 1 {name=l91 lab=yn}
C {lab_pin.sym} 2720 -50 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 100 0 0 {name=M3 L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=l93 lab=yp}
C {lab_pin.sym} 2680 100 0 0 {name=l94 lab=nodep}
C {lab_pin.sym} 2720 130 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2720 100 0 1 {name=l96 lab=vss}
T {lvt 16/0.15: the latch fires at lower drain voltages, so sooner, and the trim step spreads less over the corners. With 2 um the drains reached 0.75 V at ss_cold first.} 2850 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 250 0 0 {name=M4 L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 220 0 1 {name=l97 lab=yn}
C {lab_pin.sym} 2680 250 0 0 {name=l98 lab=noden}
C {lab_pin.sym} 2720 280 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2720 250 0 1 {name=l100 lab=vss}
T {SR latch and output} 3760 -910 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -800 0 0 {name=MB1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -830 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 3780 -800 0 0 {name=l102 lab=latn}
C {lab_pin.sym} 3820 -770 0 1 {name=l103 lab=set}
C {lab_pin.sym} 3820 -800 0 1 {name=l104 lab=vdd}
T {Inverters keep the latch state off latp and latn: a NAND latch on them gave 1.4 mV of state-dependent offset. The 1.5 um NMOS lowers their threshold, so set and reset move only once latp and latn have split (with 0.5 um, 60 uV of hysteresis at ff_hot).} 3950 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -650 0 0 {name=MB2 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -680 0 1 {name=l105 lab=set}
C {lab_pin.sym} 3780 -650 0 0 {name=l106 lab=latn}
C {lab_pin.sym} 3820 -620 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 3820 -650 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -500 0 0 {name=MB3 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -530 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 3780 -500 0 0 {name=l110 lab=latp}
C {lab_pin.sym} 3820 -470 0 1 {name=l111 lab=reset}
C {lab_pin.sym} 3820 -500 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -350 0 0 {name=MB4 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -380 0 1 {name=l113 lab=reset}
C {lab_pin.sym} 3780 -350 0 0 {name=l114 lab=latp}
C {lab_pin.sym} 3820 -320 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 3820 -350 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -200 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 3780 -200 0 0 {name=l118 lab=reset}
C {lab_pin.sym} 3820 -170 0 1 {name=l119 lab=q_mid}
C {lab_pin.sym} 3820 -200 0 1 {name=l120 lab=vdd}
T {NOR latch holds the decision through the reset phase} 3950 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -50 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -80 0 1 {name=l121 lab=q_mid}
C {lab_pin.sym} 3780 -50 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 3820 -20 0 1 {name=l123 lab=q}
C {lab_pin.sym} 3820 -50 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 100 0 0 {name=MS3 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 70 0 1 {name=l125 lab=q}
C {lab_pin.sym} 3780 100 0 0 {name=l126 lab=reset}
C {lab_pin.sym} 3820 130 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3820 100 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 250 0 0 {name=MS4 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 220 0 1 {name=l129 lab=q}
C {lab_pin.sym} 3780 250 0 0 {name=l130 lab=qb}
C {lab_pin.sym} 3820 280 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 3820 250 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 400 0 0 {name=MS5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 370 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 3780 400 0 0 {name=l134 lab=set}
C {lab_pin.sym} 3820 430 0 1 {name=l135 lab=qb_mid}
C {lab_pin.sym} 3820 400 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3800 550 0 0 {name=MS6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 520 0 1 {name=l137 lab=qb_mid}
C {lab_pin.sym} 3780 550 0 0 {name=l138 lab=q}
C {lab_pin.sym} 3820 580 0 1 {name=l139 lab=qb}
C {lab_pin.sym} 3820 550 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 700 0 0 {name=MS7 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 670 0 1 {name=l141 lab=qb}
C {lab_pin.sym} 3780 700 0 0 {name=l142 lab=set}
C {lab_pin.sym} 3820 730 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 3820 700 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 850 0 0 {name=MS8 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 820 0 1 {name=l145 lab=qb}
C {lab_pin.sym} 3780 850 0 0 {name=l146 lab=q}
C {lab_pin.sym} 3820 880 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 3820 850 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 1000 0 0 {name=MO1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 970 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 3780 1000 0 0 {name=l150 lab=reset}
C {lab_pin.sym} 3820 1030 0 1 {name=l151 lab=out_mid}
C {lab_pin.sym} 3820 1000 0 1 {name=l152 lab=vdd}
T {out = nor(reset, qb), a copy of q that drives the controller input. reset pulls out low directly, one gate sooner than through q and qb.} 3950 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 1150 0 0 {name=MO2 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 1120 0 1 {name=l153 lab=out_mid}
C {lab_pin.sym} 3780 1150 0 0 {name=l154 lab=qb}
C {lab_pin.sym} 3820 1180 0 1 {name=l155 lab=out}
C {lab_pin.sym} 3820 1150 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1300 0 0 {name=MO3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 1270 0 1 {name=l157 lab=out}
C {lab_pin.sym} 3780 1300 0 0 {name=l158 lab=reset}
C {lab_pin.sym} 3820 1330 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3820 1300 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1450 0 0 {name=MO4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 1420 0 1 {name=l161 lab=out}
C {lab_pin.sym} 3780 1450 0 0 {name=l162 lab=qb}
C {lab_pin.sym} 3820 1480 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 3820 1450 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 1600 0 0 {name=MO5 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 1570 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 3780 1600 0 0 {name=l166 lab=set}
C {lab_pin.sym} 3820 1630 0 1 {name=l167 lab=twin_mid}
C {lab_pin.sym} 3820 1600 0 1 {name=l168 lab=vdd}
T {twin of the output gate: set and q see the loads of reset and qb} 3950 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 1750 0 0 {name=MO6 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 1720 0 1 {name=l169 lab=twin_mid}
C {lab_pin.sym} 3780 1750 0 0 {name=l170 lab=q}
C {lab_pin.sym} 3820 1780 0 1 {name=l171 lab=twin}
C {lab_pin.sym} 3820 1750 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1900 0 0 {name=MO7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 1870 0 1 {name=l173 lab=twin}
C {lab_pin.sym} 3780 1900 0 0 {name=l174 lab=set}
C {lab_pin.sym} 3820 1930 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3820 1900 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 2050 0 0 {name=MO8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 2020 0 1 {name=l177 lab=twin}
C {lab_pin.sym} 3780 2050 0 0 {name=l178 lab=q}
C {lab_pin.sym} 3820 2080 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 3820 2050 0 1 {name=l180 lab=vss}
T {wire loads: 2 fF a net, 5 fF above eight device terminals} 4860 -910 0 0 0.4 0.4 {}
C {capa.sym} 4900 -820 0 0 {name=Cw_eval value=2f m=1}
C {lab_pin.sym} 4900 -850 0 1 {name=l181 lab=eval}
C {lab_pin.sym} 4900 -790 0 1 {name=l182 lab=vss}
C {capa.sym} 5100 -820 0 0 {name=Cw_gate_mid value=2f m=1}
C {lab_pin.sym} 5100 -850 0 1 {name=l183 lab=gate_mid}
C {lab_pin.sym} 5100 -790 0 1 {name=l184 lab=vss}
C {capa.sym} 5300 -820 0 0 {name=Cw_latn value=2f m=1}
C {lab_pin.sym} 5300 -850 0 1 {name=l185 lab=latn}
C {lab_pin.sym} 5300 -790 0 1 {name=l186 lab=vss}
C {capa.sym} 5500 -820 0 0 {name=Cw_latp value=2f m=1}
C {lab_pin.sym} 5500 -850 0 1 {name=l187 lab=latp}
C {lab_pin.sym} 5500 -790 0 1 {name=l188 lab=vss}
C {capa.sym} 5700 -820 0 0 {name=Cw_out_mid value=2f m=1}
C {lab_pin.sym} 5700 -850 0 1 {name=l189 lab=out_mid}
C {lab_pin.sym} 5700 -790 0 1 {name=l190 lab=vss}
C {capa.sym} 5900 -820 0 0 {name=Cw_q value=2f m=1}
C {lab_pin.sym} 5900 -850 0 1 {name=l191 lab=q}
C {lab_pin.sym} 5900 -790 0 1 {name=l192 lab=vss}
C {capa.sym} 4900 -620 0 0 {name=Cw_q_mid value=2f m=1}
C {lab_pin.sym} 4900 -650 0 1 {name=l193 lab=q_mid}
C {lab_pin.sym} 4900 -590 0 1 {name=l194 lab=vss}
C {capa.sym} 5100 -620 0 0 {name=Cw_qb value=2f m=1}
C {lab_pin.sym} 5100 -650 0 1 {name=l195 lab=qb}
C {lab_pin.sym} 5100 -590 0 1 {name=l196 lab=vss}
C {capa.sym} 5300 -620 0 0 {name=Cw_qb_mid value=2f m=1}
C {lab_pin.sym} 5300 -650 0 1 {name=l197 lab=qb_mid}
C {lab_pin.sym} 5300 -590 0 1 {name=l198 lab=vss}
C {capa.sym} 5500 -620 0 0 {name=Cw_reset value=2f m=1}
C {lab_pin.sym} 5500 -650 0 1 {name=l199 lab=reset}
C {lab_pin.sym} 5500 -590 0 1 {name=l200 lab=vss}
C {capa.sym} 5700 -620 0 0 {name=Cw_rst value=5f m=1}
C {lab_pin.sym} 5700 -650 0 1 {name=l201 lab=rst}
C {lab_pin.sym} 5700 -590 0 1 {name=l202 lab=vss}
C {capa.sym} 5900 -620 0 0 {name=Cw_set value=2f m=1}
C {lab_pin.sym} 5900 -650 0 1 {name=l203 lab=set}
C {lab_pin.sym} 5900 -590 0 1 {name=l204 lab=vss}
C {capa.sym} 4900 -420 0 0 {name=Cw_tail value=2f m=1}
C {lab_pin.sym} 4900 -450 0 1 {name=l205 lab=tail}
C {lab_pin.sym} 4900 -390 0 1 {name=l206 lab=vss}
C {capa.sym} 5100 -420 0 0 {name=Cw_tail_cut value=2f m=1}
C {lab_pin.sym} 5100 -450 0 1 {name=l207 lab=tail_cut}
C {lab_pin.sym} 5100 -390 0 1 {name=l208 lab=vss}
C {capa.sym} 5300 -420 0 0 {name=Cw_tail_pre value=2f m=1}
C {lab_pin.sym} 5300 -450 0 1 {name=l209 lab=tail_pre}
C {lab_pin.sym} 5300 -390 0 1 {name=l210 lab=vss}
C {capa.sym} 5500 -420 0 0 {name=Cw_tail_src value=2f m=1}
C {lab_pin.sym} 5500 -450 0 1 {name=l211 lab=tail_src}
C {lab_pin.sym} 5500 -390 0 1 {name=l212 lab=vss}
C {capa.sym} 5700 -420 0 0 {name=Cw_twin value=2f m=1}
C {lab_pin.sym} 5700 -450 0 1 {name=l213 lab=twin}
C {lab_pin.sym} 5700 -390 0 1 {name=l214 lab=vss}
C {capa.sym} 5900 -420 0 0 {name=Cw_twin_mid value=2f m=1}
C {lab_pin.sym} 5900 -450 0 1 {name=l215 lab=twin_mid}
C {lab_pin.sym} 5900 -390 0 1 {name=l216 lab=vss}
C {capa.sym} 4900 -220 0 0 {name=Cw_yn value=2f m=1}
C {lab_pin.sym} 4900 -250 0 1 {name=l217 lab=yn}
C {lab_pin.sym} 4900 -190 0 1 {name=l218 lab=vss}
C {capa.sym} 5100 -220 0 0 {name=Cw_yp value=2f m=1}
C {lab_pin.sym} 5100 -250 0 1 {name=l219 lab=yp}
C {lab_pin.sym} 5100 -190 0 1 {name=l220 lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -360 -440 0 0 {name=p1 lab=inp}
C {ipin.sym} -360 -410 0 0 {name=p2 lab=inn}
C {ipin.sym} -360 -380 0 0 {name=p3 lab=clk}
C {opin.sym} -280 -350 0 0 {name=p4 lab=out}
C {ipin.sym} -360 -320 0 0 {name=p5 lab=nbias}
C {iopin.sym} -360 -290 0 0 {name=p6 lab=vdda}
C {iopin.sym} -360 -260 0 0 {name=p7 lab=vss}

T {PREAMPLIFIER LOADS} -40 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=M3 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l1 lab=pre_n1}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -220 0 1 {name=l3 lab=pre_n}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -250 0 0 {name=M4 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -280 0 1 {name=l5 lab=pre_n2}
C {lab_pin.sym} 200 -250 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 240 -220 0 1 {name=l7 lab=pre_n1}
C {lab_pin.sym} 240 -250 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -250 0 0 {name=M5 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -280 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 420 -250 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 460 -220 0 1 {name=l11 lab=pre_n2}
C {lab_pin.sym} 460 -250 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -250 0 0 {name=M6 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -280 0 1 {name=l13 lab=pre_p1}
C {lab_pin.sym} 640 -250 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 680 -220 0 1 {name=l15 lab=pre_p}
C {lab_pin.sym} 680 -250 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -250 0 0 {name=M7 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -280 0 1 {name=l17 lab=pre_p2}
C {lab_pin.sym} 860 -250 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 900 -220 0 1 {name=l19 lab=pre_p1}
C {lab_pin.sym} 900 -250 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -250 0 0 {name=M8 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1080 -250 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1120 -220 0 1 {name=l23 lab=pre_p2}
C {lab_pin.sym} 1120 -250 0 1 {name=l24 lab=vdda}
T {LVT with the gate on vss stays in deep triode at every corner. Three in series give about 0.6 MOhm and a gain near 7 at tt.} -40 -170 0 0 0.2 0.2 {}

T {PREAMPLIFIER} -40 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M1 W=5.6 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l25 lab=tail}
C {lab_pin.sym} -20 50 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 20 80 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l28 lab=vss}
T {about 0.78 uA from the W=1 L=4 reference, within the 1.5 uW budget} -60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 50 0 0 {name=M2 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 20 0 1 {name=l29 lab=pre_n}
C {lab_pin.sym} 200 50 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 240 80 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 240 50 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 50 0 0 {name=M9 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 20 0 1 {name=l33 lab=pre_p}
C {lab_pin.sym} 420 50 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 460 80 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 460 50 0 1 {name=l36 lab=vss}
T {weak inversion at 0.4 uA, gm/Id near 28, small Cgd for low kickback} 160 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 50 0 0 {name=C1 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 20 0 0 {name=l37 lab=pre_n}
C {lab_pin.sym} 700 80 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 50 0 0 {name=C2 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 20 0 0 {name=l39 lab=pre_p}
C {lab_pin.sym} 860 80 0 0 {name=l40 lab=vss}
T {14 fF on each output sets the noise bandwidth} 660 110 0 0 0.2 0.2 {}

T {CLOCK INVERTER} -40 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l41 lab=clkb}
C {lab_pin.sym} -20 300 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 20 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 300 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 270 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 200 300 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 240 330 0 1 {name=l47 lab=clkb}
C {lab_pin.sym} 240 300 0 1 {name=l48 lab=vdda}
T {minimum, drives five gates} -40 360 0 0 0.2 0.2 {}

T {REGENERATIVE LATCH} 400 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 300 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 270 0 1 {name=l49 lab=latch_tail}
C {lab_pin.sym} 420 300 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 460 330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 460 300 0 1 {name=l52 lab=vss}
T {long tail slows the evaluation to about 1 ns} 400 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 300 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 270 0 1 {name=l53 lab=xn}
C {lab_pin.sym} 640 300 0 0 {name=l54 lab=pre_p}
C {lab_pin.sym} 680 330 0 1 {name=l55 lab=latch_tail}
C {lab_pin.sym} 680 300 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 300 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l57 lab=xp}
C {lab_pin.sym} 860 300 0 0 {name=l58 lab=pre_n}
C {lab_pin.sym} 900 330 0 1 {name=l59 lab=latch_tail}
C {lab_pin.sym} 900 300 0 1 {name=l60 lab=vss}
T {small gate load on the preamplifier outputs} 620 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l61 lab=dn}
C {lab_pin.sym} -20 500 0 0 {name=l62 lab=dp}
C {lab_pin.sym} 20 530 0 1 {name=l63 lab=xn}
C {lab_pin.sym} 20 500 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 500 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 470 0 1 {name=l65 lab=dp}
C {lab_pin.sym} 200 500 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 240 530 0 1 {name=l67 lab=xp}
C {lab_pin.sym} 240 500 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 500 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 420 500 0 0 {name=l70 lab=dp}
C {lab_pin.sym} 460 530 0 1 {name=l71 lab=dn}
C {lab_pin.sym} 460 500 0 1 {name=l72 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 660 500 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 470 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} 640 500 0 0 {name=l74 lab=dn}
C {lab_pin.sym} 680 530 0 1 {name=l75 lab=dp}
C {lab_pin.sym} 680 500 0 1 {name=l76 lab=vdda}
T {cross-coupled pair, minimum} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 500 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 860 500 0 0 {name=l78 lab=clkb}
C {lab_pin.sym} 900 530 0 1 {name=l79 lab=dn}
C {lab_pin.sym} 900 500 0 1 {name=l80 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1100 500 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 1080 500 0 0 {name=l82 lab=clkb}
C {lab_pin.sym} 1120 530 0 1 {name=l83 lab=dp}
C {lab_pin.sym} 1120 500 0 1 {name=l84 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1320 500 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 470 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 1300 500 0 0 {name=l86 lab=clkb}
C {lab_pin.sym} 1340 530 0 1 {name=l87 lab=xn}
C {lab_pin.sym} 1340 500 0 1 {name=l88 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1540 500 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 470 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 1520 500 0 0 {name=l90 lab=clkb}
C {lab_pin.sym} 1560 530 0 1 {name=l91 lab=xp}
C {lab_pin.sym} 1560 500 0 1 {name=l92 lab=vdda}
T {reset while clk is high, minimum} 840 570 0 0 0.2 0.2 {}

T {OUTPUT LATCH} -40 650 0 0 0.3 0.3 {}
T {Equal inverter loads on dn and dp. The latch state must not load them unequally, or it adds hysteresis.} -40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l93 lab=set}
C {lab_pin.sym} -20 780 0 0 {name=l94 lab=dn}
C {lab_pin.sym} 20 810 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 780 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 750 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} 200 780 0 0 {name=l98 lab=dn}
C {lab_pin.sym} 240 810 0 1 {name=l99 lab=set}
C {lab_pin.sym} 240 780 0 1 {name=l100 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 440 780 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 750 0 1 {name=l101 lab=reset}
C {lab_pin.sym} 420 780 0 0 {name=l102 lab=dp}
C {lab_pin.sym} 460 810 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 460 780 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 780 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 750 0 1 {name=l105 lab=vdda}
C {lab_pin.sym} 640 780 0 0 {name=l106 lab=dp}
C {lab_pin.sym} 680 810 0 1 {name=l107 lab=reset}
C {lab_pin.sym} 680 780 0 1 {name=l108 lab=vdda}
T {minimum inverters} -40 840 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l109 lab=out}
C {lab_pin.sym} -20 980 0 0 {name=l110 lab=reset}
C {lab_pin.sym} 20 1010 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 980 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 980 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 950 0 1 {name=l113 lab=out}
C {lab_pin.sym} 200 980 0 0 {name=l114 lab=outb}
C {lab_pin.sym} 240 1010 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 240 980 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 980 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 950 0 1 {name=l117 lab=vdda}
C {lab_pin.sym} 420 980 0 0 {name=l118 lab=reset}
C {lab_pin.sym} 460 1010 0 1 {name=l119 lab=out_stack}
C {lab_pin.sym} 460 980 0 1 {name=l120 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 660 980 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 950 0 1 {name=l121 lab=out_stack}
C {lab_pin.sym} 640 980 0 0 {name=l122 lab=outb}
C {lab_pin.sym} 680 1010 0 1 {name=l123 lab=out}
C {lab_pin.sym} 680 980 0 1 {name=l124 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 880 980 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 950 0 1 {name=l125 lab=outb}
C {lab_pin.sym} 860 980 0 0 {name=l126 lab=set}
C {lab_pin.sym} 900 1010 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 900 980 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 980 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 950 0 1 {name=l129 lab=outb}
C {lab_pin.sym} 1080 980 0 0 {name=l130 lab=out}
C {lab_pin.sym} 1120 1010 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1120 980 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 980 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 950 0 1 {name=l133 lab=vdda}
C {lab_pin.sym} 1300 980 0 0 {name=l134 lab=set}
C {lab_pin.sym} 1340 1010 0 1 {name=l135 lab=outb_stack}
C {lab_pin.sym} 1340 980 0 1 {name=l136 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1540 980 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 950 0 1 {name=l137 lab=outb_stack}
C {lab_pin.sym} 1520 980 0 0 {name=l138 lab=out}
C {lab_pin.sym} 1560 1010 0 1 {name=l139 lab=outb}
C {lab_pin.sym} 1560 980 0 1 {name=l140 lab=vdda}
T {NOR latch, stacked PMOS twice the width} -40 1040 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -100 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vmid}
C {ipin.sym} -400 40 0 0 {name=p2 lab=nbias}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdda}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}

T {MIDPOINT DIVIDER} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=center}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=upper1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=M21 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=upper1}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=center}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=upper2}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=M25 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=upper2}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=center}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=upper3}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=M26 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=upper3}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=center}
C {lab_pin.sym} 20 510 0 0 {name=l15 lab=upper4}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=M27 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 lab=upper4}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=center}
C {lab_pin.sym} 20 670 0 0 {name=l19 lab=upper5}
C {lab_pin.sym} 20 640 0 0 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M28 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=upper5}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=center}
C {lab_pin.sym} 20 830 0 0 {name=l23 lab=upper6}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=M29 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l25 lab=upper6}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=center}
C {lab_pin.sym} 20 990 0 0 {name=l27 lab=upper7}
C {lab_pin.sym} 20 960 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=M30 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l29 lab=upper7}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=center}
C {lab_pin.sym} 20 1150 0 0 {name=l31 lab=upper8}
C {lab_pin.sym} 20 1120 0 0 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1280 0 0 {name=M31 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l33 lab=upper8}
C {lab_pin.sym} -20 1280 0 0 {name=l34 lab=center}
C {lab_pin.sym} 20 1310 0 0 {name=l35 lab=upper9}
C {lab_pin.sym} 20 1280 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=M32 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l37 lab=upper9}
C {lab_pin.sym} -20 1440 0 0 {name=l38 lab=center}
C {lab_pin.sym} 20 1470 0 0 {name=l39 lab=upper10}
C {lab_pin.sym} 20 1440 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M45 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l41 lab=upper10}
C {lab_pin.sym} -20 1600 0 0 {name=l42 lab=center}
C {lab_pin.sym} 20 1630 0 0 {name=l43 lab=center}
C {lab_pin.sym} 20 1600 0 0 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=M2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l45 lab=center}
C {lab_pin.sym} 220 0 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 260 30 0 0 {name=l47 lab=lower1}
C {lab_pin.sym} 260 0 0 0 {name=l48 lab=center}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 160 0 0 {name=M22 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 130 0 0 {name=l49 lab=lower1}
C {lab_pin.sym} 220 160 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 260 190 0 0 {name=l51 lab=lower2}
C {lab_pin.sym} 260 160 0 0 {name=l52 lab=center}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 320 0 0 {name=M33 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 290 0 0 {name=l53 lab=lower2}
C {lab_pin.sym} 220 320 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 260 350 0 0 {name=l55 lab=lower3}
C {lab_pin.sym} 260 320 0 0 {name=l56 lab=center}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 480 0 0 {name=M34 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 450 0 0 {name=l57 lab=lower3}
C {lab_pin.sym} 220 480 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 260 510 0 0 {name=l59 lab=lower4}
C {lab_pin.sym} 260 480 0 0 {name=l60 lab=center}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 640 0 0 {name=M35 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 610 0 0 {name=l61 lab=lower4}
C {lab_pin.sym} 220 640 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 260 670 0 0 {name=l63 lab=lower5}
C {lab_pin.sym} 260 640 0 0 {name=l64 lab=center}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 800 0 0 {name=M36 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l65 lab=lower5}
C {lab_pin.sym} 220 800 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 260 830 0 0 {name=l67 lab=lower6}
C {lab_pin.sym} 260 800 0 0 {name=l68 lab=center}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 960 0 0 {name=M37 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 930 0 0 {name=l69 lab=lower6}
C {lab_pin.sym} 220 960 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 260 990 0 0 {name=l71 lab=lower7}
C {lab_pin.sym} 260 960 0 0 {name=l72 lab=center}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1120 0 0 {name=M38 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 1090 0 0 {name=l73 lab=lower7}
C {lab_pin.sym} 220 1120 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 260 1150 0 0 {name=l75 lab=lower8}
C {lab_pin.sym} 260 1120 0 0 {name=l76 lab=center}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1280 0 0 {name=M39 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 1250 0 0 {name=l77 lab=lower8}
C {lab_pin.sym} 220 1280 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 260 1310 0 0 {name=l79 lab=lower9}
C {lab_pin.sym} 260 1280 0 0 {name=l80 lab=center}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1440 0 0 {name=M40 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 1410 0 0 {name=l81 lab=lower9}
C {lab_pin.sym} 220 1440 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 260 1470 0 0 {name=l83 lab=lower10}
C {lab_pin.sym} 260 1440 0 0 {name=l84 lab=center}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1600 0 0 {name=M46 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 1570 0 0 {name=l85 lab=lower10}
C {lab_pin.sym} 220 1600 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 260 1630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 260 1600 0 0 {name=l88 lab=center}
T {Two equal halves, each in its own well tied to its top, put center at vdda/2.
Eleven LVT devices of 0.42/8 in series per half draw 4.1 nA at ss_cold, 20 nA at tt and 48 nA at ff_hot.
A standard-Vt divider drew 0.2 nA at ss_cold, too little to hold center against the shifter currents.} -40 1760 0 0 0.2 0.2 {}

T {BIAS MIRROR} 600 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=0.84 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l89 lab=pbias}
C {lab_pin.sym} 580 0 0 0 {name=l90 lab=nbias}
C {lab_pin.sym} 620 30 0 0 {name=l91 lab=ref1}
C {lab_pin.sym} 620 0 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M4 W=0.84 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l93 lab=ref1}
C {lab_pin.sym} 580 160 0 0 {name=l94 lab=nbias}
C {lab_pin.sym} 620 190 0 0 {name=l95 lab=ref2}
C {lab_pin.sym} 620 160 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=M41 W=0.84 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l97 lab=ref2}
C {lab_pin.sym} 580 320 0 0 {name=l98 lab=nbias}
C {lab_pin.sym} 620 350 0 0 {name=l99 lab=ref3}
C {lab_pin.sym} 620 320 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=M42 W=0.84 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l101 lab=ref3}
C {lab_pin.sym} 580 480 0 0 {name=l102 lab=nbias}
C {lab_pin.sym} 620 510 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 620 480 0 0 {name=l104 lab=vss}
T {four of 0.84/8 for about 13 nA,
large so that M6 and the sink
stack match within a few percent} 560 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M5 W=1.68 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l105 lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l106 lab=pbias}
C {lab_pin.sym} 920 30 0 0 {name=l107 lab=pbias}
C {lab_pin.sym} 920 0 0 0 {name=l108 lab=vdda}
T {mirror input, W/L of 0.42/4
at 16 times the area} 860 50 0 0 0.2 0.2 {}

T {LEVEL SHIFTERS} 1200 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6 W=1.68 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l109 lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l110 lab=pbias}
C {lab_pin.sym} 1220 30 0 0 {name=l111 lab=gate_n}
C {lab_pin.sym} 1220 0 0 0 {name=l112 lab=vdda}
T {same as M5} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 160 0 0 {name=M7 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l113 lab=gate_n}
C {lab_pin.sym} 1180 160 0 0 {name=l114 lab=gate_n}
C {lab_pin.sym} 1220 190 0 0 {name=l115 lab=center}
C {lab_pin.sym} 1220 160 0 0 {name=l116 lab=vss}
T {replica of M11} 1160 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 320 0 0 {name=M8 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l117 lab=center}
C {lab_pin.sym} 1180 320 0 0 {name=l118 lab=gate_p}
C {lab_pin.sym} 1220 350 0 0 {name=l119 lab=gate_p}
C {lab_pin.sym} 1220 320 0 0 {name=l120 lab=center}
T {replica of M12} 1160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=M9 W=0.84 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l121 lab=gate_p}
C {lab_pin.sym} 1180 480 0 0 {name=l122 lab=nbias}
C {lab_pin.sym} 1220 510 0 0 {name=l123 lab=sink1}
C {lab_pin.sym} 1220 480 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=M10 W=0.84 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l125 lab=sink1}
C {lab_pin.sym} 1180 640 0 0 {name=l126 lab=nbias}
C {lab_pin.sym} 1220 670 0 0 {name=l127 lab=sink2}
C {lab_pin.sym} 1220 640 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M43 W=0.84 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l129 lab=sink2}
C {lab_pin.sym} 1180 800 0 0 {name=l130 lab=nbias}
C {lab_pin.sym} 1220 830 0 0 {name=l131 lab=sink3}
C {lab_pin.sym} 1220 800 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M44 W=0.84 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l133 lab=sink3}
C {lab_pin.sym} 1180 960 0 0 {name=l134 lab=nbias}
C {lab_pin.sym} 1220 990 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 960 0 0 {name=l136 lab=vss}
T {same as the M3 stack, so the divider carries only the mismatch} 1160 1100 0 0 0.2 0.2 {}

T {OUTPUT PAIR} 1600 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l137 lab=vdda}
C {lab_pin.sym} 1580 0 0 0 {name=l138 lab=gate_n}
C {lab_pin.sym} 1620 30 0 0 {name=l139 lab=vmid}
C {lab_pin.sym} 1620 0 0 0 {name=l140 lab=vss}
T {sources the step charge, quiescent equal to the shifters} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 160 0 0 {name=M12 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 130 0 0 {name=l141 lab=vmid}
C {lab_pin.sym} 1580 160 0 0 {name=l142 lab=gate_p}
C {lab_pin.sym} 1620 190 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1620 160 0 0 {name=l144 lab=vmid}
T {sinks the step charge} 1560 210 0 0 0.2 0.2 {}

T {DECOUPLING} 0 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=M13 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l145 lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l146 lab=vmid}
C {lab_pin.sym} 20 2030 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2000 0 0 {name=M14 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 180 2000 0 0 {name=l150 lab=vmid}
C {lab_pin.sym} 220 2030 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 220 2000 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2000 0 0 {name=M15 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 380 2000 0 0 {name=l154 lab=vmid}
C {lab_pin.sym} 420 2030 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 420 2000 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2000 0 0 {name=M16 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 580 2000 0 0 {name=l158 lab=vmid}
C {lab_pin.sym} 620 2030 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 620 2000 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2000 0 0 {name=M17 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 780 2000 0 0 {name=l162 lab=vmid}
C {lab_pin.sym} 820 2030 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 820 2000 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2000 0 0 {name=M18 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 980 2000 0 0 {name=l166 lab=vmid}
C {lab_pin.sym} 1020 2030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1020 2000 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2000 0 0 {name=M19 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1180 2000 0 0 {name=l170 lab=vmid}
C {lab_pin.sym} 1220 2030 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2000 0 0 {name=M20 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1380 2000 0 0 {name=l174 lab=vmid}
C {lab_pin.sym} 1420 2030 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1420 2000 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2000 0 0 {name=M23 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1580 2000 0 0 {name=l178 lab=vmid}
C {lab_pin.sym} 1620 2030 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1620 2000 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2000 0 0 {name=M24 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1780 2000 0 0 {name=l182 lab=vmid}
C {lab_pin.sym} 1820 2030 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1820 2000 0 0 {name=l184 lab=vss}
T {10 x 800 um2 of LVT gate, about 60 pF, inverted at vmid even at ss_cold.
A full-scale step then moves vmid by about 30 mV.} -40 2050 0 0 0.2 0.2 {}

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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=center}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=upper}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M21 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l81 lab=upper}
C {lab_pin.sym} -20 160 0 0 {name=l82 lab=center}
C {lab_pin.sym} 20 190 0 0 {name=l83 lab=center}
C {lab_pin.sym} 20 160 0 0 {name=l84 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M2 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l5 lab=center}
C {lab_pin.sym} -20 320 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 350 0 0 {name=l7 lab=lower}
C {lab_pin.sym} 20 320 0 0 {name=l8 lab=center}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M22 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l85 lab=lower}
C {lab_pin.sym} -20 480 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 20 510 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l88 lab=center}
T {Two equal halves, each in its own well tied to its top, put center at vdda/2 at every corner.
Two devices in series per half because the model rejects L = 20 at ss.} -40 530 0 0 0.2 0.2 {}

T {BIAS MIRROR} 400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=ref_tail}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M4 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l13 lab=ref_tail}
C {lab_pin.sym} 380 160 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 420 190 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 160 0 0 {name=l16 lab=vss}
T {two in series for about 10 nA} 360 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M5 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 720 30 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 720 0 0 0 {name=l20 lab=vdda}
T {mirror input} 660 50 0 0 0.2 0.2 {}

T {LEVEL SHIFTERS} 1000 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M6 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=gate_n}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdda}
T {same as M5} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 160 0 0 {name=M7 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l25 lab=gate_n}
C {lab_pin.sym} 980 160 0 0 {name=l26 lab=gate_n}
C {lab_pin.sym} 1020 190 0 0 {name=l27 lab=center}
C {lab_pin.sym} 1020 160 0 0 {name=l28 lab=vss}
T {replica of M11} 960 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 320 0 0 {name=M8 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l29 lab=center}
C {lab_pin.sym} 980 320 0 0 {name=l30 lab=gate_p}
C {lab_pin.sym} 1020 350 0 0 {name=l31 lab=gate_p}
C {lab_pin.sym} 1020 320 0 0 {name=l32 lab=center}
T {replica of M12} 960 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=M9 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l33 lab=gate_p}
C {lab_pin.sym} 980 480 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 1020 510 0 0 {name=l35 lab=sink_tail}
C {lab_pin.sym} 1020 480 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=M10 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 610 0 0 {name=l37 lab=sink_tail}
C {lab_pin.sym} 980 640 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 1020 670 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 640 0 0 {name=l40 lab=vss}
T {same as M3 and M4, so the divider carries only the mismatch} 960 690 0 0 0.2 0.2 {}

T {OUTPUT PAIR} 1400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=gate_n}
C {lab_pin.sym} 1420 30 0 0 {name=l43 lab=vmid}
C {lab_pin.sym} 1420 0 0 0 {name=l44 lab=vss}
T {sources the step charge, quiescent equal to the shifters} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 160 0 0 {name=M12 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l45 lab=vmid}
C {lab_pin.sym} 1380 160 0 0 {name=l46 lab=gate_p}
C {lab_pin.sym} 1420 190 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1420 160 0 0 {name=l48 lab=vmid}
T {sinks the step charge} 1360 210 0 0 0.2 0.2 {}

T {DECOUPLING} 0 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M13 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l100 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l101 lab=vmid}
C {lab_pin.sym} 20 930 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 900 0 0 {name=M14 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 180 900 0 0 {name=l105 lab=vmid}
C {lab_pin.sym} 220 930 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 900 0 0 {name=M15 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 380 900 0 0 {name=l109 lab=vmid}
C {lab_pin.sym} 420 930 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=M16 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 580 900 0 0 {name=l113 lab=vmid}
C {lab_pin.sym} 620 930 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=M17 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 780 900 0 0 {name=l117 lab=vmid}
C {lab_pin.sym} 820 930 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 900 0 0 {name=M18 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 980 900 0 0 {name=l121 lab=vmid}
C {lab_pin.sym} 1020 930 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=M19 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 1180 900 0 0 {name=l125 lab=vmid}
C {lab_pin.sym} 1220 930 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 900 0 0 {name=M20 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1380 900 0 0 {name=l129 lab=vmid}
C {lab_pin.sym} 1420 930 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1420 900 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=M23 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 1580 900 0 0 {name=l133 lab=vmid}
C {lab_pin.sym} 1620 930 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 900 0 0 {name=M24 W=40 L=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 1780 900 0 0 {name=l137 lab=vmid}
C {lab_pin.sym} 1820 930 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l139 lab=vss}
T {10 x 800 um2 of LVT gate, about 60 pF, inverted at vmid even at ss_cold.
A full-scale step then moves vmid by about 30 mV.} -40 950 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -100 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vin_s}
C {opin.sym} -400 80 0 0 {name=p3 lab=vg}
C {ipin.sym} -400 120 0 0 {name=p4 lab=smp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=rst}
C {opin.sym} -400 200 0 0 {name=p6 lab=hold}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}

T {RST REPLICA} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=rst_a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {same as the rst buffer of sar_topsw} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=rst_a}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {same} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M51 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=rst_a}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=rst_c}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdda}
T {same} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M52 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=rst_c}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=rst_a}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {same} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M53 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=rst_c}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=rst_b}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdda}
T {same} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M54 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=rst_b}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=rst_c}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {same} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M3 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=rst_b}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=rst_d}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vdda}
T {same, without the series device that lets rst_d float} 1880 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M4 W=14 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=rst_d}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=rst_b}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
T {same} 2200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=M5 W=56.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 2540 0 0 0 {name=l34 lab=rst_d}
C {lab_pin.sym} 2580 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 2580 0 0 0 {name=l36 lab=vss}
T {with C6, twice the load of rst_d in sar_topsw (the gates of 20 + 7.6 um and C5), so rst_d moves after the switches' gates} 2520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 0 0 0 {name=C6 model=cap_mim_m3_1 W=16.1 L=16.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 0 {name=l37 lab=rst_d}
C {lab_pin.sym} 2880 30 0 0 {name=l38 lab=vss}
T {600 fF} 2840 50 0 0 0.2 0.2 {}

T {TRACKING} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} -20 300 0 0 {name=l40 lab=rst_d}
C {lab_pin.sym} 20 330 0 0 {name=l41 lab=rst_e}
C {lab_pin.sym} 20 300 0 0 {name=l42 lab=vdda}
T {minimum} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=M42 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l43 lab=rst_e}
C {lab_pin.sym} 300 300 0 0 {name=l44 lab=rst_d}
C {lab_pin.sym} 340 330 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 340 300 0 0 {name=l46 lab=vss}
T {strong, so rst_e rises only once rst_d is near ground and the top-plate switches have let go} 280 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 300 0 0 {name=M43 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 620 300 0 0 {name=l48 lab=rst_e}
C {lab_pin.sym} 660 330 0 0 {name=l49 lab=rst_late}
C {lab_pin.sym} 660 300 0 0 {name=l50 lab=vdda}
T {slow rise into M45 and M48, so tracking starts some 10 ns after the top-plate switches close} 600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=M44 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l51 lab=rst_late}
C {lab_pin.sym} 940 300 0 0 {name=l52 lab=rst_e}
C {lab_pin.sym} 980 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l54 lab=vss}
T {quick fall into twice the load, which ends tracking} 920 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 300 0 0 {name=M45 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l55 lab=vdda}
C {lab_pin.sym} 1260 300 0 0 {name=l56 lab=rst_late}
C {lab_pin.sym} 1300 330 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 1300 300 0 0 {name=l58 lab=vdda}
T {gate load for the delay, with M48. One is inverted at either end of the swing, so the edges of rst_e cannot push rst_late past a rail through M43 and M44} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M48 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=l60 lab=rst_late}
C {lab_pin.sym} 1620 330 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l62 lab=vss}
T {same, to ground} 1560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 300 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 270 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 1900 300 0 0 {name=l64 lab=smp}
C {lab_pin.sym} 1940 330 0 0 {name=l65 lab=trk_b}
C {lab_pin.sym} 1940 300 0 0 {name=l66 lab=vdda}
T {minimum logic} 1880 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 300 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 270 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 2220 300 0 0 {name=l68 lab=rst_late}
C {lab_pin.sym} 2260 330 0 0 {name=l69 lab=trk_b}
C {lab_pin.sym} 2260 300 0 0 {name=l70 lab=vdda}
T {ends tracking, kept quick} 2200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 300 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 270 0 0 {name=l71 lab=trk_b}
C {lab_pin.sym} 2540 300 0 0 {name=l72 lab=smp}
C {lab_pin.sym} 2580 330 0 0 {name=l73 lab=trk_n}
C {lab_pin.sym} 2580 300 0 0 {name=l74 lab=vss}
T {stacked pair, with rst_late next to ground so trk_n is never left floating at ground when rst_late falls} 2520 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 300 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 270 0 0 {name=l75 lab=trk_n}
C {lab_pin.sym} 2860 300 0 0 {name=l76 lab=rst_late}
C {lab_pin.sym} 2900 330 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2900 300 0 0 {name=l78 lab=vss}
T {stacked pair} 2840 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 300 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 3180 300 0 0 {name=l80 lab=trk_b}
C {lab_pin.sym} 3220 330 0 0 {name=l81 lab=track}
C {lab_pin.sym} 3220 300 0 0 {name=l82 lab=vdda}
T {minimum logic} 3160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 300 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 270 0 0 {name=l83 lab=track}
C {lab_pin.sym} 3500 300 0 0 {name=l84 lab=trk_b}
C {lab_pin.sym} 3540 330 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 3540 300 0 0 {name=l86 lab=vss}
T {quick fall, which makes the cut} 3480 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 300 0 0 {name=M12 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 270 0 0 {name=l87 lab=vdda}
C {lab_pin.sym} 3820 300 0 0 {name=l88 lab=track}
C {lab_pin.sym} 3860 330 0 0 {name=l89 lab=cut}
C {lab_pin.sym} 3860 300 0 0 {name=l90 lab=vdda}
T {drives the gates of M18, M24, M34, M36, M37 and M49, so the cut follows track within 100 ps} 3800 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 300 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 270 0 0 {name=l91 lab=cut}
C {lab_pin.sym} 4140 300 0 0 {name=l92 lab=track}
C {lab_pin.sym} 4180 330 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 4180 300 0 0 {name=l94 lab=vss}
T {minimum logic} 4120 350 0 0 0.2 0.2 {}

T {BOOST CAPACITOR} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M14 W=10 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l95 lab=cap_top}
C {lab_pin.sym} -20 600 0 0 {name=l96 lab=cap_bot}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=cap_top}
C {lab_pin.sym} 20 600 0 0 {name=l98 lab=cap_top}
T {PMOS capacitors in their own n-well, inverted whenever charged} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 600 0 0 {name=M15 W=10 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l99 lab=cap_top}
C {lab_pin.sym} 300 600 0 0 {name=l100 lab=cap_bot}
C {lab_pin.sym} 340 630 0 0 {name=l101 lab=cap_top}
C {lab_pin.sym} 340 600 0 0 {name=l102 lab=cap_top}
T {4.1 pF in all, about fifteen times the load on vg with the parasitics of cap_top} 280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 600 0 0 {name=M16 W=10 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l103 lab=cap_top}
C {lab_pin.sym} 620 600 0 0 {name=l104 lab=cap_bot}
C {lab_pin.sym} 660 630 0 0 {name=l105 lab=cap_top}
C {lab_pin.sym} 660 600 0 0 {name=l106 lab=cap_top}
T {with four, Vgs at VREF was 91 % of vdda at ff_hot. Six give it about 94 %} 600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=M17 W=10 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l107 lab=cap_top}
C {lab_pin.sym} 940 600 0 0 {name=l108 lab=cap_bot}
C {lab_pin.sym} 980 630 0 0 {name=l109 lab=cap_top}
C {lab_pin.sym} 980 600 0 0 {name=l110 lab=cap_top}
T {same} 920 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=M46 W=10 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l111 lab=cap_top}
C {lab_pin.sym} 1260 600 0 0 {name=l112 lab=cap_bot}
C {lab_pin.sym} 1300 630 0 0 {name=l113 lab=cap_top}
C {lab_pin.sym} 1300 600 0 0 {name=l114 lab=cap_top}
T {same} 1240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M47 W=10 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l115 lab=cap_top}
C {lab_pin.sym} 1580 600 0 0 {name=l116 lab=cap_bot}
C {lab_pin.sym} 1620 630 0 0 {name=l117 lab=cap_top}
C {lab_pin.sym} 1620 600 0 0 {name=l118 lab=cap_top}
T {same} 1560 650 0 0 0.2 0.2 {}
C {capa.sym} 1920 600 0 0 {name=C1 m=1 value=80f}
C {lab_pin.sym} 1920 570 0 0 {name=l119 lab=cap_top}
C {lab_pin.sym} 1920 630 0 0 {name=l120 lab=vss}
T {n-well of the six capacitors to substrate, 0.1 fF per square um on 660 square um and the sidewall} 1880 650 0 0 0.2 0.2 {}

T {CHARGE WHILE OPEN} 0 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M18 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l121 lab=cap_bot}
C {lab_pin.sym} -20 900 0 0 {name=l122 lab=cut}
C {lab_pin.sym} 20 930 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l124 lab=vss}
T {takes cap_bot to ground within a nanosecond of the cut} -40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 900 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 870 0 0 {name=l125 lab=vdda}
C {lab_pin.sym} 300 900 0 0 {name=l126 lab=vg}
C {lab_pin.sym} 340 930 0 0 {name=l127 lab=cap_top}
C {lab_pin.sym} 340 900 0 0 {name=l128 lab=cap_top}
T {recharges cap_top to vdda while vg is low. Well on cap_top, so no junction sees more than vdda} 280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 900 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 870 0 0 {name=l129 lab=vdda}
C {lab_pin.sym} 620 900 0 0 {name=l130 lab=track}
C {lab_pin.sym} 660 930 0 0 {name=l131 lab=xg}
C {lab_pin.sym} 660 900 0 0 {name=l132 lab=vdda}
T {holds the gate of M20 at vdda while open, where cap_top is at vdda} 600 950 0 0 0.2 0.2 {}

T {CONNECT WHILE TRACKING} 0 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l133 lab=xg}
C {lab_pin.sym} -20 1200 0 0 {name=l134 lab=track}
C {lab_pin.sym} 20 1230 0 0 {name=l135 lab=cap_bot}
C {lab_pin.sym} 20 1200 0 0 {name=l136 lab=vss}
T {starts the boost from cap_bot at ground, carries low inputs} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1200 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l137 lab=cap_bot}
C {lab_pin.sym} 300 1200 0 0 {name=l138 lab=cut}
C {lab_pin.sym} 340 1230 0 0 {name=l139 lab=xg}
C {lab_pin.sym} 340 1200 0 0 {name=l140 lab=vdda}
T {carries inputs near vdda, where M23 is off. With M23 a transmission gate on track, so xg follows cap_bot by level and no node steers its own switch} 280 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1200 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l141 lab=cap_top}
C {lab_pin.sym} 620 1200 0 0 {name=l142 lab=xg}
C {lab_pin.sym} 660 1230 0 0 {name=l143 lab=vg}
C {lab_pin.sym} 660 1200 0 0 {name=l144 lab=cap_top}
T {puts cap_top on vg, 200 fF of switch gates and wire, in about 4 ns. Faster, the charge that vg takes through the 1 kOhm source pulls cap_bot below ground} 600 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=M19 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l145 lab=vin}
C {lab_pin.sym} 940 1200 0 0 {name=l146 lab=track}
C {lab_pin.sym} 980 1230 0 0 {name=l147 lab=cap_bot}
C {lab_pin.sym} 980 1200 0 0 {name=l148 lab=vss}
T {lifts cap_bot to vin while tracking, with M49 a transmission gate on track. Strong enough to hold cap_bot near vin while vg takes its charge from the capacitor at the start of tracking} 920 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1200 0 0 {name=M49 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l149 lab=cap_bot}
C {lab_pin.sym} 1260 1200 0 0 {name=l150 lab=cut}
C {lab_pin.sym} 1300 1230 0 0 {name=l151 lab=vin}
C {lab_pin.sym} 1300 1200 0 0 {name=l152 lab=vdda}
T {carries inputs near vdda, where M19 is off. Both open at the cut as M18 closes, so the input never sees M18} 1240 1250 0 0 0.2 0.2 {}

T {GATE RESET} 0 1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l153 lab=vdda}
C {lab_pin.sym} -20 1500 0 0 {name=l154 lab=cut}
C {lab_pin.sym} 20 1530 0 0 {name=l155 lab=vg_cas}
C {lab_pin.sym} 20 1500 0 0 {name=l156 lab=vdda}
T {holds vg_cas at vdda while tracking, so M35 sees vin at most} -40 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1500 0 0 {name=M35 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1470 0 0 {name=l157 lab=vg}
C {lab_pin.sym} 300 1500 0 0 {name=l158 lab=vdda}
C {lab_pin.sym} 340 1530 0 0 {name=l159 lab=vg_cas}
C {lab_pin.sym} 340 1500 0 0 {name=l160 lab=vg_cas}
T {cascode on vdda, so M36 never sees more than vdda. Body on vg_cas in an isolated p-well. As vg starts to fall its drain is vin plus a threshold over its source, the one pair of the cell past vdda} 280 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1500 0 0 {name=M36 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1470 0 0 {name=l161 lab=vg_cas}
C {lab_pin.sym} 620 1500 0 0 {name=l162 lab=cut}
C {lab_pin.sym} 660 1530 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 660 1500 0 0 {name=l164 lab=vss}
T {takes vg below a fifth of vdda about a nanosecond after the cut. Faster, the fall of vg pulls vin_s and the plates below ground} 600 1550 0 0 0.2 0.2 {}

T {SENSE VG LOW} 0 1640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l165 lab=vdda}
C {lab_pin.sym} -20 1800 0 0 {name=l166 lab=cut}
C {lab_pin.sym} 20 1830 0 0 {name=l167 lab=clamp}
C {lab_pin.sym} 20 1800 0 0 {name=l168 lab=vdda}
T {holds clamp at vdda while tracking, so M25 never sees more than vdda} -40 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1800 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1770 0 0 {name=l169 lab=vg}
C {lab_pin.sym} 300 1800 0 0 {name=l170 lab=vdda}
C {lab_pin.sym} 340 1830 0 0 {name=l171 lab=clamp}
C {lab_pin.sym} 340 1800 0 0 {name=l172 lab=clamp}
T {clamp follows vg once vg is below vdda less a threshold. Body on clamp in an isolated p-well} 280 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1800 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1770 0 0 {name=l173 lab=vdda}
C {lab_pin.sym} 620 1800 0 0 {name=l174 lab=track}
C {lab_pin.sym} 660 1830 0 0 {name=l175 lab=drive_p}
C {lab_pin.sym} 660 1800 0 0 {name=l176 lab=vdda}
T {series pair} 600 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1800 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1770 0 0 {name=l177 lab=drive_p}
C {lab_pin.sym} 940 1800 0 0 {name=l178 lab=clamp}
C {lab_pin.sym} 980 1830 0 0 {name=l179 lab=drive}
C {lab_pin.sym} 980 1800 0 0 {name=l180 lab=vdda}
T {series pair} 920 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1800 0 0 {name=M28 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 0 {name=l181 lab=drive}
C {lab_pin.sym} 1260 1800 0 0 {name=l182 lab=clamp}
C {lab_pin.sym} 1300 1830 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1300 1800 0 0 {name=l184 lab=vss}
T {strong, which puts the trip point of clamp near 0.5 V} 1240 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l185 lab=drive}
C {lab_pin.sym} 1580 1800 0 0 {name=l186 lab=track}
C {lab_pin.sym} 1620 1830 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1620 1800 0 0 {name=l188 lab=vss}
T {releases the plates at once when tracking starts} 1560 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1800 0 0 {name=M30 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1770 0 0 {name=l189 lab=vdda}
C {lab_pin.sym} 1900 1800 0 0 {name=l190 lab=drive}
C {lab_pin.sym} 1940 1830 0 0 {name=l191 lab=hold}
C {lab_pin.sym} 1940 1800 0 0 {name=l192 lab=vdda}
T {drives 33 driver inputs and the hold wire} 1880 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1800 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1770 0 0 {name=l193 lab=hold}
C {lab_pin.sym} 2220 1800 0 0 {name=l194 lab=drive}
C {lab_pin.sym} 2260 1830 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 2260 1800 0 0 {name=l196 lab=vss}
T {same} 2200 1850 0 0 0.2 0.2 {}

T {INPUT SWITCH} 0 1940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M32 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l197 lab=vin}
C {lab_pin.sym} -20 2100 0 0 {name=l198 lab=vg}
C {lab_pin.sym} 20 2130 0 0 {name=l199 lab=vin_s}
C {lab_pin.sym} 20 2100 0 0 {name=l200 lab=vin_s}
T {about 250 Ohm. Body on vin_s in an isolated p-well, so the gate is never more than vdda over the body} -40 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2100 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2070 0 0 {name=l201 lab=vin_s}
C {lab_pin.sym} 300 2100 0 0 {name=l202 lab=drive}
C {lab_pin.sym} 340 2130 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 340 2100 0 0 {name=l204 lab=vss}
T {grounds vin_s, the switch bodies, while the plates are driven} 280 2150 0 0 0.2 0.2 {}

T {DEEP N-WELL} 0 2240 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 0 2400 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=10 perim=14 spiceprefix=X spice_ignore=true}
C {lab_pin.sym} 0 2430 0 0 {name=l205 lab=vin_s}
C {lab_pin.sym} 0 2370 0 0 {name=l206 lab=vdda}
T {p-well of M32, 5 by 2 um. The well diodes are left out of the netlist, see the design notes on the kit's well diodes} -40 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 320 2400 0 0 {name=D2 model=model__parasitic__diode_pw2dn area=6 perim=10 spiceprefix=X spice_ignore=true}
C {lab_pin.sym} 320 2430 0 0 {name=l207 lab=vg_cas}
C {lab_pin.sym} 320 2370 0 0 {name=l208 lab=vdda}
T {p-well of M35, 3 by 2 um} 280 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 640 2400 0 0 {name=D4 model=model__parasitic__diode_pw2dn area=4 perim=8 spiceprefix=X spice_ignore=true}
C {lab_pin.sym} 640 2430 0 0 {name=l209 lab=clamp}
C {lab_pin.sym} 640 2370 0 0 {name=l210 lab=vdda}
T {p-well of M25, 2 by 2 um} 600 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 960 2400 0 0 {name=D3 model=model__parasitic__diode_ps2dn area=120 perim=44 spiceprefix=X spice_ignore=true}
C {lab_pin.sym} 960 2430 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 960 2370 0 0 {name=l212 lab=vdda}
T {deep n-well at vdda round the three p-wells, 12 by 10 um} 920 2450 0 0 0.2 0.2 {}
C {capa.sym} 1280 2400 0 0 {name=C2 m=1 value=7f}
C {lab_pin.sym} 1280 2370 0 0 {name=l213 lab=vin_s}
C {lab_pin.sym} 1280 2430 0 0 {name=l214 lab=vdda}
T {junction capacitance of D1 at 0.9 V, from the kit's model} 1240 2450 0 0 0.2 0.2 {}
C {capa.sym} 1600 2400 0 0 {name=C3 m=1 value=4f}
C {lab_pin.sym} 1600 2370 0 0 {name=l215 lab=vg_cas}
C {lab_pin.sym} 1600 2430 0 0 {name=l216 lab=vdda}
T {same, D2} 1560 2450 0 0 0.2 0.2 {}
C {capa.sym} 1920 2400 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 1920 2370 0 0 {name=l217 lab=clamp}
C {lab_pin.sym} 1920 2430 0 0 {name=l218 lab=vdda}
T {same, D4} 1880 2450 0 0 0.2 0.2 {}

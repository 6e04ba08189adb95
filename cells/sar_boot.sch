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
T {with C6, twice the load of rst_d in sar_topsw (the gates of 20 + 7.8 um and C5), so rst_d moves after the switches' gates} 2520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 0 0 0 {name=C6 model=cap_mim_m3_1 W=16.1 L=16.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 0 {name=l37 lab=rst_d}
C {lab_pin.sym} 2880 30 0 0 {name=l38 lab=vss}
T {600 fF} 2840 50 0 0 0.2 0.2 {}

T {TRACKING} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M41 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} -20 300 0 0 {name=l40 lab=rst_d}
C {lab_pin.sym} 20 330 0 0 {name=l41 lab=rst_e}
C {lab_pin.sym} 20 300 0 0 {name=l42 lab=vdda}
T {quick rise once rst_d is below half the supply, so the cut follows the top-plate switches' gate closely} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l43 lab=rst_e}
C {lab_pin.sym} 300 300 0 0 {name=l44 lab=rst_d}
C {lab_pin.sym} 340 330 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 340 300 0 0 {name=l46 lab=vss}
T {same} 280 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 300 0 0 {name=M43 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 620 300 0 0 {name=l48 lab=rst_e}
C {lab_pin.sym} 660 330 0 0 {name=l49 lab=rst_late}
C {lab_pin.sym} 660 300 0 0 {name=l50 lab=vdda}
T {slow rise into M45 and M48, so tracking starts some 10 ns after the top-plate switches close} 600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=M44 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l51 lab=rst_late}
C {lab_pin.sym} 940 300 0 0 {name=l52 lab=rst_e}
C {lab_pin.sym} 980 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l54 lab=vss}
T {quick fall into the gate load, which ends tracking} 920 350 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 2240 300 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 3520 300 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 270 0 0 {name=l83 lab=track}
C {lab_pin.sym} 3500 300 0 0 {name=l84 lab=trk_b}
C {lab_pin.sym} 3540 330 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 3540 300 0 0 {name=l86 lab=vss}
T {quick fall, which starts the cut} 3480 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 300 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 270 0 0 {name=l87 lab=vdda}
C {lab_pin.sym} 3820 300 0 0 {name=l88 lab=track}
C {lab_pin.sym} 3860 330 0 0 {name=l89 lab=cut}
C {lab_pin.sym} 3860 300 0 0 {name=l90 lab=vdda}
T {quick rise} 3800 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 300 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 270 0 0 {name=l91 lab=cut}
C {lab_pin.sym} 4140 300 0 0 {name=l92 lab=track}
C {lab_pin.sym} 4180 330 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 4180 300 0 0 {name=l94 lab=vss}
T {minimum logic} 4120 350 0 0 0.2 0.2 {}

T {STEP TIMING} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M60 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l95 lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l96 lab=cut}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=trk_d}
C {lab_pin.sym} 20 600 0 0 {name=l98 lab=vdda}
T {long, so the input gate opens and M18 lets go about 1.5 ns after tracking starts, once vg has taken its charge from cap_top} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=M61 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l99 lab=trk_d}
C {lab_pin.sym} 300 600 0 0 {name=l100 lab=cut}
C {lab_pin.sym} 340 630 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 340 600 0 0 {name=l102 lab=vss}
T {with C7, times the first step of the cut: vg comes down to vdda with cap_top about 0.25 ns before the second step at ss_cold} 280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 600 0 0 {name=C7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l103 lab=trk_d}
C {lab_pin.sym} 640 630 0 0 {name=l104 lab=vss}
T {20 fF} 600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=M62 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l105 lab=vdda}
C {lab_pin.sym} 940 600 0 0 {name=l106 lab=track}
C {lab_pin.sym} 980 630 0 0 {name=l107 lab=load_b}
C {lab_pin.sym} 980 600 0 0 {name=l108 lab=vdda}
T {NAND of track and trk_d: closes M18 and opens the input gate at the cut, over a few hundred picoseconds so that vg can follow cap_top down through M20} 920 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=M63 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l109 lab=vdda}
C {lab_pin.sym} 1260 600 0 0 {name=l110 lab=trk_d}
C {lab_pin.sym} 1300 630 0 0 {name=l111 lab=load_b}
C {lab_pin.sym} 1300 600 0 0 {name=l112 lab=vdda}
T {minimum logic} 1240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M64 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l113 lab=load_b}
C {lab_pin.sym} 1580 600 0 0 {name=l114 lab=trk_d}
C {lab_pin.sym} 1620 630 0 0 {name=l115 lab=load_n}
C {lab_pin.sym} 1620 600 0 0 {name=l116 lab=vss}
T {stacked pair, trk_d away from ground} 1560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 600 0 0 {name=M65 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 570 0 0 {name=l117 lab=load_n}
C {lab_pin.sym} 1900 600 0 0 {name=l118 lab=track}
C {lab_pin.sym} 1940 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1940 600 0 0 {name=l120 lab=vss}
T {stacked pair} 1880 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 600 0 0 {name=M66 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 570 0 0 {name=l121 lab=vdda}
C {lab_pin.sym} 2220 600 0 0 {name=l122 lab=load_b}
C {lab_pin.sym} 2260 630 0 0 {name=l123 lab=load}
C {lab_pin.sym} 2260 600 0 0 {name=l124 lab=vdda}
T {minimum logic} 2200 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 600 0 0 {name=M67 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 570 0 0 {name=l125 lab=load}
C {lab_pin.sym} 2540 600 0 0 {name=l126 lab=load_b}
C {lab_pin.sym} 2580 630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2580 600 0 0 {name=l128 lab=vss}
T {quick fall, which opens M19} 2520 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 600 0 0 {name=M68 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 570 0 0 {name=l129 lab=vdda}
C {lab_pin.sym} 2860 600 0 0 {name=l130 lab=track}
C {lab_pin.sym} 2900 630 0 0 {name=l131 lab=boost_p}
C {lab_pin.sym} 2900 600 0 0 {name=l132 lab=vdda}
T {NOR of track and trk_d: the gate reset waits for the first step of the cut} 2840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=M69 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 0 {name=l133 lab=boost_p}
C {lab_pin.sym} 3180 600 0 0 {name=l134 lab=trk_d}
C {lab_pin.sym} 3220 630 0 0 {name=l135 lab=boost_b}
C {lab_pin.sym} 3220 600 0 0 {name=l136 lab=vdda}
T {stacked pair, track next to the rail} 3160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 600 0 0 {name=M70 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 570 0 0 {name=l137 lab=boost_b}
C {lab_pin.sym} 3500 600 0 0 {name=l138 lab=track}
C {lab_pin.sym} 3540 630 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 3540 600 0 0 {name=l140 lab=vss}
T {takes the gate reset off at once when tracking starts} 3480 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 600 0 0 {name=M71 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 570 0 0 {name=l141 lab=boost_b}
C {lab_pin.sym} 3820 600 0 0 {name=l142 lab=trk_d}
C {lab_pin.sym} 3860 630 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 3860 600 0 0 {name=l144 lab=vss}
T {minimum logic} 3800 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4160 600 0 0 {name=M72 W=0.42 L=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 570 0 0 {name=l145 lab=vdda}
C {lab_pin.sym} 4140 600 0 0 {name=l146 lab=boost_b}
C {lab_pin.sym} 4180 630 0 0 {name=l147 lab=boost}
C {lab_pin.sym} 4180 600 0 0 {name=l148 lab=vdda}
T {slow rise, so M23 takes xg down and M20 turns on over about a nanosecond, and M18 holds cap_bot near ground meanwhile} 4120 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4480 600 0 0 {name=M73 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 570 0 0 {name=l149 lab=boost}
C {lab_pin.sym} 4460 600 0 0 {name=l150 lab=boost_b}
C {lab_pin.sym} 4500 630 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 4500 600 0 0 {name=l152 lab=vss}
T {minimum logic} 4440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 600 0 0 {name=C8 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 570 0 0 {name=l153 lab=boost}
C {lab_pin.sym} 4800 630 0 0 {name=l154 lab=vss}
T {keeps boost stiff against the edges of xg and cap_bot while M72 lifts it slowly} 4760 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5120 600 0 0 {name=M74 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 570 0 0 {name=l155 lab=vdda}
C {lab_pin.sym} 5100 600 0 0 {name=l156 lab=trk_d}
C {lab_pin.sym} 5140 630 0 0 {name=l157 lab=trk_db}
C {lab_pin.sym} 5140 600 0 0 {name=l158 lab=vdda}
T {minimum logic} 5080 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5440 600 0 0 {name=M75 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5460 570 0 0 {name=l159 lab=trk_db}
C {lab_pin.sym} 5420 600 0 0 {name=l160 lab=trk_d}
C {lab_pin.sym} 5460 630 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 5460 600 0 0 {name=l162 lab=vss}
T {minimum logic} 5400 650 0 0 0.2 0.2 {}

T {BOOST CAPACITOR} 0 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M14 W=10 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l163 lab=cap_top}
C {lab_pin.sym} -20 900 0 0 {name=l164 lab=cap_bot}
C {lab_pin.sym} 20 930 0 0 {name=l165 lab=cap_top}
C {lab_pin.sym} 20 900 0 0 {name=l166 lab=cap_top}
T {PMOS capacitors in their own n-well, inverted whenever charged} -40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 900 0 0 {name=M15 W=10 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 870 0 0 {name=l167 lab=cap_top}
C {lab_pin.sym} 300 900 0 0 {name=l168 lab=cap_bot}
C {lab_pin.sym} 340 930 0 0 {name=l169 lab=cap_top}
C {lab_pin.sym} 340 900 0 0 {name=l170 lab=cap_top}
T {4.1 pF in all, about fifteen times the load on vg with the parasitics of cap_top} 280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 900 0 0 {name=M16 W=10 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 870 0 0 {name=l171 lab=cap_top}
C {lab_pin.sym} 620 900 0 0 {name=l172 lab=cap_bot}
C {lab_pin.sym} 660 930 0 0 {name=l173 lab=cap_top}
C {lab_pin.sym} 660 900 0 0 {name=l174 lab=cap_top}
T {with four, Vgs at VREF was 91 % of vdda at ff_hot. Six give it about 94 %} 600 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 900 0 0 {name=M17 W=10 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 870 0 0 {name=l175 lab=cap_top}
C {lab_pin.sym} 940 900 0 0 {name=l176 lab=cap_bot}
C {lab_pin.sym} 980 930 0 0 {name=l177 lab=cap_top}
C {lab_pin.sym} 980 900 0 0 {name=l178 lab=cap_top}
T {same} 920 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 900 0 0 {name=M46 W=10 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 870 0 0 {name=l179 lab=cap_top}
C {lab_pin.sym} 1260 900 0 0 {name=l180 lab=cap_bot}
C {lab_pin.sym} 1300 930 0 0 {name=l181 lab=cap_top}
C {lab_pin.sym} 1300 900 0 0 {name=l182 lab=cap_top}
T {same} 1240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M47 W=10 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l183 lab=cap_top}
C {lab_pin.sym} 1580 900 0 0 {name=l184 lab=cap_bot}
C {lab_pin.sym} 1620 930 0 0 {name=l185 lab=cap_top}
C {lab_pin.sym} 1620 900 0 0 {name=l186 lab=cap_top}
T {same} 1560 950 0 0 0.2 0.2 {}
C {capa.sym} 1920 900 0 0 {name=C1 m=1 value=80f}
C {lab_pin.sym} 1920 870 0 0 {name=l187 lab=cap_top}
C {lab_pin.sym} 1920 930 0 0 {name=l188 lab=vss}
T {n-well of the six capacitors to substrate, 0.1 fF per square um on 660 square um and the sidewall} 1880 950 0 0 0.2 0.2 {}

T {CHARGE WHILE OPEN} 0 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M18 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l189 lab=cap_bot}
C {lab_pin.sym} -20 1200 0 0 {name=l190 lab=load_b}
C {lab_pin.sym} 20 1230 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l192 lab=vss}
T {grounds cap_bot in about 0.3 ns at the cut, slow enough for vg to follow through M20, and holds it near ground while vg takes its charge at the start of tracking} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1200 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l193 lab=vdda}
C {lab_pin.sym} 300 1200 0 0 {name=l194 lab=vg}
C {lab_pin.sym} 340 1230 0 0 {name=l195 lab=cap_top}
C {lab_pin.sym} 340 1200 0 0 {name=l196 lab=cap_top}
T {recharges cap_top to vdda while vg is low, and carries part of the charge of vg at the start of tracking. Well on cap_top, so no junction sees more than vdda} 280 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1200 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l197 lab=vdda}
C {lab_pin.sym} 620 1200 0 0 {name=l198 lab=boost}
C {lab_pin.sym} 660 1230 0 0 {name=l199 lab=xg}
C {lab_pin.sym} 660 1200 0 0 {name=l200 lab=vdda}
T {holds the gate of M20 at vdda while open, where cap_top is at vdda} 600 1250 0 0 0.2 0.2 {}

T {CONNECT WHILE TRACKING} 0 1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l201 lab=xg}
C {lab_pin.sym} -20 1500 0 0 {name=l202 lab=boost}
C {lab_pin.sym} 20 1530 0 0 {name=l203 lab=cap_bot}
C {lab_pin.sym} 20 1500 0 0 {name=l204 lab=vss}
T {starts the boost from cap_bot at ground, carries low inputs} -40 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1500 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1470 0 0 {name=l205 lab=cap_bot}
C {lab_pin.sym} 300 1500 0 0 {name=l206 lab=boost_b}
C {lab_pin.sym} 340 1530 0 0 {name=l207 lab=xg}
C {lab_pin.sym} 340 1500 0 0 {name=l208 lab=vdda}
T {carries inputs near vdda, where M23 is off. With M23 a transmission gate, so xg follows cap_bot by level and no node steers its own switch} 280 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1500 0 0 {name=M20 W=14 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1470 0 0 {name=l209 lab=cap_top}
C {lab_pin.sym} 620 1500 0 0 {name=l210 lab=xg}
C {lab_pin.sym} 660 1530 0 0 {name=l211 lab=vg}
C {lab_pin.sym} 660 1500 0 0 {name=l212 lab=cap_top}
T {wide, so vg follows cap_top down to vdda within about 0.25 V when cap_bot is grounded at the cut} 600 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1500 0 0 {name=M19 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1470 0 0 {name=l213 lab=vin}
C {lab_pin.sym} 940 1500 0 0 {name=l214 lab=load}
C {lab_pin.sym} 980 1530 0 0 {name=l215 lab=cap_bot}
C {lab_pin.sym} 980 1500 0 0 {name=l216 lab=vss}
T {lifts cap_bot to vin while tracking, with M49 a transmission gate} 920 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1500 0 0 {name=M49 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1470 0 0 {name=l217 lab=cap_bot}
C {lab_pin.sym} 1260 1500 0 0 {name=l218 lab=load_b}
C {lab_pin.sym} 1300 1530 0 0 {name=l219 lab=vin}
C {lab_pin.sym} 1300 1500 0 0 {name=l220 lab=vdda}
T {carries inputs near vdda, where M19 is off. Both open at the cut as M18 closes, so the input never sees M18} 1240 1550 0 0 0.2 0.2 {}

T {GATE RESET} 0 1640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l221 lab=vdda}
C {lab_pin.sym} -20 1800 0 0 {name=l222 lab=trk_db}
C {lab_pin.sym} 20 1830 0 0 {name=l223 lab=vg_cas}
C {lab_pin.sym} 20 1800 0 0 {name=l224 lab=vdda}
T {holds vg_cas at vdda from once vg has risen until vg is down to vdda again, so M35 sees vin at most and its well never rises above vg} -40 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1800 0 0 {name=M35 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1770 0 0 {name=l225 lab=vg}
C {lab_pin.sym} 300 1800 0 0 {name=l226 lab=vdda}
C {lab_pin.sym} 340 1830 0 0 {name=l227 lab=vg_cas}
C {lab_pin.sym} 340 1800 0 0 {name=l228 lab=vg_cas}
T {cascode on vdda, so M36 never sees more than vdda. Body on vg_cas in an isolated p-well} 280 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1800 0 0 {name=M36 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1770 0 0 {name=l229 lab=vg_cas}
C {lab_pin.sym} 620 1800 0 0 {name=l230 lab=boost_b}
C {lab_pin.sym} 660 1830 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 660 1800 0 0 {name=l232 lab=vss}
T {takes vg from vdda to below a fifth of vdda in about 0.6 ns at ss_cold. Faster, the fall of vg kicks the plates further below ground} 600 1850 0 0 0.2 0.2 {}

T {SENSE VG LOW} 0 1940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l233 lab=vdda}
C {lab_pin.sym} -20 2100 0 0 {name=l234 lab=boost_b}
C {lab_pin.sym} 20 2130 0 0 {name=l235 lab=clamp}
C {lab_pin.sym} 20 2100 0 0 {name=l236 lab=vdda}
T {holds clamp at vdda while tracking, so M25 never sees more than vdda} -40 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2100 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2070 0 0 {name=l237 lab=vg}
C {lab_pin.sym} 300 2100 0 0 {name=l238 lab=vdda}
C {lab_pin.sym} 340 2130 0 0 {name=l239 lab=clamp}
C {lab_pin.sym} 340 2100 0 0 {name=l240 lab=vg_cas}
T {clamp follows vg once vg is below vdda less a threshold. Body in the p-well of M35, which falls ahead of vg at the cut, so neither n+ region is forward-biased} 280 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2100 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2070 0 0 {name=l241 lab=vdda}
C {lab_pin.sym} 620 2100 0 0 {name=l242 lab=track}
C {lab_pin.sym} 660 2130 0 0 {name=l243 lab=drive_p}
C {lab_pin.sym} 660 2100 0 0 {name=l244 lab=vdda}
T {series pair} 600 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2100 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2070 0 0 {name=l245 lab=drive_p}
C {lab_pin.sym} 940 2100 0 0 {name=l246 lab=clamp}
C {lab_pin.sym} 980 2130 0 0 {name=l247 lab=drive}
C {lab_pin.sym} 980 2100 0 0 {name=l248 lab=vdda}
T {series pair} 920 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2100 0 0 {name=M28 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2070 0 0 {name=l249 lab=drive}
C {lab_pin.sym} 1260 2100 0 0 {name=l250 lab=clamp}
C {lab_pin.sym} 1300 2130 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1300 2100 0 0 {name=l252 lab=vss}
T {strong, which puts the trip point of clamp near 0.5 V} 1240 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l253 lab=drive}
C {lab_pin.sym} 1580 2100 0 0 {name=l254 lab=track}
C {lab_pin.sym} 1620 2130 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1620 2100 0 0 {name=l256 lab=vss}
T {releases the plates at once when tracking starts} 1560 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2100 0 0 {name=M30 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2070 0 0 {name=l257 lab=vdda}
C {lab_pin.sym} 1900 2100 0 0 {name=l258 lab=drive}
C {lab_pin.sym} 1940 2130 0 0 {name=l259 lab=hold}
C {lab_pin.sym} 1940 2100 0 0 {name=l260 lab=vdda}
T {drives 33 driver inputs and the hold wire} 1880 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2100 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 2070 0 0 {name=l261 lab=hold}
C {lab_pin.sym} 2220 2100 0 0 {name=l262 lab=drive}
C {lab_pin.sym} 2260 2130 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 2260 2100 0 0 {name=l264 lab=vss}
T {same} 2200 2150 0 0 0.2 0.2 {}

T {INPUT SWITCH} 0 2240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M32 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l265 lab=vin}
C {lab_pin.sym} -20 2400 0 0 {name=l266 lab=vg}
C {lab_pin.sym} 20 2430 0 0 {name=l267 lab=vin_s}
C {lab_pin.sym} 20 2400 0 0 {name=l268 lab=vin_w}
T {about 250 Ohm. Body in an isolated p-well that follows vin_s while tracking and is grounded once vg is down to vdda, so an input that falls after the sampling instant never forward-biases the drain} -40 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2400 0 0 {name=M76 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 2370 0 0 {name=l269 lab=vin_s}
C {lab_pin.sym} 300 2400 0 0 {name=l270 lab=boost}
C {lab_pin.sym} 340 2430 0 0 {name=l271 lab=vin_w}
C {lab_pin.sym} 340 2400 0 0 {name=l272 lab=vss}
T {ties the well of M32 to vin_s while tracking, with M77 a transmission gate} 280 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2400 0 0 {name=M77 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2370 0 0 {name=l273 lab=vin_w}
C {lab_pin.sym} 620 2400 0 0 {name=l274 lab=boost_b}
C {lab_pin.sym} 660 2430 0 0 {name=l275 lab=vin_s}
C {lab_pin.sym} 660 2400 0 0 {name=l276 lab=vdda}
T {carries levels near vdda, where M76 is off} 600 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2400 0 0 {name=M78 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2370 0 0 {name=l277 lab=vin_w}
C {lab_pin.sym} 940 2400 0 0 {name=l278 lab=boost_b}
C {lab_pin.sym} 980 2430 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 980 2400 0 0 {name=l280 lab=vss}
T {grounds the well of M32 at the second step of the cut, before vin_s is grounded} 920 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2400 0 0 {name=M33 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 0 {name=l281 lab=vin_s}
C {lab_pin.sym} 1260 2400 0 0 {name=l282 lab=drive}
C {lab_pin.sym} 1300 2430 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1300 2400 0 0 {name=l284 lab=vss}
T {grounds vin_s, the bodies of the plate switches, while the plates are driven. Wide, so vin_s follows a falling input soon after the cut} 1240 2450 0 0 0.2 0.2 {}

T {DEEP N-WELL} 0 2540 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 0 2700 0 0 {name=D1 model=model__parasitic__diode_pw2dn_noresistor area=10 perim=14 spiceprefix=""}
C {lab_pin.sym} 0 2730 0 0 {name=l285 lab=vin_w}
C {lab_pin.sym} 0 2670 0 0 {name=l286 lab=vdda}
T {p-well of M32, 5 by 2 um} -40 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 320 2700 0 0 {name=D2 model=model__parasitic__diode_pw2dn_noresistor area=12 perim=14 spiceprefix=""}
C {lab_pin.sym} 320 2730 0 0 {name=l287 lab=vg_cas}
C {lab_pin.sym} 320 2670 0 0 {name=l288 lab=vdda}
T {p-well of M35 and M25, 4 by 3 um} 280 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 640 2700 0 0 {name=D3 model=model__parasitic__diode_ps2dn area=120 perim=44 spiceprefix=X}
C {lab_pin.sym} 640 2730 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 640 2670 0 0 {name=l290 lab=vdda}
T {deep n-well at vdda round the two p-wells, 12 by 10 um} 600 2750 0 0 0.2 0.2 {}


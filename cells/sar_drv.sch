v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -100 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=b}
C {ipin.sym} -400 40 0 0 {name=p2 lab=smp}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vg}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vin_s}
C {opin.sym} -400 160 0 0 {name=p5 lab=bot}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vref}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}

T {PLATE SWITCHES} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=bot}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vin_s}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {sampling switch, 1 kOhm on a bootstrapped gate} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vref}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=bot}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdda}
T {HVT, as the off switch leaks onto the plate while it samples at ff_hot. A 16 Cu plate settles well within 400 ns at ss_cold} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=bot}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {minimum, same settling as M2} 560 50 0 0 0.2 0.2 {}

T {DELAYED SMP} 0 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 340 0 0 {name=M4 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} -20 340 0 0 {name=l14 lab=smp}
C {lab_pin.sym} 20 370 0 0 {name=l15 lab=smp_b}
C {lab_pin.sym} 20 340 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=smp_b}
C {lab_pin.sym} -20 460 0 0 {name=l18 lab=smp}
C {lab_pin.sym} 20 490 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 460 0 0 {name=l20 lab=vss}
T {The long pull-up delays the end of smp by about 2 ns, so the plate is driven only after vg has turned the sampling switch off.} -40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 150 340 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 170 310 0 0 {name=l89 lab=vdda}
C {lab_pin.sym} 130 340 0 0 {name=l90 lab=smp_b}
C {lab_pin.sym} 170 370 0 0 {name=l91 lab=hold}
C {lab_pin.sym} 170 340 0 0 {name=l92 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 150 460 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 430 0 0 {name=l93 lab=hold}
C {lab_pin.sym} 130 460 0 0 {name=l94 lab=smp_b}
C {lab_pin.sym} 170 490 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 170 460 0 0 {name=l96 lab=vss}

T {PMOS GATE NAND} 300 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 340 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 310 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 280 340 0 0 {name=l22 lab=b}
C {lab_pin.sym} 320 370 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 320 340 0 0 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 340 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 310 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 480 340 0 0 {name=l26 lab=smp_b}
C {lab_pin.sym} 520 370 0 0 {name=l27 lab=pg}
C {lab_pin.sym} 520 340 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 340 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 310 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 680 340 0 0 {name=l30 lab=ng_b}
C {lab_pin.sym} 720 370 0 0 {name=l31 lab=pg}
C {lab_pin.sym} 720 340 0 0 {name=l32 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 460 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l33 lab=pg}
C {lab_pin.sym} 280 460 0 0 {name=l34 lab=b}
C {lab_pin.sym} 320 490 0 0 {name=l35 lab=pn1}
C {lab_pin.sym} 320 460 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 460 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 430 0 0 {name=l37 lab=pn1}
C {lab_pin.sym} 480 460 0 0 {name=l38 lab=smp_b}
C {lab_pin.sym} 520 490 0 0 {name=l39 lab=pn2}
C {lab_pin.sym} 520 460 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 460 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 430 0 0 {name=l41 lab=pn2}
C {lab_pin.sym} 680 460 0 0 {name=l42 lab=ng_b}
C {lab_pin.sym} 720 490 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 720 460 0 0 {name=l44 lab=vss}
T {minimum logic, the PMOS switch turns on only once ng is low} 260 510 0 0 0.2 0.2 {}

T {NMOS GATE NOR} 900 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 340 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 920 310 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 880 340 0 0 {name=l46 lab=b}
C {lab_pin.sym} 920 370 0 0 {name=l47 lab=nn1}
C {lab_pin.sym} 920 340 0 0 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 340 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1120 310 0 0 {name=l49 lab=nn1}
C {lab_pin.sym} 1080 340 0 0 {name=l50 lab=hold}
C {lab_pin.sym} 1120 370 0 0 {name=l51 lab=nn2}
C {lab_pin.sym} 1120 340 0 0 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 340 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 310 0 0 {name=l53 lab=nn2}
C {lab_pin.sym} 1280 340 0 0 {name=l54 lab=pg_b}
C {lab_pin.sym} 1320 370 0 0 {name=l55 lab=ng}
C {lab_pin.sym} 1320 340 0 0 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 460 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l57 lab=ng}
C {lab_pin.sym} 880 460 0 0 {name=l58 lab=b}
C {lab_pin.sym} 920 490 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 920 460 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 460 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 430 0 0 {name=l61 lab=ng}
C {lab_pin.sym} 1080 460 0 0 {name=l62 lab=hold}
C {lab_pin.sym} 1120 490 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1120 460 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 460 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l65 lab=ng}
C {lab_pin.sym} 1280 460 0 0 {name=l66 lab=pg_b}
C {lab_pin.sym} 1320 490 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1320 460 0 0 {name=l68 lab=vss}
T {minimum logic, the NMOS switch turns on only once pg is high} 860 510 0 0 0.2 0.2 {}

T {FEEDBACK INVERTERS} 1500 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 340 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1520 310 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 1480 340 0 0 {name=l70 lab=ng}
C {lab_pin.sym} 1520 370 0 0 {name=l71 lab=ng_b}
C {lab_pin.sym} 1520 340 0 0 {name=l72 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 460 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l73 lab=ng_b}
C {lab_pin.sym} 1480 460 0 0 {name=l74 lab=ng}
C {lab_pin.sym} 1520 490 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1520 460 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 340 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1720 310 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 1680 340 0 0 {name=l78 lab=pg}
C {lab_pin.sym} 1720 370 0 0 {name=l79 lab=pg_b}
C {lab_pin.sym} 1720 340 0 0 {name=l80 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1700 460 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 430 0 0 {name=l81 lab=pg_b}
C {lab_pin.sym} 1680 460 0 0 {name=l82 lab=pg}
C {lab_pin.sym} 1720 490 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1720 460 0 0 {name=l84 lab=vss}
T {minimum logic} 1460 510 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -100 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=b}
C {ipin.sym} -400 40 0 0 {name=p2 lab=hold}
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
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vin_s}
T {sampling switch, 1 kOhm on a bootstrapped gate. Body on vin_s in an isolated p-well} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=vref}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=bot}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdda}
T {HVT, as the off switch leaks onto the plate while it samples at ff_hot. A 16 Cu plate settles well within 400 ns at ss_cold} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=bot}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {long, so the plates that fall to ground in the first trial move no faster than those that return to vref, and dac_top does not dip below ground after a sample near vref} 600 50 0 0 0.2 0.2 {}

T {ENABLE} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 300 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=hold}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=drive}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vdda}
T {minimum logic} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l17 lab=drive}
C {lab_pin.sym} 300 300 0 0 {name=l18 lab=hold}
C {lab_pin.sym} 340 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 340 300 0 0 {name=l20 lab=vss}
T {minimum logic} 280 350 0 0 0.2 0.2 {}

T {PMOS GATE NAND} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=b}
C {lab_pin.sym} 20 630 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=vdda}
T {minimum, quick to turn M2 off} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 600 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 300 600 0 0 {name=l26 lab=drive}
C {lab_pin.sym} 340 630 0 0 {name=l27 lab=pg}
C {lab_pin.sym} 340 600 0 0 {name=l28 lab=vdda}
T {minimum} 280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=M8 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 620 600 0 0 {name=l30 lab=drive}
C {lab_pin.sym} 660 630 0 0 {name=l31 lab=pn}
C {lab_pin.sym} 660 600 0 0 {name=l32 lab=vss}
T {long, so M2 turns on after M3 is off. Gated by drive and placed next to pg, so pn is never left floating at ground when drive falls} 600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=M9 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l33 lab=pn}
C {lab_pin.sym} 940 600 0 0 {name=l34 lab=b}
C {lab_pin.sym} 980 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l36 lab=vss}
T {same, gated by b next to the rail} 920 650 0 0 0.2 0.2 {}

T {NMOS GATE NOR} 0 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 900 0 0 {name=M10 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} -20 900 0 0 {name=l38 lab=b}
C {lab_pin.sym} 20 930 0 0 {name=l39 lab=nn}
C {lab_pin.sym} 20 900 0 0 {name=l40 lab=vdda}
T {long, so M3 turns on after M2 is off. Gated by b next to the rail, so nn is never left floating at vdda when hold rises} -40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 900 0 0 {name=M11 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 340 870 0 0 {name=l41 lab=nn}
C {lab_pin.sym} 300 900 0 0 {name=l42 lab=hold}
C {lab_pin.sym} 340 930 0 0 {name=l43 lab=ng}
C {lab_pin.sym} 340 900 0 0 {name=l44 lab=vdda}
T {same} 280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 900 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 870 0 0 {name=l45 lab=ng}
C {lab_pin.sym} 620 900 0 0 {name=l46 lab=b}
C {lab_pin.sym} 660 930 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 660 900 0 0 {name=l48 lab=vss}
T {minimum, quick to turn M3 off} 600 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 900 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 870 0 0 {name=l49 lab=ng}
C {lab_pin.sym} 940 900 0 0 {name=l50 lab=hold}
C {lab_pin.sym} 980 930 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 980 900 0 0 {name=l52 lab=vss}
T {minimum} 920 950 0 0 0.2 0.2 {}

T {DEEP N-WELL} 0 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 0 1200 0 0 {name=D1 model=model__parasitic__diode_pw2dn_noresistor area=9 perim=12 spiceprefix=""}
C {lab_pin.sym} 0 1230 0 0 {name=l53 lab=vin_s}
C {lab_pin.sym} 0 1170 0 0 {name=l54 lab=vdda}
T {p-well of M1, 3 by 3 um} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 320 1200 0 0 {name=D2 model=model__parasitic__diode_ps2dn area=30 perim=22 spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 1170 0 0 {name=l56 lab=vdda}
T {deep n-well at vdda round the p-well, 6 by 5 um} 280 1250 0 0 0.2 0.2 {}

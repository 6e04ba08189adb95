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
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}

T {INPUT SWITCH} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vg}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vin_s}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {about 250 Ohm, small beside the 1 kOhm source} -40 50 0 0 0.2 0.2 {}

T {BOOT CAPACITOR} 300 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=10 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=cap_top}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=cap_bot}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=cap_top}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=cap_top}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3 W=10 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=cap_top}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=cap_bot}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=cap_top}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=cap_top}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M4 W=10 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=cap_top}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=cap_bot}
C {lab_pin.sym} 720 30 0 0 {name=l15 lab=cap_top}
C {lab_pin.sym} 720 0 0 0 {name=l16 lab=cap_top}
T {PMOS capacitors in their own well, held in inversion at Vgs = -vdda.
2 pF, ten times the load on vg, for Vgs within 10 %} 260 50 0 0 0.2 0.2 {}

T {CHARGE} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=vg}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=cap_top}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=cap_top}
T {well on cap_top, which rises above vdda} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=cap_bot}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=charge}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=vss}
T {minimum for a few ns recharge} 260 350 0 0 0.2 0.2 {}

T {BOOST} 600 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=vin}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=vg}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=cap_bot}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=vss}
T {lifts cap_bot to vin in a few ns} 560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l29 lab=cap_top}
C {lab_pin.sym} 880 300 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} 920 330 0 0 {name=l31 lab=vg}
C {lab_pin.sym} 920 300 0 0 {name=l32 lab=cap_top}
T {charges about 0.2 pF on vg in a few ns} 860 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=smp}
C {lab_pin.sym} 1220 330 0 0 {name=l35 lab=pgate}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=vdda}
T {minimum} 1160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l37 lab=pgate}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=vg}
C {lab_pin.sym} 1520 330 0 0 {name=l39 lab=cap_bot}
C {lab_pin.sym} 1520 300 0 0 {name=l40 lab=vss}
T {minimum, holds M8 at Vgs = -vdda} 1460 350 0 0 0.2 0.2 {}

T {GATE RESET} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=vg}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=vdda}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=clamp}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vss}
T {discharges vg within 1 ns, ahead of the plate drivers} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l45 lab=clamp}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=smp_b}
C {lab_pin.sym} 320 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l48 lab=vss}
T {same as M11} 260 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 580 600 0 0 {name=l50 lab=smp_b}
C {lab_pin.sym} 620 630 0 0 {name=l51 lab=clamp}
C {lab_pin.sym} 620 600 0 0 {name=l52 lab=vdda}
T {Holds clamp at vdda while tracking, so M11 never sees more than vdda across it.
It also lifts vg at the start of tracking, which turns on M10.} 560 650 0 0 0.2 0.2 {}

T {SMP INVERTER} 1200 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=smp}
C {lab_pin.sym} 1220 630 0 0 {name=l55 lab=smp_b}
C {lab_pin.sym} 1220 600 0 0 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l57 lab=smp_b}
C {lab_pin.sym} 1180 720 0 0 {name=l58 lab=smp}
C {lab_pin.sym} 1220 750 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=l60 lab=vss}
T {minimum logic} 1160 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 600 0 0 {name=M16 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 570 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 1330 600 0 0 {name=l64 lab=smp}
C {lab_pin.sym} 1370 630 0 0 {name=l65 lab=charge}
C {lab_pin.sym} 1370 600 0 0 {name=l66 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1350 720 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 690 0 0 {name=l67 lab=charge}
C {lab_pin.sym} 1330 720 0 0 {name=l68 lab=smp}
C {lab_pin.sym} 1370 750 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1370 720 0 0 {name=l70 lab=vss}
T {The slow pull-up holds M6 off until vg is low.
Otherwise M6 and M7 pull vin and the plates towards vss for a moment after smp falls.} 1310 790 0 0 0.2 0.2 {}

T {WIRE ESTIMATE} 1500 500 0 0 0.3 0.3 {}
C {capa.sym} 1500 630 0 0 {name=Cw_vg value=30f}
C {lab_pin.sym} 1500 600 0 0 {name=l61 lab=vg}
C {lab_pin.sym} 1500 660 0 0 {name=l62 lab=vss}
T {vg runs along all 32 sampling drivers} 1460 700 0 0 0.2 0.2 {}

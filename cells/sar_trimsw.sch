v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=t}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=plate}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=lsb}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vdda}
C {iopin.sym} -300 60 0 0 {name=p5 lab=vss}
T {Static bits, so every device is minimum size and adds the least junction capacitance to dac_lsb} -300 -220 0 0 0.3 0.3 {}
T {Inverter} 0 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=t}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=t_n}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=vdda}
T {minimum} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l5 lab=t_n}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=t}
C {lab_pin.sym} 20 -10 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -40 0 0 {name=l8 lab=vss}
T {minimum} 60 -50 0 0 0.2 0.2 {}
T {Plate to ground, capacitor in} 300 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -190 0 0 {name=l9 lab=plate}
C {lab_pin.sym} 280 -160 0 0 {name=l10 lab=t}
C {lab_pin.sym} 320 -130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 -160 0 0 {name=l12 lab=vss}
T {8 Ct at most, 80 ps} 360 -170 0 0 0.2 0.2 {}
T {Plate to dac_lsb, capacitor out} 600 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 0 {name=l13 lab=plate}
C {lab_pin.sym} 580 -160 0 0 {name=l14 lab=t_n}
C {lab_pin.sym} 620 -130 0 0 {name=l15 lab=lsb}
C {lab_pin.sym} 620 -160 0 0 {name=l16 lab=vss}
T {carries no charge, minimum} 660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l17 lab=plate}
C {lab_pin.sym} 580 -40 0 0 {name=l18 lab=t}
C {lab_pin.sym} 620 -10 0 0 {name=l19 lab=lsb}
C {lab_pin.sym} 620 -40 0 0 {name=l20 lab=vdda}
T {keeps the short closed near 0.95 VREF} 660 -50 0 0 0.2 0.2 {}

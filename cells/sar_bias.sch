v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -340 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 -140 0 0 {name=p1 lab=ibias}
C {opin.sym} -220 -110 0 0 {name=p2 lab=nb_cmp}
C {opin.sym} -220 -80 0 0 {name=p3 lab=nb_vmid}
C {iopin.sym} -300 -50 0 0 {name=p4 lab=vdda}
C {iopin.sym} -300 -20 0 0 {name=p5 lab=vss}

T {REFERENCE DIODE} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W=1 L=4 carries the 100 nA, so a W=k L=4 mirror carries k x 100 nA} -60 60 0 0 0.2 0.2 {}

T {ISOLATION} 220 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vdda}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=nb_cmp}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {long triode series device, about 0.1 MOhm, carries no DC current} 200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=vdda}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=nb_vmid}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {keeps latch kickback on nb_cmp away from nb_vmid} 460 90 0 0 0.2 0.2 {}

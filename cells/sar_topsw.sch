v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -100 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=top}
C {iopin.sym} -400 40 0 0 {name=p2 lab=lsb}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ref}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vmid}
C {ipin.sym} -400 160 0 0 {name=p5 lab=rst}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}

T {TOP AND REF SWITCHES} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=20 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst_d}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vmid}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {Standard Vt, because an LVT switch leaks nA once dac_top is near ground at ff_hot. About 4 kOhm at vmid at ss_cold and 21 pA off at 0 V at ff_hot. Wider switches inject more charge than the ratio below can match} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=7.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=rst_d}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vmid}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {M1 scaled by the ref to top capacitance, so both nodes take the same injection step. Set by track at tt, ss_cold and ff_hot} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=lsb}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=rst_d}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {only holds dac_lsb at vss, its injection reaches dac_top through Ca alone} 760 50 0 0 0.2 0.2 {}

T {HOLD CAPACITOR} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=C2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l15 lab=ref}
C {lab_pin.sym} 200 330 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l17 lab=ref}
C {lab_pin.sym} 400 330 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C4 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l19 lab=ref}
C {lab_pin.sym} 600 330 0 0 {name=l20 lab=vss}
T {4 x 100 fF, kT/C of 0.1 mV rms} -40 350 0 0 0.2 0.2 {}

T {RST BUFFER} 0 450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} -20 550 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 20 580 0 0 {name=l23 lab=rst_b}
C {lab_pin.sym} 20 550 0 0 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 670 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 640 0 0 {name=l25 lab=rst_b}
C {lab_pin.sym} -20 670 0 0 {name=l26 lab=rst}
C {lab_pin.sym} 20 700 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 670 0 0 {name=l28 lab=vss}
T {minimum} -40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 550 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 520 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 280 550 0 0 {name=l30 lab=rst_b}
C {lab_pin.sym} 320 580 0 0 {name=l31 lab=rst_d}
C {lab_pin.sym} 320 550 0 0 {name=l32 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 670 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 640 0 0 {name=l33 lab=rst_d}
C {lab_pin.sym} 280 670 0 0 {name=l34 lab=rst_b}
C {lab_pin.sym} 320 700 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 320 670 0 0 {name=l36 lab=vss}
T {edges near 1 ns on the 45 fF of switch gates, the same for top and ref} 260 720 0 0 0.2 0.2 {}

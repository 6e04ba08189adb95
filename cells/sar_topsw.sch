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
C {ipin.sym} -400 200 0 0 {name=p6 lab=smp}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}

T {TOP AND REF SWITCHES} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=20 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst_d}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vmid}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {Standard Vt, because an LVT switch leaks nA once dac_top is near ground at ff_hot. Wider switches inject more charge than the ratio below can match. Its gate floats while tracking and follows vmid through C5, so its resistance does not follow the charge that tracking throws into vmid} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 W=7.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=rst_d}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vmid}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {M1 scaled by the ref to top capacitance, so both nodes take the same injection step. Set by track at tt, ss_cold and ff_hot} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=lsb}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=rst_d}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {only holds dac_lsb at vss, its injection reaches dac_top through Ca alone} 600 50 0 0 0.2 0.2 {}

T {HOLD CAPACITOR} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=vss}
T {4 x 100 fF, kT/C of 0.1 mV rms} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 300 0 0 {name=C2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l15 lab=ref}
C {lab_pin.sym} 320 330 0 0 {name=l16 lab=vss}
T {same} 280 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 300 0 0 {name=C3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 270 0 0 {name=l17 lab=ref}
C {lab_pin.sym} 640 330 0 0 {name=l18 lab=vss}
T {same} 600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 300 0 0 {name=C4 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 270 0 0 {name=l19 lab=ref}
C {lab_pin.sym} 960 330 0 0 {name=l20 lab=vss}
T {same} 920 350 0 0 0.2 0.2 {}

T {RST BUFFER} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 20 630 0 0 {name=l23 lab=rst_a}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=vdda}
T {small, so the controller's buffer holds rst up with the supply while it ramps} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l25 lab=rst_a}
C {lab_pin.sym} 300 600 0 0 {name=l26 lab=rst}
C {lab_pin.sym} 340 630 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 340 600 0 0 {name=l28 lab=vss}
T {same} 280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 600 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 620 600 0 0 {name=l30 lab=rst_a}
C {lab_pin.sym} 660 630 0 0 {name=l31 lab=rst_c}
C {lab_pin.sym} 660 600 0 0 {name=l32 lab=vdda}
T {taper} 600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l33 lab=rst_c}
C {lab_pin.sym} 940 600 0 0 {name=l34 lab=rst_a}
C {lab_pin.sym} 980 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l36 lab=vss}
T {taper} 920 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=M17 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 1260 600 0 0 {name=l38 lab=rst_c}
C {lab_pin.sym} 1300 630 0 0 {name=l39 lab=rst_b}
C {lab_pin.sym} 1300 600 0 0 {name=l40 lab=vdda}
T {drives M6 and the wide M7} 1240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M18 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l41 lab=rst_b}
C {lab_pin.sym} 1580 600 0 0 {name=l42 lab=rst_c}
C {lab_pin.sym} 1620 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l44 lab=vss}
T {same} 1560 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 600 0 0 {name=M13 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 570 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 1900 600 0 0 {name=l46 lab=rst_dl}
C {lab_pin.sym} 1940 630 0 0 {name=l47 lab=pull}
C {lab_pin.sym} 1940 600 0 0 {name=l48 lab=vdda}
T {lets M6 charge rst_d for a few ns after rst rises, then, with M14, leaves rst_d floating at vdda. Gated by rst_dl next to the rail} 1880 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 600 0 0 {name=M14 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 570 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 2220 600 0 0 {name=l50 lab=smp}
C {lab_pin.sym} 2260 630 0 0 {name=l51 lab=pull}
C {lab_pin.sym} 2260 600 0 0 {name=l52 lab=vdda}
T {keeps rst_d driven whenever smp is low, so it floats only in the conversion's own tracking and never through a long reset, where leakage would let it droop} 2200 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 600 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 570 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 2540 600 0 0 {name=l54 lab=rst_c}
C {lab_pin.sym} 2580 630 0 0 {name=l55 lab=pull}
C {lab_pin.sym} 2580 600 0 0 {name=l56 lab=vdda}
T {holds pull at vdda from just before M6 turns off at the cut, so the rise of rst_b cannot lift the node past vdda} 2520 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 600 0 0 {name=M6 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 570 0 0 {name=l57 lab=pull}
C {lab_pin.sym} 2860 600 0 0 {name=l58 lab=rst_b}
C {lab_pin.sym} 2900 630 0 0 {name=l59 lab=rst_d}
C {lab_pin.sym} 2900 600 0 0 {name=l60 lab=vdda}
T {charges the switch gates and C5 within a nanosecond, so the top-plate switches close as quickly as with a driven gate} 2840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=M7 W=14 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 0 {name=l61 lab=rst_d}
C {lab_pin.sym} 3180 600 0 0 {name=l62 lab=rst_b}
C {lab_pin.sym} 3220 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3220 600 0 0 {name=l64 lab=vss}
T {edges near 1 ns on the 50 fF of switch gates and the 300 fF of C5, the same for top and ref} 3160 650 0 0 0.2 0.2 {}

T {FLOATING GATE} 0 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C5 model=cap_mim_m3_1 W=11.4 L=11.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l65 lab=rst_d}
C {lab_pin.sym} 0 930 0 0 {name=l66 lab=vmid}
T {300 fF, six times the switch gates, so the floating gate follows vmid to about 85 %. THD of the sampled charge at ss_cold went from -71 dB to -87.5 dB with it} -40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 900 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 870 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 300 900 0 0 {name=l68 lab=rst_d}
C {lab_pin.sym} 340 930 0 0 {name=l69 lab=rst_e}
C {lab_pin.sym} 340 900 0 0 {name=l70 lab=vdda}
T {minimum logic} 280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 900 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 870 0 0 {name=l71 lab=rst_e}
C {lab_pin.sym} 620 900 0 0 {name=l72 lab=rst_d}
C {lab_pin.sym} 660 930 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 660 900 0 0 {name=l74 lab=vss}
T {minimum logic} 600 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 900 0 0 {name=M10 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 870 0 0 {name=l75 lab=vdda}
C {lab_pin.sym} 940 900 0 0 {name=l76 lab=rst_e}
C {lab_pin.sym} 980 930 0 0 {name=l77 lab=rst_dl}
C {lab_pin.sym} 980 900 0 0 {name=l78 lab=vdda}
T {slow rise into M12, so M13 lets go some 5 ns after rst_d is up} 920 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 900 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 870 0 0 {name=l79 lab=rst_dl}
C {lab_pin.sym} 1260 900 0 0 {name=l80 lab=rst_e}
C {lab_pin.sym} 1300 930 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1300 900 0 0 {name=l82 lab=vss}
T {quick fall, so M13 is on again well before the next rst} 1240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M12 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1580 900 0 0 {name=l84 lab=rst_dl}
C {lab_pin.sym} 1620 930 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l86 lab=vss}
T {load of the delay} 1560 950 0 0 0.2 0.2 {}

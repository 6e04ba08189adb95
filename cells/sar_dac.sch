v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by sar_dac.py beside it. Edit the script, not this file.} -400 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=top}
C {iopin.sym} -400 20 0 0 {name=p1 lab=lsb}
C {iopin.sym} -400 40 0 0 {name=p2 lab=bm30}
C {iopin.sym} -400 60 0 0 {name=p3 lab=bm29}
C {iopin.sym} -400 80 0 0 {name=p4 lab=bm28}
C {iopin.sym} -400 100 0 0 {name=p5 lab=bm27}
C {iopin.sym} -400 120 0 0 {name=p6 lab=bm26}
C {iopin.sym} -400 140 0 0 {name=p7 lab=bm25}
C {iopin.sym} -400 160 0 0 {name=p8 lab=bm24}
C {iopin.sym} -400 180 0 0 {name=p9 lab=bm23}
C {iopin.sym} -400 200 0 0 {name=p10 lab=bm22}
C {iopin.sym} -400 220 0 0 {name=p11 lab=bm21}
C {iopin.sym} -400 240 0 0 {name=p12 lab=bm20}
C {iopin.sym} -400 260 0 0 {name=p13 lab=bm19}
C {iopin.sym} -400 280 0 0 {name=p14 lab=bm18}
C {iopin.sym} -400 300 0 0 {name=p15 lab=bm17}
C {iopin.sym} -400 320 0 0 {name=p16 lab=bm16}
C {iopin.sym} -400 340 0 0 {name=p17 lab=bm15}
C {iopin.sym} -400 360 0 0 {name=p18 lab=bm14}
C {iopin.sym} -400 380 0 0 {name=p19 lab=bm13}
C {iopin.sym} -400 400 0 0 {name=p20 lab=bm12}
C {iopin.sym} -400 420 0 0 {name=p21 lab=bm11}
C {iopin.sym} -400 440 0 0 {name=p22 lab=bm10}
C {iopin.sym} -400 460 0 0 {name=p23 lab=bm9}
C {iopin.sym} -400 480 0 0 {name=p24 lab=bm8}
C {iopin.sym} -400 500 0 0 {name=p25 lab=bm7}
C {iopin.sym} -400 520 0 0 {name=p26 lab=bm6}
C {iopin.sym} -400 540 0 0 {name=p27 lab=bm5}
C {iopin.sym} -400 560 0 0 {name=p28 lab=bm4}
C {iopin.sym} -400 580 0 0 {name=p29 lab=bm3}
C {iopin.sym} -400 600 0 0 {name=p30 lab=bm2}
C {iopin.sym} -400 620 0 0 {name=p31 lab=bm1}
C {iopin.sym} -400 640 0 0 {name=p32 lab=bm0}
C {iopin.sym} -400 660 0 0 {name=p33 lab=bsmp}
C {iopin.sym} -400 680 0 0 {name=p34 lab=bl4}
C {iopin.sym} -400 700 0 0 {name=p35 lab=bl3}
C {iopin.sym} -400 720 0 0 {name=p36 lab=bl2}
C {iopin.sym} -400 740 0 0 {name=p37 lab=bl1}
C {iopin.sym} -400 760 0 0 {name=p38 lab=bl0}
C {iopin.sym} -400 780 0 0 {name=p39 lab=bt3}
C {iopin.sym} -400 800 0 0 {name=p40 lab=bt2}
C {iopin.sym} -400 820 0 0 {name=p41 lab=bt1}
C {iopin.sym} -400 840 0 0 {name=p42 lab=bt0}
C {iopin.sym} -400 860 0 0 {name=p43 lab=vss}
T {MSB units} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1t lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l1b lab=bm0}
T {30.0 fF unit, top plate on dac_top} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C2 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l2t lab=top}
C {lab_pin.sym} 100 30 0 0 {name=l2b lab=bm1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C3 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3t lab=top}
C {lab_pin.sym} 200 30 0 0 {name=l3b lab=bm2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C4 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l4t lab=top}
C {lab_pin.sym} 300 30 0 0 {name=l4b lab=bm3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C5 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5t lab=top}
C {lab_pin.sym} 400 30 0 0 {name=l5b lab=bm4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C6 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l6t lab=top}
C {lab_pin.sym} 500 30 0 0 {name=l6b lab=bm5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C7 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7t lab=top}
C {lab_pin.sym} 600 30 0 0 {name=l7b lab=bm6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C8 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l8t lab=top}
C {lab_pin.sym} 700 30 0 0 {name=l8b lab=bm7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C9 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9t lab=top}
C {lab_pin.sym} 800 30 0 0 {name=l9b lab=bm8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C10 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l10t lab=top}
C {lab_pin.sym} 900 30 0 0 {name=l10b lab=bm9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C11 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11t lab=top}
C {lab_pin.sym} 1000 30 0 0 {name=l11b lab=bm10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C12 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l12t lab=top}
C {lab_pin.sym} 1100 30 0 0 {name=l12b lab=bm11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C13 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13t lab=top}
C {lab_pin.sym} 1200 30 0 0 {name=l13b lab=bm12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C14 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l14t lab=top}
C {lab_pin.sym} 1300 30 0 0 {name=l14b lab=bm13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C15 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l15t lab=top}
C {lab_pin.sym} 1400 30 0 0 {name=l15b lab=bm14}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C16 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l16t lab=top}
C {lab_pin.sym} 1500 30 0 0 {name=l16b lab=bm15}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C17 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17t lab=top}
C {lab_pin.sym} 1600 30 0 0 {name=l17b lab=bm16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C18 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l18t lab=top}
C {lab_pin.sym} 1700 30 0 0 {name=l18b lab=bm17}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C19 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l19t lab=top}
C {lab_pin.sym} 1800 30 0 0 {name=l19b lab=bm18}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C20 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l20t lab=top}
C {lab_pin.sym} 1900 30 0 0 {name=l20b lab=bm19}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C21 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l21t lab=top}
C {lab_pin.sym} 2000 30 0 0 {name=l21b lab=bm20}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C22 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l22t lab=top}
C {lab_pin.sym} 2100 30 0 0 {name=l22b lab=bm21}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=C23 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l23t lab=top}
C {lab_pin.sym} 2200 30 0 0 {name=l23b lab=bm22}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 0 0 0 {name=C24 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l24t lab=top}
C {lab_pin.sym} 2300 30 0 0 {name=l24b lab=bm23}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C25 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l25t lab=top}
C {lab_pin.sym} 2400 30 0 0 {name=l25b lab=bm24}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=C26 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l26t lab=top}
C {lab_pin.sym} 2500 30 0 0 {name=l26b lab=bm25}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C27 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l27t lab=top}
C {lab_pin.sym} 2600 30 0 0 {name=l27b lab=bm26}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=C28 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=l28t lab=top}
C {lab_pin.sym} 2700 30 0 0 {name=l28b lab=bm27}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C29 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l29t lab=top}
C {lab_pin.sym} 2800 30 0 0 {name=l29b lab=bm28}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 0 0 0 {name=C30 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=l30t lab=top}
C {lab_pin.sym} 2900 30 0 0 {name=l30b lab=bm29}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=C31 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l31t lab=top}
C {lab_pin.sym} 3000 30 0 0 {name=l31b lab=bm30}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 0 0 0 {name=C32 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l32t lab=top}
C {lab_pin.sym} 3100 30 0 0 {name=l32b lab=bsmp}
T {sample-only unit keeps the gain at 32 Cu} 3130 -10 0 0 0.2 0.2 {}
T {Bridge} 0 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C33 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l33t lab=top}
C {lab_pin.sym} 0 330 0 0 {name=l33b lab=lsb}
T {one rectangle of (32 Cu + 107.6 fF)/31 = 34.45 fF, bottom plate on dac_lsb} 30 290 0 0 0.2 0.2 {}
T {LSB segment} 0 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C34 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l34t lab=lsb}
C {lab_pin.sym} 0 630 0 0 {name=l34b lab=bl4}
T {bit 4, 16 units} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=C35 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l35t lab=lsb}
C {lab_pin.sym} 100 630 0 0 {name=l35b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C36 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l36t lab=lsb}
C {lab_pin.sym} 200 630 0 0 {name=l36b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C37 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l37t lab=lsb}
C {lab_pin.sym} 300 630 0 0 {name=l37b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C38 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l38t lab=lsb}
C {lab_pin.sym} 400 630 0 0 {name=l38b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C39 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l39t lab=lsb}
C {lab_pin.sym} 500 630 0 0 {name=l39b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C40 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l40t lab=lsb}
C {lab_pin.sym} 600 630 0 0 {name=l40b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=C41 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l41t lab=lsb}
C {lab_pin.sym} 700 630 0 0 {name=l41b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C42 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l42t lab=lsb}
C {lab_pin.sym} 800 630 0 0 {name=l42b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=C43 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l43t lab=lsb}
C {lab_pin.sym} 900 630 0 0 {name=l43b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=C44 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l44t lab=lsb}
C {lab_pin.sym} 1000 630 0 0 {name=l44b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=C45 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l45t lab=lsb}
C {lab_pin.sym} 1100 630 0 0 {name=l45b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C46 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l46t lab=lsb}
C {lab_pin.sym} 1200 630 0 0 {name=l46b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=C47 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l47t lab=lsb}
C {lab_pin.sym} 1300 630 0 0 {name=l47b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=C48 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l48t lab=lsb}
C {lab_pin.sym} 1400 630 0 0 {name=l48b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=C49 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l49t lab=lsb}
C {lab_pin.sym} 1500 630 0 0 {name=l49b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C50 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l50t lab=lsb}
C {lab_pin.sym} 1600 630 0 0 {name=l50b lab=bl3}
T {bit 3, 8 units} 1630 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 600 0 0 {name=C51 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l51t lab=lsb}
C {lab_pin.sym} 1700 630 0 0 {name=l51b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=C52 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l52t lab=lsb}
C {lab_pin.sym} 1800 630 0 0 {name=l52b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 600 0 0 {name=C53 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 570 0 0 {name=l53t lab=lsb}
C {lab_pin.sym} 1900 630 0 0 {name=l53b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=C54 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l54t lab=lsb}
C {lab_pin.sym} 2000 630 0 0 {name=l54b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=C55 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l55t lab=lsb}
C {lab_pin.sym} 2100 630 0 0 {name=l55b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 600 0 0 {name=C56 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l56t lab=lsb}
C {lab_pin.sym} 2200 630 0 0 {name=l56b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 600 0 0 {name=C57 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 570 0 0 {name=l57t lab=lsb}
C {lab_pin.sym} 2300 630 0 0 {name=l57b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=C58 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l58t lab=lsb}
C {lab_pin.sym} 2400 630 0 0 {name=l58b lab=bl2}
T {bit 2, 4 units} 2430 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 600 0 0 {name=C59 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 570 0 0 {name=l59t lab=lsb}
C {lab_pin.sym} 2500 630 0 0 {name=l59b lab=bl2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 600 0 0 {name=C60 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 570 0 0 {name=l60t lab=lsb}
C {lab_pin.sym} 2600 630 0 0 {name=l60b lab=bl2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 600 0 0 {name=C61 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 570 0 0 {name=l61t lab=lsb}
C {lab_pin.sym} 2700 630 0 0 {name=l61b lab=bl2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 600 0 0 {name=C62 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 0 {name=l62t lab=lsb}
C {lab_pin.sym} 2800 630 0 0 {name=l62b lab=bl1}
T {bit 1, 2 units} 2830 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 600 0 0 {name=C63 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 570 0 0 {name=l63t lab=lsb}
C {lab_pin.sym} 2900 630 0 0 {name=l63b lab=bl1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 600 0 0 {name=C64 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 570 0 0 {name=l64t lab=lsb}
C {lab_pin.sym} 3000 630 0 0 {name=l64b lab=bl0}
T {bit 0, 1 units} 3030 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 600 0 0 {name=C65 model=cap_mim_m3_1 W=3.72 L=3.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 570 0 0 {name=l65t lab=lsb}
C {lab_pin.sym} 3100 630 0 0 {name=l65b lab=vss}
T {dummy unit} 3130 590 0 0 0.2 0.2 {}
T {Trim array} 0 780 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C66 model=cap_mim_m3_1 W=1.86 L=1.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l66t lab=lsb}
C {lab_pin.sym} 0 930 0 0 {name=l66b lab=bt3}
T {8.08 fF (0.27 Cu), about 0.24 LSB a step} 30 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 900 0 0 {name=C67 model=cap_mim_m3_1 W=1.86 L=1.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 870 0 0 {name=l67t lab=lsb}
C {lab_pin.sym} 100 930 0 0 {name=l67b lab=bt3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=C68 model=cap_mim_m3_1 W=1.86 L=1.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l68t lab=lsb}
C {lab_pin.sym} 200 930 0 0 {name=l68b lab=bt3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=C69 model=cap_mim_m3_1 W=1.86 L=1.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l69t lab=lsb}
C {lab_pin.sym} 300 930 0 0 {name=l69b lab=bt3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=C70 model=cap_mim_m3_1 W=1.86 L=1.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l70t lab=lsb}
C {lab_pin.sym} 400 930 0 0 {name=l70b lab=bt3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=C71 model=cap_mim_m3_1 W=1.86 L=1.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l71t lab=lsb}
C {lab_pin.sym} 500 930 0 0 {name=l71b lab=bt3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=C72 model=cap_mim_m3_1 W=1.86 L=1.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l72t lab=lsb}
C {lab_pin.sym} 600 930 0 0 {name=l72b lab=bt3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 900 0 0 {name=C73 model=cap_mim_m3_1 W=1.86 L=1.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=l73t lab=lsb}
C {lab_pin.sym} 700 930 0 0 {name=l73b lab=bt3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=C74 model=cap_mim_m3_1 W=1.86 L=1.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l74t lab=lsb}
C {lab_pin.sym} 800 930 0 0 {name=l74b lab=bt2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=C75 model=cap_mim_m3_1 W=1.86 L=1.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l75t lab=lsb}
C {lab_pin.sym} 900 930 0 0 {name=l75b lab=bt2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=C76 model=cap_mim_m3_1 W=1.86 L=1.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l76t lab=lsb}
C {lab_pin.sym} 1000 930 0 0 {name=l76b lab=bt2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 900 0 0 {name=C77 model=cap_mim_m3_1 W=1.86 L=1.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 870 0 0 {name=l77t lab=lsb}
C {lab_pin.sym} 1100 930 0 0 {name=l77b lab=bt2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=C78 model=cap_mim_m3_1 W=1.86 L=1.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l78t lab=lsb}
C {lab_pin.sym} 1200 930 0 0 {name=l78b lab=bt1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 900 0 0 {name=C79 model=cap_mim_m3_1 W=1.86 L=1.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 870 0 0 {name=l79t lab=lsb}
C {lab_pin.sym} 1300 930 0 0 {name=l79b lab=bt1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 900 0 0 {name=C80 model=cap_mim_m3_1 W=1.86 L=1.86 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=l80t lab=lsb}
C {lab_pin.sym} 1400 930 0 0 {name=l80b lab=bt0}

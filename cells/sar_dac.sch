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
T {MSB units, each as two halves mirrored through the array's centre} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1t lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l1b lab=bm0}
T {half of a 30.5 fF unit, top plate on dac_top} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C2 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l2t lab=top}
C {lab_pin.sym} 100 30 0 0 {name=l2b lab=bm0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C3 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3t lab=top}
C {lab_pin.sym} 200 30 0 0 {name=l3b lab=bm1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C4 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l4t lab=top}
C {lab_pin.sym} 300 30 0 0 {name=l4b lab=bm1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C5 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5t lab=top}
C {lab_pin.sym} 400 30 0 0 {name=l5b lab=bm2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C6 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l6t lab=top}
C {lab_pin.sym} 500 30 0 0 {name=l6b lab=bm2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C7 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7t lab=top}
C {lab_pin.sym} 600 30 0 0 {name=l7b lab=bm3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C8 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l8t lab=top}
C {lab_pin.sym} 700 30 0 0 {name=l8b lab=bm3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C9 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9t lab=top}
C {lab_pin.sym} 800 30 0 0 {name=l9b lab=bm4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C10 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l10t lab=top}
C {lab_pin.sym} 900 30 0 0 {name=l10b lab=bm4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C11 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11t lab=top}
C {lab_pin.sym} 1000 30 0 0 {name=l11b lab=bm5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C12 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l12t lab=top}
C {lab_pin.sym} 1100 30 0 0 {name=l12b lab=bm5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C13 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13t lab=top}
C {lab_pin.sym} 1200 30 0 0 {name=l13b lab=bm6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C14 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l14t lab=top}
C {lab_pin.sym} 1300 30 0 0 {name=l14b lab=bm6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C15 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l15t lab=top}
C {lab_pin.sym} 1400 30 0 0 {name=l15b lab=bm7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C16 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l16t lab=top}
C {lab_pin.sym} 1500 30 0 0 {name=l16b lab=bm7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C17 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17t lab=top}
C {lab_pin.sym} 1600 30 0 0 {name=l17b lab=bm8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C18 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l18t lab=top}
C {lab_pin.sym} 1700 30 0 0 {name=l18b lab=bm8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C19 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l19t lab=top}
C {lab_pin.sym} 1800 30 0 0 {name=l19b lab=bm9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C20 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l20t lab=top}
C {lab_pin.sym} 1900 30 0 0 {name=l20b lab=bm9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C21 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l21t lab=top}
C {lab_pin.sym} 2000 30 0 0 {name=l21b lab=bm10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C22 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l22t lab=top}
C {lab_pin.sym} 2100 30 0 0 {name=l22b lab=bm10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=C23 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l23t lab=top}
C {lab_pin.sym} 2200 30 0 0 {name=l23b lab=bm11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 0 0 0 {name=C24 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l24t lab=top}
C {lab_pin.sym} 2300 30 0 0 {name=l24b lab=bm11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C25 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l25t lab=top}
C {lab_pin.sym} 2400 30 0 0 {name=l25b lab=bm12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=C26 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l26t lab=top}
C {lab_pin.sym} 2500 30 0 0 {name=l26b lab=bm12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C27 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l27t lab=top}
C {lab_pin.sym} 2600 30 0 0 {name=l27b lab=bm13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=C28 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=l28t lab=top}
C {lab_pin.sym} 2700 30 0 0 {name=l28b lab=bm13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C29 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l29t lab=top}
C {lab_pin.sym} 2800 30 0 0 {name=l29b lab=bm14}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 0 0 0 {name=C30 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=l30t lab=top}
C {lab_pin.sym} 2900 30 0 0 {name=l30b lab=bm14}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=C31 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l31t lab=top}
C {lab_pin.sym} 3000 30 0 0 {name=l31b lab=bm15}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 0 0 0 {name=C32 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l32t lab=top}
C {lab_pin.sym} 3100 30 0 0 {name=l32b lab=bm15}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=C33 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l33t lab=top}
C {lab_pin.sym} 3200 30 0 0 {name=l33b lab=bm16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 0 0 0 {name=C34 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 0 {name=l34t lab=top}
C {lab_pin.sym} 3300 30 0 0 {name=l34b lab=bm16}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 0 0 0 {name=C35 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 0 {name=l35t lab=top}
C {lab_pin.sym} 3400 30 0 0 {name=l35b lab=bm17}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 0 0 0 {name=C36 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 0 {name=l36t lab=top}
C {lab_pin.sym} 3500 30 0 0 {name=l36b lab=bm17}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 0 0 0 {name=C37 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l37t lab=top}
C {lab_pin.sym} 3600 30 0 0 {name=l37b lab=bm18}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 0 0 0 {name=C38 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 0 {name=l38t lab=top}
C {lab_pin.sym} 3700 30 0 0 {name=l38b lab=bm18}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 0 0 0 {name=C39 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 0 {name=l39t lab=top}
C {lab_pin.sym} 3800 30 0 0 {name=l39b lab=bm19}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 0 0 0 {name=C40 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 -30 0 0 {name=l40t lab=top}
C {lab_pin.sym} 3900 30 0 0 {name=l40b lab=bm19}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 0 0 0 {name=C41 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l41t lab=top}
C {lab_pin.sym} 4000 30 0 0 {name=l41b lab=bm20}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 0 0 0 {name=C42 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4100 -30 0 0 {name=l42t lab=top}
C {lab_pin.sym} 4100 30 0 0 {name=l42b lab=bm20}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 0 0 0 {name=C43 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 0 {name=l43t lab=top}
C {lab_pin.sym} 4200 30 0 0 {name=l43b lab=bm21}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 0 0 0 {name=C44 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4300 -30 0 0 {name=l44t lab=top}
C {lab_pin.sym} 4300 30 0 0 {name=l44b lab=bm21}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 0 0 0 {name=C45 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 0 {name=l45t lab=top}
C {lab_pin.sym} 4400 30 0 0 {name=l45b lab=bm22}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 0 0 0 {name=C46 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 -30 0 0 {name=l46t lab=top}
C {lab_pin.sym} 4500 30 0 0 {name=l46b lab=bm22}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 0 0 0 {name=C47 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4600 -30 0 0 {name=l47t lab=top}
C {lab_pin.sym} 4600 30 0 0 {name=l47b lab=bm23}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 0 0 0 {name=C48 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4700 -30 0 0 {name=l48t lab=top}
C {lab_pin.sym} 4700 30 0 0 {name=l48b lab=bm23}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 0 0 0 {name=C49 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 0 {name=l49t lab=top}
C {lab_pin.sym} 4800 30 0 0 {name=l49b lab=bm24}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 0 0 0 {name=C50 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4900 -30 0 0 {name=l50t lab=top}
C {lab_pin.sym} 4900 30 0 0 {name=l50b lab=bm24}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 0 0 0 {name=C51 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 -30 0 0 {name=l51t lab=top}
C {lab_pin.sym} 5000 30 0 0 {name=l51b lab=bm25}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 0 0 0 {name=C52 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5100 -30 0 0 {name=l52t lab=top}
C {lab_pin.sym} 5100 30 0 0 {name=l52b lab=bm25}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 0 0 0 {name=C53 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5200 -30 0 0 {name=l53t lab=top}
C {lab_pin.sym} 5200 30 0 0 {name=l53b lab=bm26}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5300 0 0 0 {name=C54 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5300 -30 0 0 {name=l54t lab=top}
C {lab_pin.sym} 5300 30 0 0 {name=l54b lab=bm26}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 0 0 0 {name=C55 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 -30 0 0 {name=l55t lab=top}
C {lab_pin.sym} 5400 30 0 0 {name=l55b lab=bm27}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 0 0 0 {name=C56 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5500 -30 0 0 {name=l56t lab=top}
C {lab_pin.sym} 5500 30 0 0 {name=l56b lab=bm27}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 0 0 0 {name=C57 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5600 -30 0 0 {name=l57t lab=top}
C {lab_pin.sym} 5600 30 0 0 {name=l57b lab=bm28}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 0 0 0 {name=C58 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5700 -30 0 0 {name=l58t lab=top}
C {lab_pin.sym} 5700 30 0 0 {name=l58b lab=bm28}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 0 0 0 {name=C59 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5800 -30 0 0 {name=l59t lab=top}
C {lab_pin.sym} 5800 30 0 0 {name=l59b lab=bm29}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5900 0 0 0 {name=C60 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5900 -30 0 0 {name=l60t lab=top}
C {lab_pin.sym} 5900 30 0 0 {name=l60b lab=bm29}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 0 0 0 {name=C61 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 -30 0 0 {name=l61t lab=top}
C {lab_pin.sym} 6000 30 0 0 {name=l61b lab=bm30}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6100 0 0 0 {name=C62 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 6100 -30 0 0 {name=l62t lab=top}
C {lab_pin.sym} 6100 30 0 0 {name=l62b lab=bm30}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6200 0 0 0 {name=C63 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 6200 -30 0 0 {name=l63t lab=top}
C {lab_pin.sym} 6200 30 0 0 {name=l63b lab=bsmp}
T {sample-only unit keeps the gain at 32 Cu} 6230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 0 0 0 {name=C64 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 6300 -30 0 0 {name=l64t lab=top}
C {lab_pin.sym} 6300 30 0 0 {name=l64b lab=bsmp}
T {Bridge} 0 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C65 model=cap_mim_m3_1 W=1.43 L=10.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l65t lab=top}
C {lab_pin.sym} 0 330 0 0 {name=l65b lab=lsb}
T {bar of (32 Cu + 109.0 fF)/31 = 35.05 fF, perimeter over area 1.59 /um to track the half units (1.55 /um), bottom plate on dac_lsb so its substrate parasitic only adds to Cx} 30 290 0 0 0.2 0.2 {}
T {LSB segment, every bit and the dummy as half units in mirrored pairs} 0 480 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C66 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l66t lab=lsb}
C {lab_pin.sym} 0 630 0 0 {name=l66b lab=bl4}
T {bit 4, 16 units as 32 halves} 30 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=C67 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l67t lab=lsb}
C {lab_pin.sym} 100 630 0 0 {name=l67b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C68 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l68t lab=lsb}
C {lab_pin.sym} 200 630 0 0 {name=l68b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C69 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l69t lab=lsb}
C {lab_pin.sym} 300 630 0 0 {name=l69b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C70 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l70t lab=lsb}
C {lab_pin.sym} 400 630 0 0 {name=l70b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C71 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l71t lab=lsb}
C {lab_pin.sym} 500 630 0 0 {name=l71b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C72 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l72t lab=lsb}
C {lab_pin.sym} 600 630 0 0 {name=l72b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=C73 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l73t lab=lsb}
C {lab_pin.sym} 700 630 0 0 {name=l73b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C74 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l74t lab=lsb}
C {lab_pin.sym} 800 630 0 0 {name=l74b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=C75 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l75t lab=lsb}
C {lab_pin.sym} 900 630 0 0 {name=l75b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=C76 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l76t lab=lsb}
C {lab_pin.sym} 1000 630 0 0 {name=l76b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=C77 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l77t lab=lsb}
C {lab_pin.sym} 1100 630 0 0 {name=l77b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C78 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l78t lab=lsb}
C {lab_pin.sym} 1200 630 0 0 {name=l78b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=C79 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l79t lab=lsb}
C {lab_pin.sym} 1300 630 0 0 {name=l79b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=C80 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l80t lab=lsb}
C {lab_pin.sym} 1400 630 0 0 {name=l80b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=C81 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l81t lab=lsb}
C {lab_pin.sym} 1500 630 0 0 {name=l81b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C82 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l82t lab=lsb}
C {lab_pin.sym} 1600 630 0 0 {name=l82b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 600 0 0 {name=C83 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l83t lab=lsb}
C {lab_pin.sym} 1700 630 0 0 {name=l83b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=C84 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l84t lab=lsb}
C {lab_pin.sym} 1800 630 0 0 {name=l84b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 600 0 0 {name=C85 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 570 0 0 {name=l85t lab=lsb}
C {lab_pin.sym} 1900 630 0 0 {name=l85b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=C86 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l86t lab=lsb}
C {lab_pin.sym} 2000 630 0 0 {name=l86b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=C87 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l87t lab=lsb}
C {lab_pin.sym} 2100 630 0 0 {name=l87b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 600 0 0 {name=C88 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l88t lab=lsb}
C {lab_pin.sym} 2200 630 0 0 {name=l88b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 600 0 0 {name=C89 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 570 0 0 {name=l89t lab=lsb}
C {lab_pin.sym} 2300 630 0 0 {name=l89b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=C90 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l90t lab=lsb}
C {lab_pin.sym} 2400 630 0 0 {name=l90b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 600 0 0 {name=C91 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 570 0 0 {name=l91t lab=lsb}
C {lab_pin.sym} 2500 630 0 0 {name=l91b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 600 0 0 {name=C92 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 570 0 0 {name=l92t lab=lsb}
C {lab_pin.sym} 2600 630 0 0 {name=l92b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 600 0 0 {name=C93 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 570 0 0 {name=l93t lab=lsb}
C {lab_pin.sym} 2700 630 0 0 {name=l93b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 600 0 0 {name=C94 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 0 {name=l94t lab=lsb}
C {lab_pin.sym} 2800 630 0 0 {name=l94b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 600 0 0 {name=C95 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 570 0 0 {name=l95t lab=lsb}
C {lab_pin.sym} 2900 630 0 0 {name=l95b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 600 0 0 {name=C96 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 570 0 0 {name=l96t lab=lsb}
C {lab_pin.sym} 3000 630 0 0 {name=l96b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 600 0 0 {name=C97 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 570 0 0 {name=l97t lab=lsb}
C {lab_pin.sym} 3100 630 0 0 {name=l97b lab=bl4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 600 0 0 {name=C98 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 570 0 0 {name=l98t lab=lsb}
C {lab_pin.sym} 3200 630 0 0 {name=l98b lab=bl3}
T {bit 3, 8 units as 16 halves} 3230 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 600 0 0 {name=C99 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 570 0 0 {name=l99t lab=lsb}
C {lab_pin.sym} 3300 630 0 0 {name=l99b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 600 0 0 {name=C100 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 570 0 0 {name=l100t lab=lsb}
C {lab_pin.sym} 3400 630 0 0 {name=l100b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 600 0 0 {name=C101 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 570 0 0 {name=l101t lab=lsb}
C {lab_pin.sym} 3500 630 0 0 {name=l101b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 600 0 0 {name=C102 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 570 0 0 {name=l102t lab=lsb}
C {lab_pin.sym} 3600 630 0 0 {name=l102b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 600 0 0 {name=C103 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 570 0 0 {name=l103t lab=lsb}
C {lab_pin.sym} 3700 630 0 0 {name=l103b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 600 0 0 {name=C104 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3800 570 0 0 {name=l104t lab=lsb}
C {lab_pin.sym} 3800 630 0 0 {name=l104b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 600 0 0 {name=C105 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 570 0 0 {name=l105t lab=lsb}
C {lab_pin.sym} 3900 630 0 0 {name=l105b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 600 0 0 {name=C106 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 570 0 0 {name=l106t lab=lsb}
C {lab_pin.sym} 4000 630 0 0 {name=l106b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 600 0 0 {name=C107 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4100 570 0 0 {name=l107t lab=lsb}
C {lab_pin.sym} 4100 630 0 0 {name=l107b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 600 0 0 {name=C108 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 570 0 0 {name=l108t lab=lsb}
C {lab_pin.sym} 4200 630 0 0 {name=l108b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 600 0 0 {name=C109 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4300 570 0 0 {name=l109t lab=lsb}
C {lab_pin.sym} 4300 630 0 0 {name=l109b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 600 0 0 {name=C110 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 570 0 0 {name=l110t lab=lsb}
C {lab_pin.sym} 4400 630 0 0 {name=l110b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 600 0 0 {name=C111 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 570 0 0 {name=l111t lab=lsb}
C {lab_pin.sym} 4500 630 0 0 {name=l111b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 600 0 0 {name=C112 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4600 570 0 0 {name=l112t lab=lsb}
C {lab_pin.sym} 4600 630 0 0 {name=l112b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 600 0 0 {name=C113 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4700 570 0 0 {name=l113t lab=lsb}
C {lab_pin.sym} 4700 630 0 0 {name=l113b lab=bl3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 600 0 0 {name=C114 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 570 0 0 {name=l114t lab=lsb}
C {lab_pin.sym} 4800 630 0 0 {name=l114b lab=bl2}
T {bit 2, 4 units as 8 halves} 4830 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 600 0 0 {name=C115 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 4900 570 0 0 {name=l115t lab=lsb}
C {lab_pin.sym} 4900 630 0 0 {name=l115b lab=bl2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 600 0 0 {name=C116 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 570 0 0 {name=l116t lab=lsb}
C {lab_pin.sym} 5000 630 0 0 {name=l116b lab=bl2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 600 0 0 {name=C117 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5100 570 0 0 {name=l117t lab=lsb}
C {lab_pin.sym} 5100 630 0 0 {name=l117b lab=bl2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 600 0 0 {name=C118 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5200 570 0 0 {name=l118t lab=lsb}
C {lab_pin.sym} 5200 630 0 0 {name=l118b lab=bl2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5300 600 0 0 {name=C119 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5300 570 0 0 {name=l119t lab=lsb}
C {lab_pin.sym} 5300 630 0 0 {name=l119b lab=bl2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 600 0 0 {name=C120 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5400 570 0 0 {name=l120t lab=lsb}
C {lab_pin.sym} 5400 630 0 0 {name=l120b lab=bl2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 600 0 0 {name=C121 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5500 570 0 0 {name=l121t lab=lsb}
C {lab_pin.sym} 5500 630 0 0 {name=l121b lab=bl2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 600 0 0 {name=C122 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5600 570 0 0 {name=l122t lab=lsb}
C {lab_pin.sym} 5600 630 0 0 {name=l122b lab=bl1}
T {bit 1, 2 units as 4 halves} 5630 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 600 0 0 {name=C123 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5700 570 0 0 {name=l123t lab=lsb}
C {lab_pin.sym} 5700 630 0 0 {name=l123b lab=bl1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 600 0 0 {name=C124 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5800 570 0 0 {name=l124t lab=lsb}
C {lab_pin.sym} 5800 630 0 0 {name=l124b lab=bl1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5900 600 0 0 {name=C125 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 5900 570 0 0 {name=l125t lab=lsb}
C {lab_pin.sym} 5900 630 0 0 {name=l125b lab=bl1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 600 0 0 {name=C126 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 570 0 0 {name=l126t lab=lsb}
C {lab_pin.sym} 6000 630 0 0 {name=l126b lab=bl0}
T {bit 0, 1 units as 2 halves} 6030 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6100 600 0 0 {name=C127 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 6100 570 0 0 {name=l127t lab=lsb}
C {lab_pin.sym} 6100 630 0 0 {name=l127b lab=bl0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6200 600 0 0 {name=C128 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 6200 570 0 0 {name=l128t lab=lsb}
C {lab_pin.sym} 6200 630 0 0 {name=l128b lab=vss}
T {dummy unit as two halves} 6230 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 600 0 0 {name=C129 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {lab_pin.sym} 6300 570 0 0 {name=l129t lab=lsb}
C {lab_pin.sym} 6300 630 0 0 {name=l129b lab=vss}
T {Trim array} 0 780 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C130 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l130t lab=lsb}
C {lab_pin.sym} 0 930 0 0 {name=l130b lab=bt3}
T {8.25 fF (0.270 Cu), about 0.24 LSB a step} 30 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 900 0 0 {name=C131 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 870 0 0 {name=l131t lab=lsb}
C {lab_pin.sym} 100 930 0 0 {name=l131b lab=bt3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=C132 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l132t lab=lsb}
C {lab_pin.sym} 200 930 0 0 {name=l132b lab=bt3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=C133 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l133t lab=lsb}
C {lab_pin.sym} 300 930 0 0 {name=l133b lab=bt3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=C134 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l134t lab=lsb}
C {lab_pin.sym} 400 930 0 0 {name=l134b lab=bt3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=C135 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l135t lab=lsb}
C {lab_pin.sym} 500 930 0 0 {name=l135b lab=bt3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=C136 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l136t lab=lsb}
C {lab_pin.sym} 600 930 0 0 {name=l136b lab=bt3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 900 0 0 {name=C137 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=l137t lab=lsb}
C {lab_pin.sym} 700 930 0 0 {name=l137b lab=bt3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=C138 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l138t lab=lsb}
C {lab_pin.sym} 800 930 0 0 {name=l138b lab=bt2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=C139 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l139t lab=lsb}
C {lab_pin.sym} 900 930 0 0 {name=l139b lab=bt2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=C140 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l140t lab=lsb}
C {lab_pin.sym} 1000 930 0 0 {name=l140b lab=bt2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 900 0 0 {name=C141 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 870 0 0 {name=l141t lab=lsb}
C {lab_pin.sym} 1100 930 0 0 {name=l141b lab=bt2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=C142 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l142t lab=lsb}
C {lab_pin.sym} 1200 930 0 0 {name=l142b lab=bt1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 900 0 0 {name=C143 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 870 0 0 {name=l143t lab=lsb}
C {lab_pin.sym} 1300 930 0 0 {name=l143b lab=bt1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 900 0 0 {name=C144 model=cap_mim_m3_1 W=1.26 L=1.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=l144t lab=lsb}
C {lab_pin.sym} 1400 930 0 0 {name=l144b lab=bt0}
T {bt0 as two halves, mirrored in the array} 1430 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 900 0 0 {name=C145 model=cap_mim_m3_1 W=1.26 L=1.26 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l145t lab=lsb}
C {lab_pin.sym} 1500 930 0 0 {name=l145b lab=bt0}

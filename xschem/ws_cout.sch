v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=RAMP}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSSA}
T {32 UNITS OF 1.25 PF, TOP PLATE ON RAMP} 0 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -100 0 0 {name=C1 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 1 {name=l1 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 100 -70 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -100 0 0 {name=C2 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l3 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 220 -70 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -100 0 0 {name=C3 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l5 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 340 -70 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -100 0 0 {name=C4 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -130 0 1 {name=l7 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 460 -70 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -100 0 0 {name=C5 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 -130 0 1 {name=l9 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 580 -70 0 1 {name=l10 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=C6 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l11 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 700 -70 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -100 0 0 {name=C7 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l13 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 820 -70 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -100 0 0 {name=C8 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 -130 0 1 {name=l15 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 940 -70 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 50 0 0 {name=C9 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 20 0 1 {name=l17 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 100 80 0 1 {name=l18 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 50 0 0 {name=C10 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 20 0 1 {name=l19 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 220 80 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 50 0 0 {name=C11 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 20 0 1 {name=l21 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 340 80 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 50 0 0 {name=C12 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 20 0 1 {name=l23 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 460 80 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 50 0 0 {name=C13 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 20 0 1 {name=l25 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 580 80 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 50 0 0 {name=C14 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 20 0 1 {name=l27 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 700 80 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 50 0 0 {name=C15 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l29 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 820 80 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 50 0 0 {name=C16 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 20 0 1 {name=l31 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 940 80 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=C17 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 1 {name=l33 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 100 230 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 200 0 0 {name=C18 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l35 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 220 230 0 1 {name=l36 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 200 0 0 {name=C19 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l37 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 340 230 0 1 {name=l38 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 200 0 0 {name=C20 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 170 0 1 {name=l39 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 460 230 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 200 0 0 {name=C21 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l41 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 580 230 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=C22 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l43 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 700 230 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 200 0 0 {name=C23 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l45 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 820 230 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 200 0 0 {name=C24 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 170 0 1 {name=l47 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 940 230 0 1 {name=l48 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 350 0 0 {name=C25 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 320 0 1 {name=l49 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 100 380 0 1 {name=l50 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 350 0 0 {name=C26 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 320 0 1 {name=l51 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 220 380 0 1 {name=l52 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 350 0 0 {name=C27 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 320 0 1 {name=l53 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 340 380 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 350 0 0 {name=C28 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 320 0 1 {name=l55 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 460 380 0 1 {name=l56 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 350 0 0 {name=C29 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 320 0 1 {name=l57 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 580 380 0 1 {name=l58 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 350 0 0 {name=C30 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 320 0 1 {name=l59 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 700 380 0 1 {name=l60 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 350 0 0 {name=C31 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l61 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 820 380 0 1 {name=l62 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 350 0 0 {name=C32 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 320 0 1 {name=l63 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 940 380 0 1 {name=l64 sig_type=std_logic lab=VSSA}

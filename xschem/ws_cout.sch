v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=RAMP}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSSA}
T {32 STACKED UNITS OF 2.5 PF, RAMP ON THE SHARED METAL4 PLATE} 0 -250 0 0 0.2 0.2 {}
T {80 pF: the ramp's shot noise goes as 1 / sqrt(C_TOT), and C_O narrows the load spread of the ramp current} 0 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 100 120 0 0 {name=C1B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 90 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 100 150 0 1 {name=l4 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 0 0 0 {name=C2A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 220 120 0 0 {name=C2B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 150 0 1 {name=l8 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 0 0 {name=C3A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 340 30 0 1 {name=l10 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 340 120 0 0 {name=C3B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 90 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 340 150 0 1 {name=l12 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 0 0 {name=C4A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l13 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 460 30 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 460 120 0 0 {name=C4B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 90 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 460 150 0 1 {name=l16 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 0 0 0 {name=C5A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l17 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 580 30 0 1 {name=l18 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 580 120 0 0 {name=C5B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 90 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 580 150 0 1 {name=l20 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C6A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l21 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 700 30 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 700 120 0 0 {name=C6B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 90 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 700 150 0 1 {name=l24 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 0 0 0 {name=C7A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l25 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 820 30 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 820 120 0 0 {name=C7B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l27 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 150 0 1 {name=l28 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 0 0 0 {name=C8A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l29 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 940 30 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 940 120 0 0 {name=C8B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 90 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 940 150 0 1 {name=l32 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 0 0 0 {name=C9A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l33 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1060 30 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1060 120 0 0 {name=C9B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 90 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 150 0 1 {name=l36 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 0 0 0 {name=C10A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l37 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1180 30 0 1 {name=l38 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1180 120 0 0 {name=C10B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 90 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1180 150 0 1 {name=l40 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C11A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l41 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1300 30 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1300 120 0 0 {name=C11B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 90 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1300 150 0 1 {name=l44 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 0 0 0 {name=C12A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l45 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1420 30 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1420 120 0 0 {name=C12B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 150 0 1 {name=l48 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 0 0 0 {name=C13A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l49 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1540 30 0 1 {name=l50 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1540 120 0 0 {name=C13B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 90 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1540 150 0 1 {name=l52 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 0 0 0 {name=C14A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 1 {name=l53 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1660 30 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1660 120 0 0 {name=C14B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 90 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1660 150 0 1 {name=l56 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 0 0 0 {name=C15A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l57 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1780 30 0 1 {name=l58 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1780 120 0 0 {name=C15B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 90 0 1 {name=l59 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1780 150 0 1 {name=l60 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C16A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l61 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1900 30 0 1 {name=l62 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1900 120 0 0 {name=C16B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 90 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1900 150 0 1 {name=l64 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 260 0 0 {name=C17A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 230 0 1 {name=l65 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 100 290 0 1 {name=l66 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 100 380 0 0 {name=C17B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 350 0 1 {name=l67 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 100 410 0 1 {name=l68 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 260 0 0 {name=C18A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l69 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 220 290 0 1 {name=l70 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 220 380 0 0 {name=C18B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 410 0 1 {name=l72 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 260 0 0 {name=C19A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l73 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 340 290 0 1 {name=l74 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 340 380 0 0 {name=C19B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 350 0 1 {name=l75 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 340 410 0 1 {name=l76 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 260 0 0 {name=C20A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 230 0 1 {name=l77 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 460 290 0 1 {name=l78 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 460 380 0 0 {name=C20B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 350 0 1 {name=l79 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 460 410 0 1 {name=l80 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 260 0 0 {name=C21A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=l81 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 580 290 0 1 {name=l82 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 580 380 0 0 {name=C21B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 350 0 1 {name=l83 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 580 410 0 1 {name=l84 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 260 0 0 {name=C22A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 230 0 1 {name=l85 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 700 290 0 1 {name=l86 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 700 380 0 0 {name=C22B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 350 0 1 {name=l87 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 700 410 0 1 {name=l88 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 260 0 0 {name=C23A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l89 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 820 290 0 1 {name=l90 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 820 380 0 0 {name=C23B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l91 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 410 0 1 {name=l92 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 260 0 0 {name=C24A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 230 0 1 {name=l93 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 940 290 0 1 {name=l94 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 940 380 0 0 {name=C24B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 350 0 1 {name=l95 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 940 410 0 1 {name=l96 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 260 0 0 {name=C25A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l97 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1060 290 0 1 {name=l98 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1060 380 0 0 {name=C25B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 350 0 1 {name=l99 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1060 410 0 1 {name=l100 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 260 0 0 {name=C26A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 230 0 1 {name=l101 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1180 290 0 1 {name=l102 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1180 380 0 0 {name=C26B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 350 0 1 {name=l103 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1180 410 0 1 {name=l104 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 260 0 0 {name=C27A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l105 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1300 290 0 1 {name=l106 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1300 380 0 0 {name=C27B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 350 0 1 {name=l107 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1300 410 0 1 {name=l108 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 260 0 0 {name=C28A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l109 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1420 290 0 1 {name=l110 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1420 380 0 0 {name=C28B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 350 0 1 {name=l111 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 410 0 1 {name=l112 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 260 0 0 {name=C29A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 230 0 1 {name=l113 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1540 290 0 1 {name=l114 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1540 380 0 0 {name=C29B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 350 0 1 {name=l115 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1540 410 0 1 {name=l116 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 260 0 0 {name=C30A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 230 0 1 {name=l117 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1660 290 0 1 {name=l118 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1660 380 0 0 {name=C30B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 350 0 1 {name=l119 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1660 410 0 1 {name=l120 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 260 0 0 {name=C31A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 230 0 1 {name=l121 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1780 290 0 1 {name=l122 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1780 380 0 0 {name=C31B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 350 0 1 {name=l123 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1780 410 0 1 {name=l124 sig_type=std_logic lab=RAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 260 0 0 {name=C32A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l125 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1900 290 0 1 {name=l126 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1900 380 0 0 {name=C32B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 350 0 1 {name=l127 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1900 410 0 1 {name=l128 sig_type=std_logic lab=RAMP}

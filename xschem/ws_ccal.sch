v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VDDA}
T {64 UNITS OF 1.25 PF, TOP PLATE ON VCTRL} 0 -250 0 0 0.2 0.2 {}
T {80 pF: the OTA noise sampled per phase falls as 1 / C_CAL at a fixed loop gain} 0 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -100 0 0 {name=C1 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 1 {name=l1 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 100 -70 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -100 0 0 {name=C2 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l3 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 220 -70 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -100 0 0 {name=C3 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l5 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 340 -70 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -100 0 0 {name=C4 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -130 0 1 {name=l7 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 460 -70 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -100 0 0 {name=C5 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 -130 0 1 {name=l9 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 580 -70 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=C6 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l11 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 700 -70 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -100 0 0 {name=C7 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l13 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 820 -70 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -100 0 0 {name=C8 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 -130 0 1 {name=l15 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 940 -70 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -100 0 0 {name=C9 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=l17 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1060 -70 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -100 0 0 {name=C10 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 -130 0 1 {name=l19 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1180 -70 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=C11 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l21 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1300 -70 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -100 0 0 {name=C12 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l23 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1420 -70 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 -100 0 0 {name=C13 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 -130 0 1 {name=l25 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1540 -70 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -100 0 0 {name=C14 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 -130 0 1 {name=l27 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1660 -70 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 -100 0 0 {name=C15 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 -130 0 1 {name=l29 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1780 -70 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -100 0 0 {name=C16 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -130 0 1 {name=l31 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1900 -70 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=C17 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 1 {name=l33 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 100 130 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 100 0 0 {name=C18 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l35 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 220 130 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 100 0 0 {name=C19 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l37 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 340 130 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 100 0 0 {name=C20 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 70 0 1 {name=l39 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 460 130 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 100 0 0 {name=C21 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 70 0 1 {name=l41 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 580 130 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=C22 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l43 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 700 130 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 100 0 0 {name=C23 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l45 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 820 130 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 100 0 0 {name=C24 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 70 0 1 {name=l47 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 940 130 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 100 0 0 {name=C25 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l49 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1060 130 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 100 0 0 {name=C26 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 70 0 1 {name=l51 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1180 130 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=C27 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 1 {name=l53 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1300 130 0 1 {name=l54 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 100 0 0 {name=C28 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l55 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1420 130 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 100 0 0 {name=C29 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 70 0 1 {name=l57 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1540 130 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 100 0 0 {name=C30 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 70 0 1 {name=l59 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1660 130 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 100 0 0 {name=C31 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 70 0 1 {name=l61 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1780 130 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 100 0 0 {name=C32 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l63 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1900 130 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 0 0 {name=C33 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 1 {name=l65 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 100 330 0 1 {name=l66 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 300 0 0 {name=C34 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l67 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 220 330 0 1 {name=l68 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 300 0 0 {name=C35 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l69 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 340 330 0 1 {name=l70 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 300 0 0 {name=C36 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 270 0 1 {name=l71 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 460 330 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 300 0 0 {name=C37 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 270 0 1 {name=l73 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 580 330 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=C38 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 1 {name=l75 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 700 330 0 1 {name=l76 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 300 0 0 {name=C39 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l77 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 820 330 0 1 {name=l78 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 300 0 0 {name=C40 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 270 0 1 {name=l79 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 940 330 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 300 0 0 {name=C41 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l81 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1060 330 0 1 {name=l82 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 300 0 0 {name=C42 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 270 0 1 {name=l83 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1180 330 0 1 {name=l84 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=C43 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l85 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1300 330 0 1 {name=l86 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 300 0 0 {name=C44 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l87 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1420 330 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 300 0 0 {name=C45 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 270 0 1 {name=l89 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1540 330 0 1 {name=l90 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 300 0 0 {name=C46 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 270 0 1 {name=l91 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1660 330 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 300 0 0 {name=C47 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 270 0 1 {name=l93 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1780 330 0 1 {name=l94 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 300 0 0 {name=C48 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 270 0 1 {name=l95 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1900 330 0 1 {name=l96 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 500 0 0 {name=C49 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 470 0 1 {name=l97 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 100 530 0 1 {name=l98 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 500 0 0 {name=C50 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l99 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 220 530 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 500 0 0 {name=C51 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 470 0 1 {name=l101 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 340 530 0 1 {name=l102 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 500 0 0 {name=C52 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l103 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 460 530 0 1 {name=l104 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 500 0 0 {name=C53 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 470 0 1 {name=l105 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 580 530 0 1 {name=l106 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 500 0 0 {name=C54 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 470 0 1 {name=l107 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 700 530 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 500 0 0 {name=C55 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l109 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 820 530 0 1 {name=l110 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 500 0 0 {name=C56 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 470 0 1 {name=l111 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 940 530 0 1 {name=l112 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 500 0 0 {name=C57 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 470 0 1 {name=l113 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1060 530 0 1 {name=l114 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 500 0 0 {name=C58 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 470 0 1 {name=l115 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1180 530 0 1 {name=l116 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 500 0 0 {name=C59 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 470 0 1 {name=l117 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1300 530 0 1 {name=l118 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 500 0 0 {name=C60 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l119 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1420 530 0 1 {name=l120 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 500 0 0 {name=C61 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 470 0 1 {name=l121 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1540 530 0 1 {name=l122 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 500 0 0 {name=C62 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 470 0 1 {name=l123 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1660 530 0 1 {name=l124 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 500 0 0 {name=C63 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 470 0 1 {name=l125 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1780 530 0 1 {name=l126 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 500 0 0 {name=C64 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 470 0 1 {name=l127 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1900 530 0 1 {name=l128 sig_type=std_logic lab=VDDA}

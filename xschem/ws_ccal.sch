v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VDDA}
T {64 STACKED UNITS OF 2.5 PF, VCTRL ON THE SHARED METAL4 PLATE} 0 -250 0 0 0.2 0.2 {}
T {A (capm) has VCTRL on top, B (cap2m) on its bottom, so metal3 and metal5 on VDDA shield VCTRL} 0 -220 0 0 0.2 0.2 {}
T {160 pF: the OTA noise sampled per phase falls as 1 / C_CAL at a fixed loop gain} 0 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 100 30 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 100 120 0 0 {name=C1B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 90 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 100 150 0 1 {name=l4 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 0 0 0 {name=C2A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 220 120 0 0 {name=C2B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 150 0 1 {name=l8 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 0 0 {name=C3A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 340 30 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 340 120 0 0 {name=C3B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 90 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 340 150 0 1 {name=l12 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 0 0 {name=C4A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l13 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 460 30 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 460 120 0 0 {name=C4B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 90 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 460 150 0 1 {name=l16 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 0 0 0 {name=C5A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l17 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 580 30 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 580 120 0 0 {name=C5B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 90 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 150 0 1 {name=l20 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C6A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l21 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 700 30 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 700 120 0 0 {name=C6B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 90 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 700 150 0 1 {name=l24 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 0 0 0 {name=C7A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l25 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 820 30 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 820 120 0 0 {name=C7B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 150 0 1 {name=l28 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 0 0 0 {name=C8A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l29 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 940 30 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 940 120 0 0 {name=C8B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 90 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 940 150 0 1 {name=l32 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 0 0 0 {name=C9A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l33 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1060 30 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1060 120 0 0 {name=C9B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 90 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 150 0 1 {name=l36 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 0 0 0 {name=C10A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l37 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1180 30 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1180 120 0 0 {name=C10B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 90 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 150 0 1 {name=l40 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C11A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l41 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1300 30 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1300 120 0 0 {name=C11B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 90 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1300 150 0 1 {name=l44 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 0 0 0 {name=C12A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l45 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1420 30 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1420 120 0 0 {name=C12B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 150 0 1 {name=l48 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 0 0 0 {name=C13A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l49 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1540 30 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1540 120 0 0 {name=C13B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 90 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1540 150 0 1 {name=l52 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 0 0 0 {name=C14A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 1 {name=l53 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1660 30 0 1 {name=l54 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1660 120 0 0 {name=C14B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 90 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1660 150 0 1 {name=l56 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 0 0 0 {name=C15A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l57 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1780 30 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1780 120 0 0 {name=C15B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 90 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1780 150 0 1 {name=l60 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C16A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l61 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1900 30 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1900 120 0 0 {name=C16B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 90 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1900 150 0 1 {name=l64 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 260 0 0 {name=C17A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 230 0 1 {name=l65 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 100 290 0 1 {name=l66 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 100 380 0 0 {name=C17B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 350 0 1 {name=l67 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 100 410 0 1 {name=l68 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 260 0 0 {name=C18A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l69 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 220 290 0 1 {name=l70 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 220 380 0 0 {name=C18B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 410 0 1 {name=l72 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 260 0 0 {name=C19A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l73 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 340 290 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 340 380 0 0 {name=C19B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 350 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 340 410 0 1 {name=l76 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 260 0 0 {name=C20A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 230 0 1 {name=l77 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 460 290 0 1 {name=l78 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 460 380 0 0 {name=C20B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 350 0 1 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 460 410 0 1 {name=l80 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 260 0 0 {name=C21A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=l81 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 580 290 0 1 {name=l82 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 580 380 0 0 {name=C21B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 350 0 1 {name=l83 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 410 0 1 {name=l84 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 260 0 0 {name=C22A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 230 0 1 {name=l85 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 700 290 0 1 {name=l86 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 700 380 0 0 {name=C22B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 350 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 700 410 0 1 {name=l88 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 260 0 0 {name=C23A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l89 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 820 290 0 1 {name=l90 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 820 380 0 0 {name=C23B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l91 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 410 0 1 {name=l92 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 260 0 0 {name=C24A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 230 0 1 {name=l93 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 940 290 0 1 {name=l94 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 940 380 0 0 {name=C24B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 350 0 1 {name=l95 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 940 410 0 1 {name=l96 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 260 0 0 {name=C25A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l97 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1060 290 0 1 {name=l98 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1060 380 0 0 {name=C25B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 350 0 1 {name=l99 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 410 0 1 {name=l100 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 260 0 0 {name=C26A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 230 0 1 {name=l101 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1180 290 0 1 {name=l102 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1180 380 0 0 {name=C26B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 350 0 1 {name=l103 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 410 0 1 {name=l104 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 260 0 0 {name=C27A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l105 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1300 290 0 1 {name=l106 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1300 380 0 0 {name=C27B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 350 0 1 {name=l107 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1300 410 0 1 {name=l108 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 260 0 0 {name=C28A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l109 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1420 290 0 1 {name=l110 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1420 380 0 0 {name=C28B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 350 0 1 {name=l111 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 410 0 1 {name=l112 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 260 0 0 {name=C29A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 230 0 1 {name=l113 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1540 290 0 1 {name=l114 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1540 380 0 0 {name=C29B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 350 0 1 {name=l115 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1540 410 0 1 {name=l116 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 260 0 0 {name=C30A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 230 0 1 {name=l117 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1660 290 0 1 {name=l118 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1660 380 0 0 {name=C30B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 350 0 1 {name=l119 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1660 410 0 1 {name=l120 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 260 0 0 {name=C31A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 230 0 1 {name=l121 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1780 290 0 1 {name=l122 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1780 380 0 0 {name=C31B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 350 0 1 {name=l123 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1780 410 0 1 {name=l124 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 260 0 0 {name=C32A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l125 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1900 290 0 1 {name=l126 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1900 380 0 0 {name=C32B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 350 0 1 {name=l127 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1900 410 0 1 {name=l128 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 520 0 0 {name=C33A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 490 0 1 {name=l129 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 100 550 0 1 {name=l130 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 100 640 0 0 {name=C33B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 610 0 1 {name=l131 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 100 670 0 1 {name=l132 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 520 0 0 {name=C34A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l133 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 220 550 0 1 {name=l134 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 220 640 0 0 {name=C34B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l135 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 670 0 1 {name=l136 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 520 0 0 {name=C35A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l137 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 340 550 0 1 {name=l138 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 340 640 0 0 {name=C35B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 610 0 1 {name=l139 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 340 670 0 1 {name=l140 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 520 0 0 {name=C36A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 490 0 1 {name=l141 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 460 550 0 1 {name=l142 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 460 640 0 0 {name=C36B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 610 0 1 {name=l143 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 460 670 0 1 {name=l144 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 520 0 0 {name=C37A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 490 0 1 {name=l145 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 580 550 0 1 {name=l146 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 580 640 0 0 {name=C37B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 610 0 1 {name=l147 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 670 0 1 {name=l148 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 520 0 0 {name=C38A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 490 0 1 {name=l149 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 700 550 0 1 {name=l150 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 700 640 0 0 {name=C38B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 610 0 1 {name=l151 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 700 670 0 1 {name=l152 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 520 0 0 {name=C39A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l153 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 820 550 0 1 {name=l154 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 820 640 0 0 {name=C39B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l155 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 670 0 1 {name=l156 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 520 0 0 {name=C40A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 490 0 1 {name=l157 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 940 550 0 1 {name=l158 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 940 640 0 0 {name=C40B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 610 0 1 {name=l159 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 940 670 0 1 {name=l160 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 520 0 0 {name=C41A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l161 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1060 550 0 1 {name=l162 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1060 640 0 0 {name=C41B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 610 0 1 {name=l163 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 670 0 1 {name=l164 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 520 0 0 {name=C42A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 490 0 1 {name=l165 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1180 550 0 1 {name=l166 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1180 640 0 0 {name=C42B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 610 0 1 {name=l167 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 670 0 1 {name=l168 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 520 0 0 {name=C43A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l169 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1300 550 0 1 {name=l170 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1300 640 0 0 {name=C43B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 610 0 1 {name=l171 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1300 670 0 1 {name=l172 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 520 0 0 {name=C44A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l173 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1420 550 0 1 {name=l174 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1420 640 0 0 {name=C44B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l175 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 670 0 1 {name=l176 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 520 0 0 {name=C45A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 490 0 1 {name=l177 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1540 550 0 1 {name=l178 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1540 640 0 0 {name=C45B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 610 0 1 {name=l179 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1540 670 0 1 {name=l180 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 520 0 0 {name=C46A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 490 0 1 {name=l181 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1660 550 0 1 {name=l182 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1660 640 0 0 {name=C46B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 610 0 1 {name=l183 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1660 670 0 1 {name=l184 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 520 0 0 {name=C47A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 490 0 1 {name=l185 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1780 550 0 1 {name=l186 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1780 640 0 0 {name=C47B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 610 0 1 {name=l187 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1780 670 0 1 {name=l188 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 520 0 0 {name=C48A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 490 0 1 {name=l189 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1900 550 0 1 {name=l190 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1900 640 0 0 {name=C48B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 610 0 1 {name=l191 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1900 670 0 1 {name=l192 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 780 0 0 {name=C49A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 750 0 1 {name=l193 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 100 810 0 1 {name=l194 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 100 900 0 0 {name=C49B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 870 0 1 {name=l195 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 100 930 0 1 {name=l196 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 780 0 0 {name=C50A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l197 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 220 810 0 1 {name=l198 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 220 900 0 0 {name=C50B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l199 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 930 0 1 {name=l200 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 780 0 0 {name=C51A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l201 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 340 810 0 1 {name=l202 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 340 900 0 0 {name=C51B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 870 0 1 {name=l203 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 340 930 0 1 {name=l204 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 780 0 0 {name=C52A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 750 0 1 {name=l205 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 460 810 0 1 {name=l206 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 460 900 0 0 {name=C52B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 870 0 1 {name=l207 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 460 930 0 1 {name=l208 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 780 0 0 {name=C53A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 750 0 1 {name=l209 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 580 810 0 1 {name=l210 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 580 900 0 0 {name=C53B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 870 0 1 {name=l211 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 930 0 1 {name=l212 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 780 0 0 {name=C54A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 750 0 1 {name=l213 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 700 810 0 1 {name=l214 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 700 900 0 0 {name=C54B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 1 {name=l215 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 700 930 0 1 {name=l216 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 780 0 0 {name=C55A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l217 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 820 810 0 1 {name=l218 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 820 900 0 0 {name=C55B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l219 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 930 0 1 {name=l220 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 780 0 0 {name=C56A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 750 0 1 {name=l221 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 940 810 0 1 {name=l222 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 940 900 0 0 {name=C56B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 870 0 1 {name=l223 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 940 930 0 1 {name=l224 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 780 0 0 {name=C57A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l225 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1060 810 0 1 {name=l226 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1060 900 0 0 {name=C57B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 870 0 1 {name=l227 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 930 0 1 {name=l228 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 780 0 0 {name=C58A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 750 0 1 {name=l229 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1180 810 0 1 {name=l230 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1180 900 0 0 {name=C58B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1180 870 0 1 {name=l231 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 930 0 1 {name=l232 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 780 0 0 {name=C59A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 750 0 1 {name=l233 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1300 810 0 1 {name=l234 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1300 900 0 0 {name=C59B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 870 0 1 {name=l235 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1300 930 0 1 {name=l236 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 780 0 0 {name=C60A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 750 0 1 {name=l237 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1420 810 0 1 {name=l238 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1420 900 0 0 {name=C60B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l239 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 930 0 1 {name=l240 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 780 0 0 {name=C61A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 750 0 1 {name=l241 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1540 810 0 1 {name=l242 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1540 900 0 0 {name=C61B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 870 0 1 {name=l243 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1540 930 0 1 {name=l244 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 780 0 0 {name=C62A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 750 0 1 {name=l245 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1660 810 0 1 {name=l246 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1660 900 0 0 {name=C62B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 870 0 1 {name=l247 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1660 930 0 1 {name=l248 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 780 0 0 {name=C63A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 750 0 1 {name=l249 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1780 810 0 1 {name=l250 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1780 900 0 0 {name=C63B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 870 0 1 {name=l251 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1780 930 0 1 {name=l252 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 780 0 0 {name=C64A model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 750 0 1 {name=l253 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1900 810 0 1 {name=l254 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1900 900 0 0 {name=C64B model=cap_mim_m3_2 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 870 0 1 {name=l255 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1900 930 0 1 {name=l256 sig_type=std_logic lab=VCTRL}

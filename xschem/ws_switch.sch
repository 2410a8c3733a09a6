v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=PHI_RST}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=PHI_RAMP}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=PHI_SMP}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=PHI_CAL}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=VTOP}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=RAMP}
C {ipin.sym} -600 -280 0 0 {name=p9 lab=VTGT}
C {opin.sym} -600 -240 0 0 {name=p10 lab=OTA_INN}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=SINK}
C {iopin.sym} -600 -120 0 0 {name=p13 lab=OTA_OUT}
C {iopin.sym} -600 -80 0 0 {name=p14 lab=VCTRL}
C {ipin.sym} -600 -40 0 0 {name=p15 lab=VPARK}
T {RESET SWITCH} 0 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MRSTIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -600 0 0 {name=l17 sig_type=std_logic lab=PHI_RST}
C {lab_pin.sym} 20 -570 0 1 {name=l18 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 20 -600 0 1 {name=l19 sig_type=std_logic lab=VDDA}
T {minimum size: the switch gate is about 10 fF} 90 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=MRSTIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l20 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} -20 -480 0 0 {name=l21 sig_type=std_logic lab=PHI_RST}
C {lab_pin.sym} 20 -450 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 -480 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MRST L=0.2 W=10.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l24 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 380 -600 0 0 {name=l25 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 420 -570 0 1 {name=l26 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 420 -600 0 1 {name=l27 sig_type=std_logic lab=VDDA}
T {W/L=54: about 1 kOhm at ss_cold 1.62 V passing 1.4 V. L=0.2, since at L=0.15 the open switch leaks 0.3 nA into RAMP at ff, 1.62 V, 85 C} 490 -625 0 0 0.2 0.2 {}
T {SINK STEERING} 0 -250 0 0 0.4 0.4 {}
T {minimum-size gates: every load is a few fF and only the order of the edges matters} 0 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MRAMPCP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -150 0 0 {name=l29 sig_type=std_logic lab=PHI_RAMP}
C {lab_pin.sym} 20 -120 0 1 {name=l30 sig_type=std_logic lab=RAMP_B}
C {lab_pin.sym} 20 -150 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -30 0 0 {name=MRAMPCN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l32 sig_type=std_logic lab=RAMP_B}
C {lab_pin.sym} -20 -30 0 0 {name=l33 sig_type=std_logic lab=PHI_RAMP}
C {lab_pin.sym} 20 0 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 -30 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MSINKGPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 -150 0 0 {name=l37 sig_type=std_logic lab=RAMP_B}
C {lab_pin.sym} 320 -120 0 1 {name=l38 sig_type=std_logic lab=SINKG_M}
C {lab_pin.sym} 320 -150 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -30 0 0 {name=MSINKGPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -60 0 1 {name=l40 sig_type=std_logic lab=SINKG_M}
C {lab_pin.sym} 280 -30 0 0 {name=l41 sig_type=std_logic lab=DUMP_FB}
C {lab_pin.sym} 320 0 0 1 {name=l42 sig_type=std_logic lab=SINK_ON}
C {lab_pin.sym} 320 -30 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 90 0 0 {name=MSINKGNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 60 0 1 {name=l44 sig_type=std_logic lab=SINK_ON}
C {lab_pin.sym} 280 90 0 0 {name=l45 sig_type=std_logic lab=RAMP_B}
C {lab_pin.sym} 320 120 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 320 90 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 90 0 0 {name=MSINKGNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 60 0 1 {name=l48 sig_type=std_logic lab=SINK_ON}
C {lab_pin.sym} 580 90 0 0 {name=l49 sig_type=std_logic lab=DUMP_FB}
C {lab_pin.sym} 620 120 0 1 {name=l50 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 90 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MSINKIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 -150 0 0 {name=l53 sig_type=std_logic lab=SINK_ON}
C {lab_pin.sym} 620 -120 0 1 {name=l54 sig_type=std_logic lab=SINK_ON_B}
C {lab_pin.sym} 620 -150 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -30 0 0 {name=MSINKIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -60 0 1 {name=l56 sig_type=std_logic lab=SINK_ON_B}
C {lab_pin.sym} 580 -30 0 0 {name=l57 sig_type=std_logic lab=SINK_ON}
C {lab_pin.sym} 620 0 0 1 {name=l58 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 -30 0 1 {name=l59 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MSINKFP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 -150 0 0 {name=l61 sig_type=std_logic lab=SINK_ON_B}
C {lab_pin.sym} 920 -120 0 1 {name=l62 sig_type=std_logic lab=SINK_FB}
C {lab_pin.sym} 920 -150 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 -30 0 0 {name=MSINKFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -60 0 1 {name=l64 sig_type=std_logic lab=SINK_FB}
C {lab_pin.sym} 880 -30 0 0 {name=l65 sig_type=std_logic lab=SINK_ON_B}
C {lab_pin.sym} 920 0 0 1 {name=l66 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 -30 0 1 {name=l67 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MDUMPGPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l68 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 250 0 0 {name=l69 sig_type=std_logic lab=PHI_RAMP}
C {lab_pin.sym} 320 280 0 1 {name=l70 sig_type=std_logic lab=DUMPG_M}
C {lab_pin.sym} 320 250 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 370 0 0 {name=MDUMPGPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 340 0 1 {name=l72 sig_type=std_logic lab=DUMPG_M}
C {lab_pin.sym} 280 370 0 0 {name=l73 sig_type=std_logic lab=SINK_FB}
C {lab_pin.sym} 320 400 0 1 {name=l74 sig_type=std_logic lab=DUMP_ON}
C {lab_pin.sym} 320 370 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 490 0 0 {name=MDUMPGNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 460 0 1 {name=l76 sig_type=std_logic lab=DUMP_ON}
C {lab_pin.sym} 280 490 0 0 {name=l77 sig_type=std_logic lab=PHI_RAMP}
C {lab_pin.sym} 320 520 0 1 {name=l78 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 320 490 0 1 {name=l79 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 490 0 0 {name=MDUMPGNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 460 0 1 {name=l80 sig_type=std_logic lab=DUMP_ON}
C {lab_pin.sym} 580 490 0 0 {name=l81 sig_type=std_logic lab=SINK_FB}
C {lab_pin.sym} 620 520 0 1 {name=l82 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 490 0 1 {name=l83 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MDUMPIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l84 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 250 0 0 {name=l85 sig_type=std_logic lab=DUMP_ON}
C {lab_pin.sym} 620 280 0 1 {name=l86 sig_type=std_logic lab=DUMP_ON_B}
C {lab_pin.sym} 620 250 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 370 0 0 {name=MDUMPIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 340 0 1 {name=l88 sig_type=std_logic lab=DUMP_ON_B}
C {lab_pin.sym} 580 370 0 0 {name=l89 sig_type=std_logic lab=DUMP_ON}
C {lab_pin.sym} 620 400 0 1 {name=l90 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 370 0 1 {name=l91 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MDUMPFP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 250 0 0 {name=l93 sig_type=std_logic lab=DUMP_ON_B}
C {lab_pin.sym} 920 280 0 1 {name=l94 sig_type=std_logic lab=DUMP_FB}
C {lab_pin.sym} 920 250 0 1 {name=l95 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 370 0 0 {name=MDUMPFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 340 0 1 {name=l96 sig_type=std_logic lab=DUMP_FB}
C {lab_pin.sym} 880 370 0 0 {name=l97 sig_type=std_logic lab=DUMP_ON_B}
C {lab_pin.sym} 920 400 0 1 {name=l98 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 370 0 1 {name=l99 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=MSINK L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 1 {name=l100 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1380 -150 0 0 {name=l101 sig_type=std_logic lab=SINK_ON}
C {lab_pin.sym} 1420 -120 0 1 {name=l102 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1420 -150 0 1 {name=l103 sig_type=std_logic lab=VSSA}
T {S_SINK, NMOS alone: while RAMP is above VDDA - VT it works as a second cascode on the sink} 1490 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=MDUMP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1380 250 0 0 {name=l109 sig_type=std_logic lab=DUMP_ON}
C {lab_pin.sym} 1420 280 0 1 {name=l110 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1420 250 0 1 {name=l111 sig_type=std_logic lab=VSSA}
T {S_DUMP: between ramps the sink runs on into VDDA, so that its booster never leaves its operating point} 1490 225 0 0 0.2 0.2 {}
T {SAMPLE SELECT} 0 550 0 0 0.4 0.4 {}
T {minimum-size gates: every load is a few fF and only the order of the edges matters} 0 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=MSMPCP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l112 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 650 0 0 {name=l113 sig_type=std_logic lab=PHI_SMP}
C {lab_pin.sym} 20 680 0 1 {name=l114 sig_type=std_logic lab=SMP_B}
C {lab_pin.sym} 20 650 0 1 {name=l115 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 770 0 0 {name=MSMPCN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 740 0 1 {name=l116 sig_type=std_logic lab=SMP_B}
C {lab_pin.sym} -20 770 0 0 {name=l117 sig_type=std_logic lab=PHI_SMP}
C {lab_pin.sym} 20 800 0 1 {name=l118 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 770 0 1 {name=l119 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 300 650 0 0 {name=MSMPGPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l120 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 650 0 0 {name=l121 sig_type=std_logic lab=SMP_B}
C {lab_pin.sym} 320 680 0 1 {name=l122 sig_type=std_logic lab=SMPG_M}
C {lab_pin.sym} 320 650 0 1 {name=l123 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 770 0 0 {name=MSMPGPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 740 0 1 {name=l124 sig_type=std_logic lab=SMPG_M}
C {lab_pin.sym} 280 770 0 0 {name=l125 sig_type=std_logic lab=TGT_FB}
C {lab_pin.sym} 320 800 0 1 {name=l126 sig_type=std_logic lab=SMP_ON}
C {lab_pin.sym} 320 770 0 1 {name=l127 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 890 0 0 {name=MSMPGNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 860 0 1 {name=l128 sig_type=std_logic lab=SMP_ON}
C {lab_pin.sym} 280 890 0 0 {name=l129 sig_type=std_logic lab=SMP_B}
C {lab_pin.sym} 320 920 0 1 {name=l130 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 320 890 0 1 {name=l131 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 890 0 0 {name=MSMPGNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 860 0 1 {name=l132 sig_type=std_logic lab=SMP_ON}
C {lab_pin.sym} 580 890 0 0 {name=l133 sig_type=std_logic lab=TGT_FB}
C {lab_pin.sym} 620 920 0 1 {name=l134 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 890 0 1 {name=l135 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 650 0 0 {name=MSMPIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 620 0 1 {name=l136 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 650 0 0 {name=l137 sig_type=std_logic lab=SMP_ON}
C {lab_pin.sym} 620 680 0 1 {name=l138 sig_type=std_logic lab=SMP_ON_B}
C {lab_pin.sym} 620 650 0 1 {name=l139 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 770 0 0 {name=MSMPIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 740 0 1 {name=l140 sig_type=std_logic lab=SMP_ON_B}
C {lab_pin.sym} 580 770 0 0 {name=l141 sig_type=std_logic lab=SMP_ON}
C {lab_pin.sym} 620 800 0 1 {name=l142 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 770 0 1 {name=l143 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 900 650 0 0 {name=MSMPFP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 620 0 1 {name=l144 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 650 0 0 {name=l145 sig_type=std_logic lab=SMP_ON_B}
C {lab_pin.sym} 920 680 0 1 {name=l146 sig_type=std_logic lab=SMP_FB}
C {lab_pin.sym} 920 650 0 1 {name=l147 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 770 0 0 {name=MSMPFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 740 0 1 {name=l148 sig_type=std_logic lab=SMP_FB}
C {lab_pin.sym} 880 770 0 0 {name=l149 sig_type=std_logic lab=SMP_ON_B}
C {lab_pin.sym} 920 800 0 1 {name=l150 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 770 0 1 {name=l151 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 300 1050 0 0 {name=MTGTGPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1020 0 1 {name=l152 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 1050 0 0 {name=l153 sig_type=std_logic lab=PHI_SMP}
C {lab_pin.sym} 320 1080 0 1 {name=l154 sig_type=std_logic lab=TGTG_M}
C {lab_pin.sym} 320 1050 0 1 {name=l155 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 1170 0 0 {name=MTGTGPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1140 0 1 {name=l156 sig_type=std_logic lab=TGTG_M}
C {lab_pin.sym} 280 1170 0 0 {name=l157 sig_type=std_logic lab=SMP_FB}
C {lab_pin.sym} 320 1200 0 1 {name=l158 sig_type=std_logic lab=TGT_ON}
C {lab_pin.sym} 320 1170 0 1 {name=l159 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 1290 0 0 {name=MTGTGNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1260 0 1 {name=l160 sig_type=std_logic lab=TGT_ON}
C {lab_pin.sym} 280 1290 0 0 {name=l161 sig_type=std_logic lab=PHI_SMP}
C {lab_pin.sym} 320 1320 0 1 {name=l162 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 320 1290 0 1 {name=l163 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1290 0 0 {name=MTGTGNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1260 0 1 {name=l164 sig_type=std_logic lab=TGT_ON}
C {lab_pin.sym} 580 1290 0 0 {name=l165 sig_type=std_logic lab=SMP_FB}
C {lab_pin.sym} 620 1320 0 1 {name=l166 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 1290 0 1 {name=l167 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 1050 0 0 {name=MTGTIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1020 0 1 {name=l168 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 1050 0 0 {name=l169 sig_type=std_logic lab=TGT_ON}
C {lab_pin.sym} 620 1080 0 1 {name=l170 sig_type=std_logic lab=TGT_ON_B}
C {lab_pin.sym} 620 1050 0 1 {name=l171 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1170 0 0 {name=MTGTIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1140 0 1 {name=l172 sig_type=std_logic lab=TGT_ON_B}
C {lab_pin.sym} 580 1170 0 0 {name=l173 sig_type=std_logic lab=TGT_ON}
C {lab_pin.sym} 620 1200 0 1 {name=l174 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 1170 0 1 {name=l175 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 900 1050 0 0 {name=MTGTFP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1020 0 1 {name=l176 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 1050 0 0 {name=l177 sig_type=std_logic lab=TGT_ON_B}
C {lab_pin.sym} 920 1080 0 1 {name=l178 sig_type=std_logic lab=TGT_FB}
C {lab_pin.sym} 920 1050 0 1 {name=l179 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 1170 0 0 {name=MTGTFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1140 0 1 {name=l180 sig_type=std_logic lab=TGT_FB}
C {lab_pin.sym} 880 1170 0 0 {name=l181 sig_type=std_logic lab=TGT_ON_B}
C {lab_pin.sym} 920 1200 0 1 {name=l182 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 1170 0 1 {name=l183 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 650 0 0 {name=MSMP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 620 0 1 {name=l184 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1380 650 0 0 {name=l185 sig_type=std_logic lab=SMP_ON}
C {lab_pin.sym} 1420 680 0 1 {name=l186 sig_type=std_logic lab=OTA_INN}
C {lab_pin.sym} 1420 650 0 1 {name=l187 sig_type=std_logic lab=VSSA}
T {about 0.6 kOhm at 0.4 V: settles the 5 pF OTA input within the hold} 1490 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1050 0 0 {name=MTGT L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1020 0 1 {name=l188 sig_type=std_logic lab=VTGT}
C {lab_pin.sym} 1380 1050 0 0 {name=l189 sig_type=std_logic lab=TGT_ON}
C {lab_pin.sym} 1420 1080 0 1 {name=l190 sig_type=std_logic lab=OTA_INN}
C {lab_pin.sym} 1420 1050 0 1 {name=l191 sig_type=std_logic lab=VSSA}
T {same as the sample switch so both paths load the input alike} 1490 1025 0 0 0.2 0.2 {}
T {CALIBRATE AND PARK} 0 1350 0 0 0.4 0.4 {}
T {minimum-size gates: every load is a few fF and only the order of the edges matters} 0 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1450 0 0 {name=MCALCP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1420 0 1 {name=l192 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 1450 0 0 {name=l193 sig_type=std_logic lab=PHI_CAL}
C {lab_pin.sym} 20 1480 0 1 {name=l194 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 20 1450 0 1 {name=l195 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 1570 0 0 {name=MCALCN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1540 0 1 {name=l196 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} -20 1570 0 0 {name=l197 sig_type=std_logic lab=PHI_CAL}
C {lab_pin.sym} 20 1600 0 1 {name=l198 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 1570 0 1 {name=l199 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 300 1450 0 0 {name=MCALGPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1420 0 1 {name=l200 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 1450 0 0 {name=l201 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 320 1480 0 1 {name=l202 sig_type=std_logic lab=CALG_M}
C {lab_pin.sym} 320 1450 0 1 {name=l203 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 1570 0 0 {name=MCALGPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1540 0 1 {name=l204 sig_type=std_logic lab=CALG_M}
C {lab_pin.sym} 280 1570 0 0 {name=l205 sig_type=std_logic lab=PARK_FB}
C {lab_pin.sym} 320 1600 0 1 {name=l206 sig_type=std_logic lab=CAL_ON}
C {lab_pin.sym} 320 1570 0 1 {name=l207 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 1690 0 0 {name=MCALGNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1660 0 1 {name=l208 sig_type=std_logic lab=CAL_ON}
C {lab_pin.sym} 280 1690 0 0 {name=l209 sig_type=std_logic lab=CAL_B}
C {lab_pin.sym} 320 1720 0 1 {name=l210 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 320 1690 0 1 {name=l211 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1690 0 0 {name=MCALGNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1660 0 1 {name=l212 sig_type=std_logic lab=CAL_ON}
C {lab_pin.sym} 580 1690 0 0 {name=l213 sig_type=std_logic lab=PARK_FB}
C {lab_pin.sym} 620 1720 0 1 {name=l214 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 1690 0 1 {name=l215 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 1450 0 0 {name=MCALIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1420 0 1 {name=l216 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 1450 0 0 {name=l217 sig_type=std_logic lab=CAL_ON}
C {lab_pin.sym} 620 1480 0 1 {name=l218 sig_type=std_logic lab=CAL_ON_B}
C {lab_pin.sym} 620 1450 0 1 {name=l219 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1570 0 0 {name=MCALIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1540 0 1 {name=l220 sig_type=std_logic lab=CAL_ON_B}
C {lab_pin.sym} 580 1570 0 0 {name=l221 sig_type=std_logic lab=CAL_ON}
C {lab_pin.sym} 620 1600 0 1 {name=l222 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 1570 0 1 {name=l223 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 900 1450 0 0 {name=MCALFP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1420 0 1 {name=l224 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 1450 0 0 {name=l225 sig_type=std_logic lab=CAL_ON_B}
C {lab_pin.sym} 920 1480 0 1 {name=l226 sig_type=std_logic lab=CAL_FB}
C {lab_pin.sym} 920 1450 0 1 {name=l227 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 1570 0 0 {name=MCALFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1540 0 1 {name=l228 sig_type=std_logic lab=CAL_FB}
C {lab_pin.sym} 880 1570 0 0 {name=l229 sig_type=std_logic lab=CAL_ON_B}
C {lab_pin.sym} 920 1600 0 1 {name=l230 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 1570 0 1 {name=l231 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 300 1850 0 0 {name=MPARKGPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1820 0 1 {name=l232 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 1850 0 0 {name=l233 sig_type=std_logic lab=PHI_CAL}
C {lab_pin.sym} 320 1880 0 1 {name=l234 sig_type=std_logic lab=PARKG_M}
C {lab_pin.sym} 320 1850 0 1 {name=l235 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 1970 0 0 {name=MPARKGPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1940 0 1 {name=l236 sig_type=std_logic lab=PARKG_M}
C {lab_pin.sym} 280 1970 0 0 {name=l237 sig_type=std_logic lab=CAL_FB}
C {lab_pin.sym} 320 2000 0 1 {name=l238 sig_type=std_logic lab=PARK_ON}
C {lab_pin.sym} 320 1970 0 1 {name=l239 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 2090 0 0 {name=MPARKGNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2060 0 1 {name=l240 sig_type=std_logic lab=PARK_ON}
C {lab_pin.sym} 280 2090 0 0 {name=l241 sig_type=std_logic lab=PHI_CAL}
C {lab_pin.sym} 320 2120 0 1 {name=l242 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 320 2090 0 1 {name=l243 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 2090 0 0 {name=MPARKGNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2060 0 1 {name=l244 sig_type=std_logic lab=PARK_ON}
C {lab_pin.sym} 580 2090 0 0 {name=l245 sig_type=std_logic lab=CAL_FB}
C {lab_pin.sym} 620 2120 0 1 {name=l246 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 2090 0 1 {name=l247 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 1850 0 0 {name=MPARKIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1820 0 1 {name=l248 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 1850 0 0 {name=l249 sig_type=std_logic lab=PARK_ON}
C {lab_pin.sym} 620 1880 0 1 {name=l250 sig_type=std_logic lab=PARK_ON_B}
C {lab_pin.sym} 620 1850 0 1 {name=l251 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1970 0 0 {name=MPARKIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1940 0 1 {name=l252 sig_type=std_logic lab=PARK_ON_B}
C {lab_pin.sym} 580 1970 0 0 {name=l253 sig_type=std_logic lab=PARK_ON}
C {lab_pin.sym} 620 2000 0 1 {name=l254 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 1970 0 1 {name=l255 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 900 1850 0 0 {name=MPARKFP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1820 0 1 {name=l256 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 1850 0 0 {name=l257 sig_type=std_logic lab=PARK_ON_B}
C {lab_pin.sym} 920 1880 0 1 {name=l258 sig_type=std_logic lab=PARK_FB}
C {lab_pin.sym} 920 1850 0 1 {name=l259 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 1970 0 0 {name=MPARKFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1940 0 1 {name=l260 sig_type=std_logic lab=PARK_FB}
C {lab_pin.sym} 880 1970 0 0 {name=l261 sig_type=std_logic lab=PARK_ON_B}
C {lab_pin.sym} 920 2000 0 1 {name=l262 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 1970 0 1 {name=l263 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1450 0 0 {name=MCALN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1420 0 1 {name=l264 sig_type=std_logic lab=OTA_OUT}
C {lab_pin.sym} 1380 1450 0 0 {name=l265 sig_type=std_logic lab=CAL_ON}
C {lab_pin.sym} 1420 1480 0 1 {name=l266 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1420 1450 0 1 {name=l267 sig_type=std_logic lab=VSSA}
T {minimum size: the OTA output resistance is tens of MOhm, only injection matters} 1490 1425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1570 0 0 {name=MCALP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1540 0 1 {name=l268 sig_type=std_logic lab=OTA_OUT}
C {lab_pin.sym} 1380 1570 0 0 {name=l269 sig_type=std_logic lab=CAL_ON_B}
C {lab_pin.sym} 1420 1600 0 1 {name=l270 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1420 1570 0 1 {name=l271 sig_type=std_logic lab=VDDA}
T {complementary half cancels part of the NMOS channel charge} 1490 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1850 0 0 {name=MPARKN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1820 0 1 {name=l272 sig_type=std_logic lab=OTA_OUT}
C {lab_pin.sym} 1380 1850 0 0 {name=l273 sig_type=std_logic lab=PARK_ON}
C {lab_pin.sym} 1420 1880 0 1 {name=l274 sig_type=std_logic lab=VPARK}
C {lab_pin.sym} 1420 1850 0 1 {name=l275 sig_type=std_logic lab=VSSA}
T {minimum size: keeps the OTA output node small} 1490 1825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1970 0 0 {name=MPARKP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1940 0 1 {name=l276 sig_type=std_logic lab=OTA_OUT}
C {lab_pin.sym} 1380 1970 0 0 {name=l277 sig_type=std_logic lab=PARK_ON_B}
C {lab_pin.sym} 1420 2000 0 1 {name=l278 sig_type=std_logic lab=VPARK}
C {lab_pin.sym} 1420 1970 0 1 {name=l279 sig_type=std_logic lab=VDDA}

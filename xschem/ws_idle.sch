v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=PHI_IDLE}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=VBP}
C {opin.sym} -600 -440 0 0 {name=p5 lab=VBP_OTA}
C {opin.sym} -600 -400 0 0 {name=p6 lab=VDDA_CMP}
T {IDLE INPUT} 0 -700 0 0 0.4 0.4 {}
T {minimum-size gates: every load is a few fF} 0 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MINP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 -560 0 0 {name=l2 sig_type=std_logic lab=PHI_IDLE}
C {lab_pin.sym} 20 -530 0 1 {name=l3 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 20 -560 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=MINN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l5 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} -20 -440 0 0 {name=l6 sig_type=std_logic lab=PHI_IDLE}
C {lab_pin.sym} 20 -410 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 -440 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=MBUFP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -590 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 -560 0 0 {name=l10 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 420 -530 0 1 {name=l11 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 420 -560 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {drives the header gates, about 60 fF, in under 1 ns} 490 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -440 0 0 {name=MBUFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -470 0 1 {name=l13 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 380 -440 0 0 {name=l14 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 420 -410 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 420 -440 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {OTA BIAS GATE} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MGATEP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 -180 0 0 {name=l18 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 20 -150 0 1 {name=l19 sig_type=std_logic lab=VBP_OTA}
C {lab_pin.sym} 20 -180 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {passes VBP with no DC current: the NMOS half conducts at the low VBP of the slow corners (0.42 V at ss_cold), the PMOS half at the high VBP of the fast ones} 90 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MGATEN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l21 sig_type=std_logic lab=VBP_OTA}
C {lab_pin.sym} -20 -60 0 0 {name=l22 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 20 -30 0 1 {name=l23 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -60 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {small: charge onto VBP at each edge stays under 1 fC} 90 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -180 0 0 {name=MOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 -180 0 0 {name=l26 sig_type=std_logic lab=IDLE_B}
C {lab_pin.sym} 420 -150 0 1 {name=l27 sig_type=std_logic lab=VBP_OTA}
C {lab_pin.sym} 420 -180 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {minimum size: only holds the tail gates at VDDA in idle; its leak when off is pA against the 1 uA diode} 490 -205 0 0 0.2 0.2 {}
T {COMPARATOR SUPPLY HEADER} 0 80 0 0 0.4 0.4 {}
T {sixteen fingers W=5 L=0.15, 80 um in all: about 55 Ohm at tt, so the 40 uA of two columns drops about 2 mV} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MHEAD1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 240 0 0 {name=l30 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 20 270 0 1 {name=l31 sig_type=std_logic lab=VDDA_CMP}
C {lab_pin.sym} 20 240 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MHEAD2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 240 0 0 {name=l34 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 420 270 0 1 {name=l35 sig_type=std_logic lab=VDDA_CMP}
C {lab_pin.sym} 420 240 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=MHEAD3 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 780 240 0 0 {name=l38 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 820 270 0 1 {name=l39 sig_type=std_logic lab=VDDA_CMP}
C {lab_pin.sym} 820 240 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MHEAD4 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 240 0 0 {name=l42 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 1220 270 0 1 {name=l43 sig_type=std_logic lab=VDDA_CMP}
C {lab_pin.sym} 1220 240 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=MHEAD5 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 240 0 0 {name=l46 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 1620 270 0 1 {name=l47 sig_type=std_logic lab=VDDA_CMP}
C {lab_pin.sym} 1620 240 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 240 0 0 {name=MHEAD6 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 210 0 1 {name=l49 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1980 240 0 0 {name=l50 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 2020 270 0 1 {name=l51 sig_type=std_logic lab=VDDA_CMP}
C {lab_pin.sym} 2020 240 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 240 0 0 {name=MHEAD7 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 210 0 1 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2380 240 0 0 {name=l54 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 2420 270 0 1 {name=l55 sig_type=std_logic lab=VDDA_CMP}
C {lab_pin.sym} 2420 240 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 240 0 0 {name=MHEAD8 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 210 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2780 240 0 0 {name=l58 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 2820 270 0 1 {name=l59 sig_type=std_logic lab=VDDA_CMP}
C {lab_pin.sym} 2820 240 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3200 240 0 0 {name=MHEAD9 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 210 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3180 240 0 0 {name=l62 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 3220 270 0 1 {name=l63 sig_type=std_logic lab=VDDA_CMP}
C {lab_pin.sym} 3220 240 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3600 240 0 0 {name=MHEAD10 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 210 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3580 240 0 0 {name=l66 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 3620 270 0 1 {name=l67 sig_type=std_logic lab=VDDA_CMP}
C {lab_pin.sym} 3620 240 0 1 {name=l68 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4000 240 0 0 {name=MHEAD11 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 210 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3980 240 0 0 {name=l70 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 4020 270 0 1 {name=l71 sig_type=std_logic lab=VDDA_CMP}
C {lab_pin.sym} 4020 240 0 1 {name=l72 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4400 240 0 0 {name=MHEAD12 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 210 0 1 {name=l73 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4380 240 0 0 {name=l74 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 4420 270 0 1 {name=l75 sig_type=std_logic lab=VDDA_CMP}
C {lab_pin.sym} 4420 240 0 1 {name=l76 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4800 240 0 0 {name=MHEAD13 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 210 0 1 {name=l77 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4780 240 0 0 {name=l78 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 4820 270 0 1 {name=l79 sig_type=std_logic lab=VDDA_CMP}
C {lab_pin.sym} 4820 240 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5200 240 0 0 {name=MHEAD14 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 210 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 5180 240 0 0 {name=l82 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 5220 270 0 1 {name=l83 sig_type=std_logic lab=VDDA_CMP}
C {lab_pin.sym} 5220 240 0 1 {name=l84 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 5600 240 0 0 {name=MHEAD15 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 210 0 1 {name=l85 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 5580 240 0 0 {name=l86 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 5620 270 0 1 {name=l87 sig_type=std_logic lab=VDDA_CMP}
C {lab_pin.sym} 5620 240 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 6000 240 0 0 {name=MHEAD16 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 210 0 1 {name=l89 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 5980 240 0 0 {name=l90 sig_type=std_logic lab=IDLE_ON}
C {lab_pin.sym} 6020 270 0 1 {name=l91 sig_type=std_logic lab=VDDA_CMP}
C {lab_pin.sym} 6020 240 0 1 {name=l92 sig_type=std_logic lab=VDDA}

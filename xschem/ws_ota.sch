v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=INN}
C {opin.sym} -400 -200 0 0 {name=p6 lab=OUT}
T {TAIL} 0 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -400 0 0 {name=MT1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -430 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 -370 0 1 {name=l2 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 40 -400 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 80 -400 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {unit VBP device, four give the 4 uA that sets gm and the slew onto C_CAL} 150 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -400 0 0 {name=MT2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -430 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 -370 0 1 {name=l6 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 440 -400 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 480 -400 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {as MT1} 550 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -400 0 0 {name=MT3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -430 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 -370 0 1 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 840 -400 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 880 -400 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {as MT1} 950 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -400 0 0 {name=MT4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -430 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 -370 0 1 {name=l14 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1240 -400 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1280 -400 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {as MT1} 1350 -425 0 0 0.2 0.2 {}
T {INPUT PAIR} 0 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -160 0 0 {name=MPA1 L=8 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -190 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 -130 0 1 {name=l18 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 40 -160 0 0 {name=l19 sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 -160 0 1 {name=l20 sig_type=std_logic lab=TAIL}
T {standard threshold with its well on TAIL: V_SG near 0.9 V lifts the output ceiling above 1.1 V at ff_hot} 150 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -160 0 0 {name=MPA2 L=1 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -190 0 1 {name=l21 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 480 -130 0 1 {name=l22 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 440 -160 0 0 {name=l23 sig_type=std_logic lab=INP}
C {lab_pin.sym} 480 -160 0 1 {name=l24 sig_type=std_logic lab=TAIL}
T {wide drain segment works as a cascode of the one below and raises the output resistance} 550 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -160 0 0 {name=MPB1 L=8 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -190 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 880 -130 0 1 {name=l26 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 840 -160 0 0 {name=l27 sig_type=std_logic lab=INN}
C {lab_pin.sym} 880 -160 0 1 {name=l28 sig_type=std_logic lab=TAIL}
T {as MPA1} 950 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -160 0 0 {name=MPB2 L=1 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -190 0 1 {name=l29 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 1280 -130 0 1 {name=l30 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 -160 0 0 {name=l31 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1280 -160 0 1 {name=l32 sig_type=std_logic lab=TAIL}
T {as MPA2} 1350 -185 0 0 0.2 0.2 {}
T {MIRROR LOAD} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 80 0 0 {name=MNA1 L=20 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 50 0 1 {name=l33 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 80 110 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 40 80 0 0 {name=l35 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 80 80 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {two W=60 L=20 segments in weak inversion: the stack keeps 52 dB down to about 0.2 V at ss_cold} 150 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 80 0 0 {name=MNA2 L=20 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 50 0 1 {name=l37 sig_type=std_logic lab=NA2}
C {lab_pin.sym} 480 110 0 1 {name=l38 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 440 80 0 0 {name=l39 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 480 80 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 860 80 0 0 {name=MNA3 L=1 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 50 0 1 {name=l41 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 880 110 0 1 {name=l42 sig_type=std_logic lab=NA2}
C {lab_pin.sym} 840 80 0 0 {name=l43 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 880 80 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {wide drain segment as cascode} 950 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 80 0 0 {name=MNB1 L=20 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 50 0 1 {name=l45 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1280 110 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1240 80 0 0 {name=l47 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1280 80 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {as MNA1} 1350 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 80 0 0 {name=MNB2 L=20 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 50 0 1 {name=l49 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1680 110 0 1 {name=l50 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1640 80 0 0 {name=l51 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1680 80 0 1 {name=l52 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2060 80 0 0 {name=MNB3 L=1 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 50 0 1 {name=l53 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2080 110 0 1 {name=l54 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 2040 80 0 0 {name=l55 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 2080 80 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {as MNA3} 2150 55 0 0 0.2 0.2 {}

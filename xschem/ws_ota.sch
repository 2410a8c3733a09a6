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
C {lab_pin.sym} 80 -430 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 40 -400 0 0 {name=l8 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 80 -370 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 -400 0 1 {name=l10 sig_type=std_logic lab=VDDA}
T {unit VBP device, two make the 2 uA tail} 150 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -400 0 0 {name=MT2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -430 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 340 -400 0 0 {name=l12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 -370 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 -400 0 1 {name=l14 sig_type=std_logic lab=VDDA}
T {INPUT PAIR} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -200 0 0 {name=MPA1 L=8 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -230 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 40 -200 0 0 {name=l16 sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 -170 0 1 {name=l17 sig_type=std_logic lab=NA}
C {lab_pin.sym} 80 -200 0 1 {name=l18 sig_type=std_logic lab=VDDA}
T {two series L=8 segments a side: 480 um2 for offset, half the gds of one} 150 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -80 0 0 {name=MPA2 L=8 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -110 0 1 {name=l19 sig_type=std_logic lab=NA}
C {lab_pin.sym} 40 -80 0 0 {name=l20 sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 -50 0 1 {name=l21 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 80 -80 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MPB1 L=8 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 -200 0 0 {name=l24 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 -170 0 1 {name=l25 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 -200 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -80 0 0 {name=MPB2 L=8 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l27 sig_type=std_logic lab=NB}
C {lab_pin.sym} 580 -80 0 0 {name=l28 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 -50 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 -80 0 1 {name=l30 sig_type=std_logic lab=VDDA}
T {drain segment sets the output-node capacitance, W kept at 30} 690 -105 0 0 0.2 0.2 {}
T {MIRROR LOAD} 0 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 100 0 0 {name=MNA3 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 70 0 1 {name=l31 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 40 100 0 0 {name=l32 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 80 130 0 1 {name=l33 sig_type=std_logic lab=MA2}
C {lab_pin.sym} 80 100 0 1 {name=l34 sig_type=std_logic lab=VSSA}
T {three series L=20 segments: the kit models stop at L=20, a 60 um channel halves gds} 150 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 220 0 0 {name=MNA2 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 190 0 1 {name=l35 sig_type=std_logic lab=MA2}
C {lab_pin.sym} 40 220 0 0 {name=l36 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 80 250 0 1 {name=l37 sig_type=std_logic lab=MA1}
C {lab_pin.sym} 80 220 0 1 {name=l38 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 60 340 0 0 {name=MNA1 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 310 0 1 {name=l39 sig_type=std_logic lab=MA1}
C {lab_pin.sym} 40 340 0 0 {name=l40 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 80 370 0 1 {name=l41 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 80 340 0 1 {name=l42 sig_type=std_logic lab=VSSA}
T {W=8 keeps the stack saturated down to about 0.45 V} 150 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNB3 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l43 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 100 0 0 {name=l44 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 620 130 0 1 {name=l45 sig_type=std_logic lab=MB2}
C {lab_pin.sym} 620 100 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MNB2 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l47 sig_type=std_logic lab=MB2}
C {lab_pin.sym} 580 220 0 0 {name=l48 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 620 250 0 1 {name=l49 sig_type=std_logic lab=MB1}
C {lab_pin.sym} 620 220 0 1 {name=l50 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 340 0 0 {name=MNB1 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 310 0 1 {name=l51 sig_type=std_logic lab=MB1}
C {lab_pin.sym} 580 340 0 0 {name=l52 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 620 370 0 1 {name=l53 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 620 340 0 1 {name=l54 sig_type=std_logic lab=VSSA}

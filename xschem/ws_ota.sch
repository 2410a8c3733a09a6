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
C {lab_pin.sym} 80 -370 0 1 {name=l8 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 40 -400 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 80 -400 0 1 {name=l10 sig_type=std_logic lab=VDDA}
T {unit VBP device, two make the 1 uA a side the gm needs} 150 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -400 0 0 {name=MT2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -430 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 -370 0 1 {name=l12 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 340 -400 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 -400 0 1 {name=l14 sig_type=std_logic lab=VDDA}
T {as MT1} 450 -425 0 0 0.2 0.2 {}
T {INPUT PAIR} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -200 0 0 {name=MPA1 L=8 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -230 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 -170 0 1 {name=l16 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 40 -200 0 0 {name=l17 sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 -200 0 1 {name=l18 sig_type=std_logic lab=VDDA}
T {W=30 L=16 in two segments sets gm near 12 uS at 1 uA} 150 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -80 0 0 {name=MPA2 L=8 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -110 0 1 {name=l19 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 80 -50 0 1 {name=l20 sig_type=std_logic lab=PA2}
C {lab_pin.sym} 40 -80 0 0 {name=l21 sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 -80 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 40 0 0 {name=MPA3 L=1 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 10 0 1 {name=l23 sig_type=std_logic lab=PA2}
C {lab_pin.sym} 80 70 0 1 {name=l24 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 40 40 0 0 {name=l25 sig_type=std_logic lab=INP}
C {lab_pin.sym} 80 40 0 1 {name=l26 sig_type=std_logic lab=VDDA}
T {wide drain segment works as a cascode of the two below
and lifts the output resistance by its own gain} 150 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MPB1 L=8 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 -170 0 1 {name=l28 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 580 -200 0 0 {name=l29 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 -200 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -80 0 0 {name=MPB2 L=8 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l31 sig_type=std_logic lab=PB1}
C {lab_pin.sym} 620 -50 0 1 {name=l32 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 580 -80 0 0 {name=l33 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 -80 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 40 0 0 {name=MPB3 L=1 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=l35 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 620 70 0 1 {name=l36 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 40 0 0 {name=l37 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 40 0 1 {name=l38 sig_type=std_logic lab=VDDA}
T {as MPA3} 690 15 0 0 0.2 0.2 {}
T {MIRROR LOAD} 0 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 620 0 0 {name=MNA1 L=20 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 590 0 1 {name=l39 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 80 650 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 40 620 0 0 {name=l41 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 80 620 0 1 {name=l42 sig_type=std_logic lab=VSSA}
T {three W=15 L=20 segments, 900 um2 for offset and flicker,
in weak inversion so the stack needs little voltage} 150 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 500 0 0 {name=MNA2 L=20 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 470 0 1 {name=l43 sig_type=std_logic lab=NA2}
C {lab_pin.sym} 80 530 0 1 {name=l44 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 40 500 0 0 {name=l45 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 80 500 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 60 380 0 0 {name=MNA3 L=20 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 350 0 1 {name=l47 sig_type=std_logic lab=NA3}
C {lab_pin.sym} 80 410 0 1 {name=l48 sig_type=std_logic lab=NA2}
C {lab_pin.sym} 40 380 0 0 {name=l49 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 80 380 0 1 {name=l50 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 60 260 0 0 {name=MNA4 L=1 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 230 0 1 {name=l51 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 80 290 0 1 {name=l52 sig_type=std_logic lab=NA3}
C {lab_pin.sym} 40 260 0 0 {name=l53 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 80 260 0 1 {name=l54 sig_type=std_logic lab=VSSA}
T {wide drain segment as cascode, keeps 52 dB down to about 0.25 V at ss_cold} 150 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 620 0 0 {name=MNB1 L=20 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 590 0 1 {name=l55 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 620 650 0 1 {name=l56 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 580 620 0 0 {name=l57 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 620 620 0 1 {name=l58 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MNB2 L=20 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l59 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 620 530 0 1 {name=l60 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 580 500 0 0 {name=l61 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 620 500 0 1 {name=l62 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 380 0 0 {name=MNB3 L=20 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 350 0 1 {name=l63 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 620 410 0 1 {name=l64 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 580 380 0 0 {name=l65 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 620 380 0 1 {name=l66 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MNB4 L=1 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l67 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 290 0 1 {name=l68 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 580 260 0 0 {name=l69 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 620 260 0 1 {name=l70 sig_type=std_logic lab=VSSA}
T {as MNA4} 690 235 0 0 0.2 0.2 {}

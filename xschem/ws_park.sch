v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=VCTRL}
C {opin.sym} -400 -240 0 0 {name=p5 lab=VPARK}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=FB}
T {TAIL} 0 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -400 0 0 {name=MT L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -430 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 -370 0 1 {name=l2 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 40 -400 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 80 -400 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {one VBP unit, 1 uA} 150 -425 0 0 0.2 0.2 {}
T {INPUT PAIR} 0 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -160 0 0 {name=MPA L=8 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -190 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 -130 0 1 {name=l6 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 40 -160 0 0 {name=l7 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 80 -160 0 1 {name=l8 sig_type=std_logic lab=TAIL}
T {LVT in its own well on TAIL: V_SG of 0.30 to 0.62 V still leaves the tail 0.11 V at VCTRL = 0.9 V, ss_cold} 150 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -160 0 0 {name=MPB L=8 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -190 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 880 -130 0 1 {name=l10 sig_type=std_logic lab=VPARK}
C {lab_pin.sym} 840 -160 0 0 {name=l11 sig_type=std_logic lab=FB}
C {lab_pin.sym} 880 -160 0 1 {name=l12 sig_type=std_logic lab=TAIL}
T {as MPA. FB is tied to VPARK outside the cell, so that a bench can open the loop there} 950 -185 0 0 0.2 0.2 {}
T {MIRROR LOAD} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 80 0 0 {name=MNA1 L=8 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 50 0 1 {name=l13 sig_type=std_logic lab=NA}
C {lab_pin.sym} 80 110 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 40 80 0 0 {name=l15 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 80 80 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {wide, in weak inversion: MIR at 0.43 V leaves MPA 0.17 V at VCTRL = 0.3 V, ff_hot} 150 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 80 0 0 {name=MNA2 L=1 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 50 0 1 {name=l17 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 480 110 0 1 {name=l18 sig_type=std_logic lab=NA}
C {lab_pin.sym} 440 80 0 0 {name=l19 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 480 80 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {wide drain segment as cascode: about 7 dB more loop gain, 43 to 51 dB over the corners} 550 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 80 0 0 {name=MNB1 L=8 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 50 0 1 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1280 110 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1240 80 0 0 {name=l23 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1280 80 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {as MNA1} 1350 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 80 0 0 {name=MNB2 L=1 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 50 0 1 {name=l25 sig_type=std_logic lab=VPARK}
C {lab_pin.sym} 1680 110 0 1 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1640 80 0 0 {name=l27 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1680 80 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {as MNA2} 1750 55 0 0 0.2 0.2 {}

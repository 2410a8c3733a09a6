v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -440 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VSSA}
C {ipin.sym} -200 -360 0 0 {name=p8 lab=VBP}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=VBC}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=IIN}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=OUT}
C {opin.sym} -200 -200 0 0 {name=p5 lab=VCG}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=FB}
T {INPUT SIDE, FOUR UNITS} -200 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MC1
L=6
W=60
nf=1
mult=1
ad=17.4 pd=120.58
as=17.4 ps=120.58
nrd=0.004833 nrs=0.004833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 120 -330 0 1 {name=l1 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 80 -300 0 0 {name=l2 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 120 -270 0 1 {name=l3 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 120 -300 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {cascode unit, W/L=10 for weak inversion at 4.4 uA.
XIN is the booster's reference for the output unit} 190 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MN1A
L=20
W=30
nf=1
mult=1
ad=8.7 pd=60.58
as=8.7 ps=60.58
nrd=0.0097 nrs=0.0097
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 120 -130 0 1 {name=l5 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 80 -100 0 0 {name=l6 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 120 -70 0 1 {name=l7 sig_type=std_logic lab=MIDIN}
C {lab_pin.sym} 120 -100 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {main unit, two W=30 L=20 in series, vov 0.14 V} 190 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN1B
L=20
W=30
nf=1
mult=1
ad=8.7 pd=60.58
as=8.7 ps=60.58
nrd=0.0097 nrs=0.0097
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 120 70 0 1 {name=l9 sig_type=std_logic lab=MIDIN}
C {lab_pin.sym} 80 100 0 0 {name=l10 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 120 130 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 100 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {L=40 doubles ro near the saturation edge} 190 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -300 0 0 {name=MC2
L=6
W=60
nf=1
mult=1
ad=17.4 pd=120.58
as=17.4 ps=120.58
nrd=0.004833 nrs=0.004833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 570 -330 0 1 {name=l13 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 530 -300 0 0 {name=l14 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 570 -270 0 1 {name=l15 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 570 -300 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {as MC1} 640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -100 0 0 {name=MN2A
L=20
W=30
nf=1
mult=1
ad=8.7 pd=60.58
as=8.7 ps=60.58
nrd=0.0097 nrs=0.0097
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 570 -130 0 1 {name=l17 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 530 -100 0 0 {name=l18 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 570 -70 0 1 {name=l19 sig_type=std_logic lab=MIDIN}
C {lab_pin.sym} 570 -100 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {as MN1A} 640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 100 0 0 {name=MN2B
L=20
W=30
nf=1
mult=1
ad=8.7 pd=60.58
as=8.7 ps=60.58
nrd=0.0097 nrs=0.0097
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 570 70 0 1 {name=l21 sig_type=std_logic lab=MIDIN}
C {lab_pin.sym} 530 100 0 0 {name=l22 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 570 130 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 570 100 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {as MN1B} 640 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MC3
L=6
W=60
nf=1
mult=1
ad=17.4 pd=120.58
as=17.4 ps=120.58
nrd=0.004833 nrs=0.004833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 1020 -330 0 1 {name=l25 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 980 -300 0 0 {name=l26 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1020 -270 0 1 {name=l27 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 1020 -300 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {as MC1} 1090 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MN3A
L=20
W=30
nf=1
mult=1
ad=8.7 pd=60.58
as=8.7 ps=60.58
nrd=0.0097 nrs=0.0097
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 1020 -130 0 1 {name=l29 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 980 -100 0 0 {name=l30 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 1020 -70 0 1 {name=l31 sig_type=std_logic lab=MIDIN}
C {lab_pin.sym} 1020 -100 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {as MN1A} 1090 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN3B
L=20
W=30
nf=1
mult=1
ad=8.7 pd=60.58
as=8.7 ps=60.58
nrd=0.0097 nrs=0.0097
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 1020 70 0 1 {name=l33 sig_type=std_logic lab=MIDIN}
C {lab_pin.sym} 980 100 0 0 {name=l34 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 1020 130 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1020 100 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {as MN1B} 1090 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -300 0 0 {name=MC4
L=6
W=60
nf=1
mult=1
ad=17.4 pd=120.58
as=17.4 ps=120.58
nrd=0.004833 nrs=0.004833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 1470 -330 0 1 {name=l37 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 1430 -300 0 0 {name=l38 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1470 -270 0 1 {name=l39 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 1470 -300 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {as MC1} 1540 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -100 0 0 {name=MN4A
L=20
W=30
nf=1
mult=1
ad=8.7 pd=60.58
as=8.7 ps=60.58
nrd=0.0097 nrs=0.0097
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 1470 -130 0 1 {name=l41 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 1430 -100 0 0 {name=l42 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 1470 -70 0 1 {name=l43 sig_type=std_logic lab=MIDIN}
C {lab_pin.sym} 1470 -100 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {as MN1A} 1540 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 100 0 0 {name=MN4B
L=20
W=30
nf=1
mult=1
ad=8.7 pd=60.58
as=8.7 ps=60.58
nrd=0.0097 nrs=0.0097
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 1470 70 0 1 {name=l45 sig_type=std_logic lab=MIDIN}
C {lab_pin.sym} 1430 100 0 0 {name=l46 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 1470 130 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1470 100 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {as MN1B} 1540 80 0 0 0.2 0.2 {}
T {OUTPUT UNIT} 1900 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=MC5
L=6
W=60
nf=1
mult=1
ad=17.4 pd=120.58
as=17.4 ps=120.58
nrd=0.004833 nrs=0.004833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 2020 -330 0 1 {name=l49 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 -300 0 0 {name=l50 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2020 -270 0 1 {name=l51 sig_type=std_logic lab=XOUT}
C {lab_pin.sym} 2020 -300 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {same unit, its gate driven by the booster (FB joins VCG above)} 2090 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MN5A
L=20
W=30
nf=1
mult=1
ad=8.7 pd=60.58
as=8.7 ps=60.58
nrd=0.0097 nrs=0.0097
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 2020 -130 0 1 {name=l53 sig_type=std_logic lab=XOUT}
C {lab_pin.sym} 1980 -100 0 0 {name=l54 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 2020 -70 0 1 {name=l55 sig_type=std_logic lab=MIDOUT}
C {lab_pin.sym} 2020 -100 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {matched to the input units, 4:1} 2090 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MN5B
L=20
W=30
nf=1
mult=1
ad=8.7 pd=60.58
as=8.7 ps=60.58
nrd=0.0097 nrs=0.0097
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 2020 70 0 1 {name=l57 sig_type=std_logic lab=MIDOUT}
C {lab_pin.sym} 1980 100 0 0 {name=l58 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 2020 130 0 1 {name=l59 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2020 100 0 1 {name=l60 sig_type=std_logic lab=VSSA}
T {as MN1B} 2090 80 0 0 0.2 0.2 {}
T {BOOSTER} 2500 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -650 0 0 {name=MBT1
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 2620 -680 0 1 {name=l101 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2580 -650 0 0 {name=l102 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 -620 0 1 {name=l103 sig_type=std_logic lab=BT}
C {lab_pin.sym} 2620 -650 0 1 {name=l104 sig_type=std_logic lab=VDDA}
T {booster tail, two VBP units for 2 uA, so that VCG
slews up from VSSA at power-on in under 1 us} 2690 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -650 0 0 {name=MBT2
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 3120 -680 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3080 -650 0 0 {name=l106 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3120 -620 0 1 {name=l107 sig_type=std_logic lab=BT}
C {lab_pin.sym} 3120 -650 0 1 {name=l108 sig_type=std_logic lab=VDDA}
T {as MBT1} 3190 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=MBA
L=2
W=4
nf=1
mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 2620 -430 0 1 {name=l109 sig_type=std_logic lab=BT}
C {lab_pin.sym} 2580 -400 0 0 {name=l110 sig_type=std_logic lab=XOUT}
C {lab_pin.sym} 2620 -370 0 1 {name=l111 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 2620 -400 0 1 {name=l112 sig_type=std_logic lab=BT}
T {pair, well on its tail: a PMOS gate can sit at the
0.25 V drain of the main devices without raising the knee} 2690 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -400 0 0 {name=MBB
L=2
W=4
nf=1
mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 3120 -430 0 1 {name=l113 sig_type=std_logic lab=BT}
C {lab_pin.sym} 3080 -400 0 0 {name=l114 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 3120 -370 0 1 {name=l115 sig_type=std_logic lab=BD}
C {lab_pin.sym} 3120 -400 0 1 {name=l116 sig_type=std_logic lab=BT}
T {as MBA, on the input side's own drain} 3190 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -150 0 0 {name=MLA
L=4
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 2620 -180 0 1 {name=l117 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 2580 -150 0 0 {name=l118 sig_type=std_logic lab=BD}
C {lab_pin.sym} 2620 -120 0 1 {name=l119 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2620 -150 0 1 {name=l120 sig_type=std_logic lab=VSSA}
T {load mirror, L=4 for about 40 dB of loop gain} 2690 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -150 0 0 {name=MLB
L=4
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 3120 -180 0 1 {name=l121 sig_type=std_logic lab=BD}
C {lab_pin.sym} 3080 -150 0 0 {name=l122 sig_type=std_logic lab=BD}
C {lab_pin.sym} 3120 -120 0 1 {name=l123 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3120 -150 0 1 {name=l124 sig_type=std_logic lab=VSSA}
T {as MLA} 3190 -170 0 0 0.2 0.2 {}

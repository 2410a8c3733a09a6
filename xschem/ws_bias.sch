v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -200 -280 0 0 {name=p4 lab=VBN}
C {opin.sym} -200 -240 0 0 {name=p5 lab=VBP}
C {opin.sym} -200 -200 0 0 {name=p6 lab=VBC}
T {REFERENCE DIODE} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN0
L=2
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {VBN unit, 1 uA at W=1 L=2} 190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -250 0 0 {name=RBN
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -280 0 1 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 100 -220 0 1 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 80 -250 0 0 {name=l7 sig_type=std_logic lab=VSSA}
T {50 kOhm, no DC current, keeps VBN a net of its own and filters it} 160 -270 0 0 0.2 0.2 {}
T {VBP} 600 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=MP1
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
C {lab_pin.sym} 720 -280 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 -220 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 680 -250 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 -250 0 1 {name=l11 sig_type=std_logic lab=VDDA}
T {VBP unit diode at 1 uA} 790 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN1
L=2
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 720 -30 0 1 {name=l12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 680 0 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 30 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 720 0 0 1 {name=l15 sig_type=std_logic lab=VSSA}
T {VBN unit, 1 uA} 790 -20 0 0 0.2 0.2 {}
T {VBC} 1200 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -250 0 0 {name=MP2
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
C {lab_pin.sym} 1320 -280 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 -220 0 1 {name=l17 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1280 -250 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 -250 0 1 {name=l19 sig_type=std_logic lab=VDDA}
T {VBP unit, one of four for 4 uA in the VBC branch.
The extra current speeds VBC back after VCG takes
its charge at the start of the ramp} 1390 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -700 0 0 {name=MP2B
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
C {lab_pin.sym} 1320 -730 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 -670 0 1 {name=l101 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1280 -700 0 0 {name=l102 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 -700 0 1 {name=l103 sig_type=std_logic lab=VDDA}
T {as MP2} 1390 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -700 0 0 {name=MP2C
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
C {lab_pin.sym} 1470 -730 0 1 {name=l104 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1470 -670 0 1 {name=l105 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1430 -700 0 0 {name=l106 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1470 -700 0 1 {name=l107 sig_type=std_logic lab=VDDA}
T {as MP2} 1540 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=MP2D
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
C {lab_pin.sym} 1620 -730 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 -670 0 1 {name=l109 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1580 -700 0 0 {name=l110 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1620 -700 0 1 {name=l111 sig_type=std_logic lab=VDDA}
T {as MP2} 1690 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN2
L=6
W=66
nf=1
mult=1
ad=19.14 pd=132.58
as=19.14 ps=132.58
nrd=0.004394 nrs=0.004394
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 1320 -30 0 1 {name=l20 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1280 0 0 0 {name=l21 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1320 30 0 1 {name=l22 sig_type=std_logic lab=YBC}
C {lab_pin.sym} 1320 0 0 1 {name=l23 sig_type=std_logic lab=VSSA}
T {cascode replica, same L as the sink cascodes,
twice their current density at 4 uA} 1390 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MN4
L=9
W=3
nf=1
mult=1
ad=0.87 pd=6.58
as=0.87 ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 1320 170 0 1 {name=l24 sig_type=std_logic lab=YBC}
C {lab_pin.sym} 1280 200 0 0 {name=l25 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1320 230 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1320 200 0 1 {name=l27 sig_type=std_logic lab=VSSA}
T {near triode at 4 uA, holds about 0.28 V on the sink main devices} 1390 180 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=VCTRL}
C {opin.sym} -200 -320 0 0 {name=p3 lab=IOUT}
C {sky130_fd_pr/res_high_po.sym} 100 -300 0 0 {name=RS
W=0.69
L=14
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -330 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 100 -270 0 1 {name=l2 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 80 -300 0 0 {name=l3 sig_type=std_logic lab=VDDA}
T {6.8 kOhm, 0.12 V at the nominal 17.7 uA: less degeneration lifts VCTRL at ss_cold} 160 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MP1
L=1
W=40
nf=1
mult=1
ad=11.6 pd=80.58
as=11.6 ps=80.58
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 120 -30 0 1 {name=l4 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 120 30 0 1 {name=l5 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 120 0 0 1 {name=l7 sig_type=std_logic lab=VDDA}
T {one of four units, VCTRL 0.62 V at 17.7 uA} 190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=MP2
L=1
W=40
nf=1
mult=1
ad=11.6 pd=80.58
as=11.6 ps=80.58
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 570 -30 0 1 {name=l8 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 570 30 0 1 {name=l9 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 530 0 0 0 {name=l10 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 570 0 0 1 {name=l11 sig_type=std_logic lab=VDDA}
T {as MP1} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP3
L=1
W=40
nf=1
mult=1
ad=11.6 pd=80.58
as=11.6 ps=80.58
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 1020 -30 0 1 {name=l12 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 1020 30 0 1 {name=l13 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1020 0 0 1 {name=l15 sig_type=std_logic lab=VDDA}
T {as MP1} 1090 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 0 0 0 {name=MP4
L=1
W=40
nf=1
mult=1
ad=11.6 pd=80.58
as=11.6 ps=80.58
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd m=@mult"
}
C {lab_pin.sym} 1470 -30 0 1 {name=l16 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 1470 30 0 1 {name=l17 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 1430 0 0 0 {name=l18 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1470 0 0 1 {name=l19 sig_type=std_logic lab=VDDA}
T {as MP1} 1540 -20 0 0 0.2 0.2 {}

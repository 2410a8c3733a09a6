v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=VBN}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=VBP}
C {opin.sym} -300 -160 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP3A
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 220 -370 0 1 {name=l1 sig_type=std_logic lab=TP}
C {lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -430 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 -400 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {PMOS tail 2 uA (2 VBP units)} 160 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -400 0 0 {name=MP3B
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 480 -370 0 1 {name=l5 sig_type=std_logic lab=TP}
C {lab_pin.sym} 440 -400 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 480 -430 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 -400 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 -400 0 0 {name=MP4A
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 740 -370 0 1 {name=l9 sig_type=std_logic lab=T1}
C {lab_pin.sym} 700 -400 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 740 -430 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 740 -400 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {fold source 5 uA (5 units), above both tails together} 680 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -400 0 0 {name=MP4B
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 1000 -370 0 1 {name=l13 sig_type=std_logic lab=T1}
C {lab_pin.sym} 960 -400 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1000 -430 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1000 -400 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -400 0 0 {name=MP4C
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 1260 -370 0 1 {name=l17 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1220 -400 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1260 -430 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1260 -400 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MP4D
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 1520 -370 0 1 {name=l21 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1480 -400 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 -430 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 -400 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -400 0 0 {name=MP4E
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 1780 -370 0 1 {name=l25 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1740 -400 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1780 -430 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1780 -400 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -400 0 0 {name=MP5A
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 2040 -370 0 1 {name=l29 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2000 -400 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2040 -430 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2040 -400 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {fold source 5 uA, matched to MP4} 1980 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -400 0 0 {name=MP5B
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 2300 -370 0 1 {name=l33 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2260 -400 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2300 -430 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2300 -400 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -400 0 0 {name=MP5C
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 2560 -370 0 1 {name=l37 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2520 -400 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2560 -430 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2560 -400 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=MP5D
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 2820 -370 0 1 {name=l41 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2780 -400 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2820 -430 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2820 -400 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -400 0 0 {name=MP5E
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 3080 -370 0 1 {name=l45 sig_type=std_logic lab=T2}
C {lab_pin.sym} 3040 -400 0 0 {name=l46 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3080 -430 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3080 -400 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3320 -400 0 0 {name=MP8
L=4
W=0.5
nf=1
mult=1
ad=0.145 pd=1.58
as=0.145 ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 3340 -370 0 1 {name=l49 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3300 -400 0 0 {name=l50 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3340 -430 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3340 -400 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {VCP diode: weak W/L leaves about 0.26 V on MP4/MP5} 3280 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -400 0 0 {name=MP9
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 3600 -370 0 1 {name=l53 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3560 -400 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3600 -430 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3600 -400 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {VCN source 1 uA (VBP unit)} 3540 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -400 0 0 {name=MP10A
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 3860 -370 0 1 {name=l57 sig_type=std_logic lab=X}
C {lab_pin.sym} 3820 -400 0 0 {name=l58 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3860 -430 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3860 -400 0 1 {name=l60 sig_type=std_logic lab=VDDA}
T {gain stage load 2 uA (2 units)} 3800 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -400 0 0 {name=MP10B
L=2
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 4120 -370 0 1 {name=l61 sig_type=std_logic lab=X}
C {lab_pin.sym} 4080 -400 0 0 {name=l62 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4120 -430 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4120 -400 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MP1
L=1
W=8
nf=1
mult=1
ad=2.32 pd=16.58
as=2.32 ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 220 -70 0 1 {name=l65 sig_type=std_logic lab=B1}
C {lab_pin.sym} 180 -100 0 0 {name=l66 sig_type=std_logic lab=GN}
C {lab_pin.sym} 220 -130 0 1 {name=l67 sig_type=std_logic lab=TP}
C {lab_pin.sym} 220 -100 0 1 {name=l68 sig_type=std_logic lab=TP}
T {PMOS pair: LVT in its own well at TP for headroom at 1.62 V} 160 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -100 0 0 {name=MP2
L=1
W=8
nf=1
mult=1
ad=2.32 pd=16.58
as=2.32 ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 480 -70 0 1 {name=l69 sig_type=std_logic lab=B2}
C {lab_pin.sym} 440 -100 0 0 {name=l70 sig_type=std_logic lab=GP}
C {lab_pin.sym} 480 -130 0 1 {name=l71 sig_type=std_logic lab=TP}
C {lab_pin.sym} 480 -100 0 1 {name=l72 sig_type=std_logic lab=TP}
T {PMOS pair: matched to MP1} 420 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -100 0 0 {name=MP6
L=0.5
W=4
nf=1
mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 740 -70 0 1 {name=l73 sig_type=std_logic lab=O1}
C {lab_pin.sym} 700 -100 0 0 {name=l74 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 740 -130 0 1 {name=l75 sig_type=std_logic lab=T1}
C {lab_pin.sym} 740 -100 0 1 {name=l76 sig_type=std_logic lab=VDDA}
T {PMOS cascode, short L for low Vdsat} 680 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -100 0 0 {name=MP7
L=0.5
W=4
nf=1
mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 1000 -70 0 1 {name=l77 sig_type=std_logic lab=O2}
C {lab_pin.sym} 960 -100 0 0 {name=l78 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1000 -130 0 1 {name=l79 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1000 -100 0 1 {name=l80 sig_type=std_logic lab=VDDA}
T {PMOS cascode, matched to MP6} 940 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -100 0 0 {name=MP11
L=0.15
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 1260 -70 0 1 {name=l81 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1220 -100 0 0 {name=l82 sig_type=std_logic lab=X}
C {lab_pin.sym} 1260 -130 0 1 {name=l83 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1260 -100 0 1 {name=l84 sig_type=std_logic lab=VDDA}
T {inverter} 1200 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MP12
L=0.15
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 1520 -70 0 1 {name=l85 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 -100 0 0 {name=l86 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1520 -130 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1520 -100 0 1 {name=l88 sig_type=std_logic lab=VDDA}
T {output inverter} 1460 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN1
L=1
W=4
nf=1
mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 220 170 0 1 {name=l89 sig_type=std_logic lab=T1}
C {lab_pin.sym} 180 200 0 0 {name=l90 sig_type=std_logic lab=GN}
C {lab_pin.sym} 220 230 0 1 {name=l91 sig_type=std_logic lab=TN}
C {lab_pin.sym} 220 200 0 1 {name=l92 sig_type=std_logic lab=VSSA}
T {NMOS pair: weak inversion at 1 uA, 4 um2 for matching} 160 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MN2
L=1
W=4
nf=1
mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 480 170 0 1 {name=l93 sig_type=std_logic lab=T2}
C {lab_pin.sym} 440 200 0 0 {name=l94 sig_type=std_logic lab=GP}
C {lab_pin.sym} 480 230 0 1 {name=l95 sig_type=std_logic lab=TN}
C {lab_pin.sym} 480 200 0 1 {name=l96 sig_type=std_logic lab=VSSA}
T {NMOS pair: matched to MN1} 420 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MN6
L=0.5
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 740 170 0 1 {name=l97 sig_type=std_logic lab=O1}
C {lab_pin.sym} 700 200 0 0 {name=l98 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 740 230 0 1 {name=l99 sig_type=std_logic lab=B1}
C {lab_pin.sym} 740 200 0 1 {name=l100 sig_type=std_logic lab=VSSA}
T {NMOS cascode, short L for low Vdsat} 680 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=MN7
L=0.5
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 1000 170 0 1 {name=l101 sig_type=std_logic lab=O2}
C {lab_pin.sym} 960 200 0 0 {name=l102 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1000 230 0 1 {name=l103 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1000 200 0 1 {name=l104 sig_type=std_logic lab=VSSA}
T {NMOS cascode, matched to MN6} 940 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MN11
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 1260 170 0 1 {name=l105 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1220 200 0 0 {name=l106 sig_type=std_logic lab=X}
C {lab_pin.sym} 1260 230 0 1 {name=l107 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1260 200 0 1 {name=l108 sig_type=std_logic lab=VSSA}
T {inverter} 1200 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN12
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 pd=1.58
as=0.145 ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 1520 170 0 1 {name=l109 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 200 0 0 {name=l110 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1520 230 0 1 {name=l111 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1520 200 0 1 {name=l112 sig_type=std_logic lab=VSSA}
T {output inverter} 1460 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MN3A
L=2
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 220 470 0 1 {name=l113 sig_type=std_logic lab=TN}
C {lab_pin.sym} 180 500 0 0 {name=l114 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 530 0 1 {name=l115 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 500 0 1 {name=l116 sig_type=std_logic lab=VSSA}
T {NMOS tail 2 uA (2 VBN units)} 160 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 500 0 0 {name=MN3B
L=2
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 480 470 0 1 {name=l117 sig_type=std_logic lab=TN}
C {lab_pin.sym} 440 500 0 0 {name=l118 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 480 530 0 1 {name=l119 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 480 500 0 1 {name=l120 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 720 500 0 0 {name=MN4
L=2
W=4
nf=1
mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 740 470 0 1 {name=l121 sig_type=std_logic lab=B1}
C {lab_pin.sym} 700 500 0 0 {name=l122 sig_type=std_logic lab=O1}
C {lab_pin.sym} 740 530 0 1 {name=l123 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 740 500 0 1 {name=l124 sig_type=std_logic lab=VSSA}
T {bottom mirror, long L for gain and matching} 680 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 500 0 0 {name=MN5
L=2
W=4
nf=1
mult=1
ad=1.16 pd=8.58
as=1.16 ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 1000 470 0 1 {name=l125 sig_type=std_logic lab=B2}
C {lab_pin.sym} 960 500 0 0 {name=l126 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1000 530 0 1 {name=l127 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1000 500 0 1 {name=l128 sig_type=std_logic lab=VSSA}
T {bottom mirror, matched to MN4} 940 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 500 0 0 {name=MN8
L=2
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 1260 470 0 1 {name=l129 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1220 500 0 0 {name=l130 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1260 530 0 1 {name=l131 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1260 500 0 1 {name=l132 sig_type=std_logic lab=VSSA}
T {VCP sink 1 uA (VBN unit)} 1200 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MN9
L=8
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 1520 470 0 1 {name=l133 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1480 500 0 0 {name=l134 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1520 530 0 1 {name=l135 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1520 500 0 1 {name=l136 sig_type=std_logic lab=VSSA}
T {VCN diode: long L leaves 0.23 V on MN4/MN5} 1460 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 500 0 0 {name=MN10
L=0.5
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 1780 470 0 1 {name=l137 sig_type=std_logic lab=X}
C {lab_pin.sym} 1740 500 0 0 {name=l138 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1780 530 0 1 {name=l139 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1780 500 0 1 {name=l140 sig_type=std_logic lab=VSSA}
T {gain stage, fast pull-down for the falling OUT edge} 1720 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 800 0 0 {name=MF1
L=0.9
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 220 770 0 1 {name=l141 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 800 0 0 {name=l142 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 830 0 1 {name=l143 sig_type=std_logic lab=GN}
C {lab_pin.sym} 220 800 0 1 {name=l144 sig_type=std_logic lab=VSSA}
T {INN follower: native, in saturation from 0.4 to 1.4 V at every corner} 160 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 460 800 0 0 {name=MF2
L=0.9
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 480 770 0 1 {name=l145 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 800 0 0 {name=l146 sig_type=std_logic lab=INP}
C {lab_pin.sym} 480 830 0 1 {name=l147 sig_type=std_logic lab=GP}
C {lab_pin.sym} 480 800 0 1 {name=l148 sig_type=std_logic lab=VSSA}
T {RAMP follower matched to MF1: W/L 2/0.9 keeps 1.2 fF on RAMP, offset near the PMOS pair's} 420 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MN13
L=2
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 740 770 0 1 {name=l149 sig_type=std_logic lab=GN}
C {lab_pin.sym} 700 800 0 0 {name=l150 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 740 830 0 1 {name=l151 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 740 800 0 1 {name=l152 sig_type=std_logic lab=VSSA}
T {follower sink 1 uA (VBN unit)} 680 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=MN14
L=2
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
}
C {lab_pin.sym} 1000 770 0 1 {name=l153 sig_type=std_logic lab=GP}
C {lab_pin.sym} 960 800 0 0 {name=l154 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1000 830 0 1 {name=l155 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1000 800 0 1 {name=l156 sig_type=std_logic lab=VSSA}

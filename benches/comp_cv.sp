* whiteslope comp_cv: RAMP-side capacitance of ws_comp from 0.4 to 1.4 V in both states

* SUPPLIES
VDDA VDDA 0 {vdd}
VBIAS VDDB 0 {vdd}

* BIAS UNITS
* The same diode units as the comp bench, on their own supply.
IBN VDDB VBN 1u
XDN VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
IBP VBP 0 1u
XDP VBP VBP VDDB VDDB sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RAMP SWEEP
* 1.48 to 0.32 V at the ramp's own slope, 1 V in 4096 clocks of 180 MHz.
.param t_sweep = {1.16 * 22.756u}
VR RAMPS 0 pwl(0 1.48 1u 1.48 {1u + t_sweep} 0.32)
RR RAMPS RAMP 100
VTIME TIME_END 0 {1.2u + t_sweep}

* COLUMNS
* Inputs at 0.30 and 1.50 V hold a column in one state over the whole sweep (input below and
* above RAMP). At 0.50, 0.90 and 1.30 V the column trips inside the range.
.subckt cv_column VDDA RAMP VBN VBP level=0.9
vinput INPUT_DRIVE 0 {level}
rinput INPUT_DRIVE INPUT 10k
vsense RAMP RAMP_COLUMN 0
xcomp VDDA 0 RAMP_COLUMN INPUT VBN VBP OUT ws_comp
cout OUT 0 5f
.ends cv_column
xbelow VDDA RAMP VBN VBP cv_column level=0.30
xbright VDDA RAMP VBN VBP cv_column level=0.50
xmiddle VDDA RAMP VBN VBP cv_column level=0.90
xdark VDDA RAMP VBN VBP cv_column level=1.30
xabove VDDA RAMP VBN VBP cv_column level=1.50

.control
set num_threads=1
let t_end = @vtime[dc]
set t_end = "$&t_end"
tran 2n $t_end 0 10n
set wr_singlescale
wrdata cv_sweep.txt v(ramp) i(v.xbelow.vsense) i(v.xbright.vsense) i(v.xmiddle.vsense) i(v.xdark.vsense) i(v.xabove.vsense)
.endc

.end

ws_ota input offset with OUT held inside the VCTRL window

* SUPPLY AND BIAS
* A W=2 L=2 diode at 1 uA, as in ws_bias, sets the four tail units to 4 uA.
vdda vdda 0 {vdd}
ibias vbp 0 1u
rbias vbp 0 100meg
xmbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS AND OUTPUT HOLD
* INP is the target; OUT sits at 0.65 V, the middle of the locked VCTRL range.
vinp inp_src 0 0.4
rinp inp_src inp 1k
vinn inn_src 0 0.4
rinn inn_src inn 1k
vout out_src 0 dc 0.65 ac 1
rout out_src out 1k

xota vdda 0 vbp inp inn out ws_ota

.control
set num_threads=1

* INN AT ZERO OUTPUT CURRENT
dc vinn 0.38 0.42 0.05m
let iota = i(vout)
meas dc inn_zero find v(inn) when iota=0
let offset_mv = (inn_zero - 0.4) * 1000
echo "ota_offset_mv = $&offset_mv"

* OUTPUT CAPACITANCE AT BALANCE
* What S_CAL sees at OUT, with INP and INN at the target and the bias as in calibration.
ac lin 1 1k 1k
let c_out_ff = abs(imag(i(vout))) / (2 * pi * 1e3) * 1e15
echo "ota_c_out_ff = $&c_out_ff"
.endc

.end

ws_vi transconductance ratio at the nominal branch current

* SUPPLY AND CONTROL
VDDA VDDA 0 {vdd}
VC VCS 0 0.6
RC VCS VCTRL 10k

* OUTPUT HELD AT THE SINK INPUT
* 0.75 V is the sink's IIN at 17.7 uA (sink mirror bench, tt).
VOUT IOUTS 0 0.75
ROUT IOUTS IOUT 100

xvi VDDA VCTRL IOUT ws_vi

.control
set num_threads=1

* CURRENT AGAINST VCTRL
* 17.7 uA is four times the ramp current of 101 pF (C_O 80 pF, C_L 20 pF, 1 pF of wire)
* over 1 V in 4096 clocks of 180 MHz.
op
let sweep_end = v(vdda) - 0.1
set sweep_end = "$&sweep_end"
dc VC 0.1 $sweep_end 1m
let iout = i(VOUT)
let ratio = -deriv(iout) / iout
meas dc vctrl_nominal find v(vctrl) when iout=17.7u
meas dc ratio_nominal find ratio when iout=17.7u
let i_low = iout[0]
let i_low_ua = i_low * 1e6
echo "vi_vctrl_v = $&vctrl_nominal"
echo "vi_ratio_per_v = $&ratio_nominal"
echo "vi_current_max_ua = $&i_low_ua"
.endc

.end

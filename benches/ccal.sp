* whiteslope ccal: calibration capacitance between VCTRL and VDDA

vdda VDDA 0 {vdd}
vctrl VCTRL 0 dc 0.6 ac 1
xccal VCTRL VDDA ws_ccal

.control
set num_threads=1
ac lin 1 10k 10k
let c_cal = 1e12 * abs(imag(i(vctrl))) / (2 * pi * 10e3)
echo "c_cal_pf = $&c_cal"
.endc

.end

ws_ota sign-off: direction, transconductance and high-gain output range


* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ibias vbp 0 1u
rbias vbp 0 100meg
xmbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS AND OUTPUT HOLD
vinp inp_src 0 0.4
rinp inp_src inp 1k
vinn inn_src 0 0.4
rinn inn_src inn 1k
vout out_src 0 0.65
rout out_src out 1k

xota vdda 0 vbp inp inn out ws_ota

.control
set num_threads=1

* TAIL AT BALANCE
* Only the voltage across the tail is read: device parameters are not reachable in the
* extracted netlist.
op
let tail_vsd = v(vdda) - v(xota.tail)
echo "ota_tail_vsd_v = $&tail_vsd"

* DIRECTION AND SLOPE
* i(vout) is the current the OTA pushes out of OUT.
dc vinn 0.35 0.45 0.0001
let iota = i(vout)
let slope = -deriv(iota)
let rises = (iota[0] gt 0) and (iota[length(iota)-1] lt 0)
let direction = 2*rises - 1
meas dc gm find slope when iota=0
let gm_us = gm*1e6
echo "ota_sign = $&direction"
echo "ota_gm_us = $&gm_us"

* OPEN-LOOP GAIN AGAINST OUTPUT VOLTAGE
* Two output sweeps 1 mV apart at the input give gm; the output slope gives gout.
alter vinn dc=0.4
dc vout 0.1 1.5 0.005
alter vinn dc=0.401
dc vout 0.1 1.5 0.005
let vo = dc2.v(out)
let gm_vo = (dc2.i(vout) - dc3.i(vout))/0.001
let gout = -deriv(dc2.i(vout))/deriv(vo)
let gain = abs(gm_vo)/abs(gout)
let peak = vecmax(gain)
let at_peak = gain ge peak
let v_peak = vecmax(vo*at_peak)
let high = gain ge 398.107
* A gain that never reaches 52 dB gives a zero-width range at the gain peak.
let lo = v_peak
let hi = v_peak
if vecmax(high) gt 0
  let lo = vecmin(vo + 10*(1 - high))
  let hi = vecmax(vo*high)
end
let peak_db = 20*log10(peak)

echo "ota_out_range_lo_v = $&lo"
echo "ota_out_range_hi_v = $&hi"
echo "ota_gain_peak_db = $&peak_db"
.endc

.end

ws_sink mirror ratio at the nominal input current, RAMP at 0.9 V

* INPUT CURRENT
* 17.7 uA is four times the ramp current of 101 pF (C_O 80 pF, C_L 20 pF, 1 pF of wire)
* over 1 V in 4096 clocks of 180 MHz. VIN measures what reaches IIN past the shunt.
VREF VREF 0 {vdd}
IIN VREF IINS 17.7u
RIN VREF IINS 100Meg
VIN IINS IIN 0

* BIASES
* 0.87 V is the bias cell's VBC at tt (0.85 to 0.89 V over the corners, schematic). VBP comes
* from a kit PMOS diode of the bias cell's unit size at 1 uA, as in ws_bias.
VBCS VBCS 0 0.87
RBC VBCS VBC 10k
VDDA VDDA 0 {vdd}
xmbp VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBP VBP 0 1u

* The booster closes its loop from VCG to FB, as in ws_rampgen.
xsink VDDA 0 VBP VBC IIN RAMP VCG VCG ws_sink

* RAMP HELD AT 0.9 V
VR RAMPS 0 dc 0.9 ac 1
RR RAMPS RAMP 100

.control
set num_threads=1

op
let iout = -i(VR)
let ratio = 4 * iout / i(VIN)
set ratio = "$&ratio"
let iout_ua = iout * 1e6
set iout_ua = "$&iout_ua"
let iin_ua = i(VIN) * 1e6
set iin_ua = "$&iin_ua"
set viin = "$&v(iin)"
set i09 = "$&iout"

* HEADROOM
* Swept on to 0.1 V so that the knee is found even when it lies below 0.4 V.
dc VR 1.4 0.1 -5m
let isink = -i(VR)
let floor = 0.99 * $i09
meas dc headroom find v(ramp) when isink=floor cross=1
set headroom = "$&headroom"

* OUTPUT RESISTANCE, SMALL SIGNAL
* Least value from 1.35 to 0.45 V; the real part of the admittance leaves the capacitance out.
set rout_min = 1e18
set vramp = 1.35
repeat 37
  alter VR dc = $vramp
  ac lin 1 1 1
  let rout = 1 / real(-i(VR) / v(ramp))
  if rout lt $rout_min
    set rout_min = "$&rout"
  end
  let vnext = $vramp - 0.025
  set vramp = "$&vnext"
end
let rout_gohm = $rout_min / 1e9
set rout_gohm = "$&rout_gohm"

echo "mirror_ratio = $ratio"
echo "sink_current_ua = $iout_ua"
echo "input_current_ua = $iin_ua"
echo "iin_v = $viin"
echo "headroom_v = $headroom"
echo "rout_gohm = $rout_gohm"
.endc

.end

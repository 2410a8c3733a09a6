ws_comp trip charge: charge that INP takes across the trip, beyond a column that does not trip

* SUPPLIES
VDDA VDDA 0 {vdd}
VBIAS VDDB 0 {vdd}
VHALF HALF 0 {vdd/2}

* BIAS UNITS
* The same diode units as the comp bench, on their own supply.
IBN VDDB VBN 1u
XDN VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
IBP VBP 0 1u
XDP VBP VBP VDDB VDDB sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RAMP SWEEP
* 1.45 to 0.35 V at the ramp's own slope, 1 V in 4096 clocks of 180 MHz.
.param t_sweep = {1.1 * 22.756u}
VR RAMPS 0 pwl(0 1.45 1u 1.45 {1u + t_sweep} 0.35)
RR RAMPS RAMP 100
VTIME TIME_END 0 {1.1u + t_sweep}

* COLUMNS
* The column at 0.30 V stays in one state over the sweep. The dark (1.30 V) and bright
* (0.50 V) columns trip inside it.
VSTILL STILL_DRIVE 0 0.30
RSTILL STILL_DRIVE STILL 10k
VSENSE_STILL RAMP RAMP_STILL 0
XSTILL VDDA 0 RAMP_STILL STILL VBN VBP OUT_STILL ws_comp
CSTILL OUT_STILL 0 5f

VDARK DARK_DRIVE 0 1.30
RDARK DARK_DRIVE DARK 10k
VSENSE_DARK RAMP RAMP_DARK 0
XDARK VDDA 0 RAMP_DARK DARK VBN VBP OUT_DARK ws_comp
CDARK OUT_DARK 0 5f

VBRIGHT BRIGHT_DRIVE 0 0.50
RBRIGHT BRIGHT_DRIVE BRIGHT 10k
VSENSE_BRIGHT RAMP RAMP_BRIGHT 0
XBRIGHT VDDA 0 RAMP_BRIGHT BRIGHT VBN VBP OUT_BRIGHT ws_comp
CBRIGHT OUT_BRIGHT 0 5f

.control
set num_threads=1
let t_end = @vtime[dc]
set t_end = "$&t_end"
tran 2n $t_end 0 10n
let q_still = integ(i(vsense_still))
let q_dark = integ(i(vsense_dark))
let q_bright = integ(i(vsense_bright))

* TRIP WINDOWS
* 50 mV either side of each trip level, far wider than the comparator's delay.
meas tran t_dark_start when v(ramp)=1.35 fall=1
meas tran t_dark_end when v(ramp)=1.25 fall=1
meas tran t_bright_start when v(ramp)=0.55 fall=1
meas tran t_bright_end when v(ramp)=0.45 fall=1
meas tran dark_start find q_dark at=t_dark_start
meas tran dark_end find q_dark at=t_dark_end
meas tran still_dark_start find q_still at=t_dark_start
meas tran still_dark_end find q_still at=t_dark_end
meas tran bright_start find q_bright at=t_bright_start
meas tran bright_end find q_bright at=t_bright_end
meas tran still_bright_start find q_still at=t_bright_start
meas tran still_bright_end find q_still at=t_bright_end
meas tran trip_dark when v(out_dark)=v(half) fall=1
meas tran trip_bright when v(out_bright)=v(half) fall=1

let dark_fc = ((dark_end - dark_start) - (still_dark_end - still_dark_start)) * 1e15
let bright_fc = ((bright_end - bright_start) - (still_bright_end - still_bright_start)) * 1e15
let worst_fc = dark_fc
if abs(bright_fc) > abs(dark_fc)
  let worst_fc = bright_fc
end
let inside = 0
if (trip_dark > t_dark_start) & (trip_dark < t_dark_end)
  if (trip_bright > t_bright_start) & (trip_bright < t_bright_end)
    let inside = 1
  end
end
echo "comp_trip_dark_fc = $&dark_fc"
echo "comp_trip_bright_fc = $&bright_fc"
echo "comp_trip_charge_fc = $&worst_fc"
echo "comp_trips_in_window = $&inside"
.endc

.end

* whiteslope model tables: comparator delay against input level and ramp slope

* SUPPLY AND BIAS
vdda VDDA 0 {vdd}
vhalf HALF 0 {vdd / 2}
vbias_supply bias_supply 0 {vdd}
icbias bias_supply IBIAS_C 1u
rcbias bias_supply IBIAS_C 100meg
xcbias VDDA 0 IBIAS_C VBN_C VBP_C VBC_C ws_bias

* STIMULUS
* Ten short ramps, each starting 0.1 V above its column input: five input levels at the
* calibrated slope, then the same five at twice the slope. Sources come from the python side.
.include comp_stimulus.inc
rcramp cramp_drive CRAMP 100
rcin cin_drive CIN 10k

* COLUMN UNDER TEST
xccomp VDDA 0 CRAMP CIN VBN_C VBP_C COUT ws_comp
ccout COUT 0 5f

.control
set num_threads=1
tran 1n $comp_stop 0 2n
let segment = 0
while segment lt $comp_segments
  let from = segment * $comp_segment_time
  let to = from + $comp_segment_time
  set from = "$&from"
  set to = "$&to"
  meas tran cross when v(cramp)=v(cin) fall=1 from=$from to=$to
  meas tran trip when v(cout)=v(half) fall=1 from=$from to=$to
  let delay_ns = 1e9 * (trip - cross)
  echo "comp_delay_$&segment = $&delay_ns"
  let segment = segment + 1
end
.endc

.end

* whiteslope noise: ramp-end noise estimated from .noise of the sink and OTA currents at lock

.include $ROOT/spice/ws_rampgen.spice
.include $ROOT/benches/frame.inc
.param vin0 = 1.3 vin1 = 1.25
.include $ROOT/benches/search.inc

* NOISE COPIES AT LOCK
* Copies of the bias, V-to-I branch, sink and OTA, each held at the operating point whose
* current noise the frame integrates: the sink at mid-ramp, the OTA balanced at the locked VCTRL.
.param vctrl_noise = 0.6
xnbias VDDA 0 IBIAS_N VBN_N VBP_N VBC_N ws_bias
inbias bias_supply IBIAS_N 1u
rnbias bias_supply IBIAS_N 100meg
vnctrl VDDA nctrl {vdd - vctrl_noise}
xnvi VDDA nctrl IIN_N ws_vi
xnsink VDDA 0 VBP_N VBC_N IIN_N nramp VCG_N VCG_N ws_sink
vnramp nramp 0 dc 0.9 ac 1
hnramp sense_ramp 0 vnramp 1
xnota VDDA 0 VBP_N ntgt ninn nout ws_ota
vntgt ntgt 0 0.4
vninn ninn 0 0.4
vnout nout 0 dc {vctrl_noise} ac 1
hnout sense_ota 0 vnout 1
xnccal ncal VDDA ws_ccal
vncal ncal 0 dc {vctrl_noise} ac 1

.control
alterparam vctrl_noise = $vic_lock
reset
op
let i_ramp = abs(i(vnramp))
let c_tot = i_ramp * 4096 * $tclk / $target
let t_cal = v(time_cal)
let temp_c = @rdda[temp]
let t_ramp = 4096 * $tclk
echo "t_ramp = $&t_ramp" > noise_parameters.txt
echo "t_cal = $&t_cal" >> noise_parameters.txt
echo "t_frame = $t_frame" >> noise_parameters.txt
echo "c_tot = $&c_tot" >> noise_parameters.txt
echo "slope_d = $slope_d" >> noise_parameters.txt
echo "temp_c = $&temp_c" >> noise_parameters.txt
.endc

* LOOP GAIN FROM A STEP OFF LOCK
* K comes from the loop itself, as in the loop bench: the OTA's mirror pole and the charge
* shared at S_SMP closing make gm T_CAL D / C_CAL read high.
.include $ROOT/benches/step.inc

.control
let loop_gain = 1 - $phase_ratio
echo "loop_gain_k = $&loop_gain" >> noise_parameters.txt

* CALIBRATION CAPACITOR
ac lin 1 10k 10k
let c_cal = abs(imag(i(vncal))) / (2 * pi * 10e3)
echo "c_cal = $&c_cal" >> noise_parameters.txt

* CURRENT NOISE SPECTRA
noise v(sense_ramp) vnramp dec 20 0.1 1g
setplot previous
wrdata ramp_noise.txt onoise_spectrum
noise v(sense_ota) vnout dec 20 0.1 1g
setplot previous
wrdata ota_noise.txt onoise_spectrum
.endc

.end

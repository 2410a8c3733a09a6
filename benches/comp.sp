ws_comp block bench: ramp crossing delay at two input levels and supply current

* Gear integration avoids the trapezoidal ringing that otherwise follows each
* output edge in the supply current.
.options method=gear

* SUPPLIES
VDDA VDDA 0 {vdd}
VBIAS VDDB 0 {vdd}
VHALF HALF 0 {vdd/2}

* BIAS DIODES
* They sit on their own supply so that i(VDDA) holds the comparator alone.
IBN VDDB VBN 1u
XDN VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
IBP VBP 0 1u
XDP VBP VBP VDDB VDDB sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STIMULUS
* Two short pieces of the real ramp, 44 mV/us. The first starts at VTOP and
* crosses vhi, the second restarts 0.1 V above vlo after a short gap.
.param vhi=1.30 vlo=0.50
.param slope={1/22.756u}
.param t1={(1.4-vhi)/slope}
.param t2={t1+1.8u}
.param t3={0.1/slope+1.6u}
VR RAMPS 0 PWL(0 1.4 {t1+1.6u} {1.4-slope*(t1+1.6u)} {t2} {vlo+0.1} {t2+t3} {vlo+0.1-slope*t3})
RR RAMPS RAMP 100
VI VINS 0 PWL(0 {vhi} {t2-0.2u} {vhi} {t2-0.19u} {vlo})
RI VINS VIN 10k

* DEVICE UNDER TEST
xcomp VDDA 0 RAMP VIN VBN VBP OUT ws_comp
COUT OUT 0 5f

.control
set num_threads=1
tran 1n 8u 0 2n
meas tran cross_hi when v(RAMP)=v(VIN) fall=1 from=0.5u to=4u
meas tran trip_hi when v(OUT)=v(HALF) fall=1 from=0.5u to=4u
meas tran cross_lo when v(RAMP)=v(VIN) fall=1 from=4.5u to=8u
meas tran trip_lo when v(OUT)=v(HALF) fall=1 from=4.5u to=8u
meas tran supply avg i(VDDA) from=0.5u to=8u
let d_hi = (trip_hi - cross_hi)*1e9
let d_lo = (trip_lo - cross_lo)*1e9
let d_diff = d_hi - d_lo
let i_supply = -supply*1e6
echo "comp_delay_ns_1p30 = $&d_hi"
echo "comp_delay_ns_0p50 = $&d_lo"
echo "comp_delay_diff_ns = $&d_diff"
echo "comp_supply_ua = $&i_supply"
.endc
.end

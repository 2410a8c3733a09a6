ws_park: follower offset with FB on VPARK and the OTA output on the park node

* The OTA is its schematic, the load that S_PARK puts on the park node.
.include $ROOT/build/netlist/ws_ota.spice

* SUPPLY AND BIAS
* A W=2 L=2 diode at 1 uA, as in ws_bias, biases the follower's tail and the OTA's.
VDDA VDDA 0 {vdd}
IBP VBP 0 1u
RBP VBP 0 100meg
XDP VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FOLLOWER
VCTRL_SOURCE CTRLS 0 0.6
RCTRL CTRLS VCTRL 10k
xpark VDDA 0 VBP VCTRL VPARK VPARK ws_park
CW_VPARK VPARK 0 40f

* OTA ON THE PARK NODE
* Outside calibration S_SMP holds INN at the target, so both inputs sit at 0.4 V and the
* OTA sinks or sources what its output level asks of it.
VTGT TGTS 0 0.4
RTGT TGTS VTGT 1k
xota VDDA 0 VBP VTGT VTGT VPARK ws_ota

.control
set num_threads=1
op
set worst = 0
foreach level 0.3 0.6 0.9 1.0
  alter VCTRL_SOURCE dc = $level
  op
  let offset = 1000 * (v(VPARK) - v(VCTRL))
  let magnitude = abs(offset)
  echo "VCTRL $level V: VPARK - VCTRL $&offset mV"
  if magnitude gt $worst
    set worst = "$&magnitude"
  end
end
echo "park_offset_mv = $worst"
.endc

.end

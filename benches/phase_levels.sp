* whiteslope phase_levels: ws_switch with its phases high 0.18 V below and above VDDA

* SUPPLY AND NEIGHBOURS
VDDA VDDA 0 {vdd}
VPR PHI_RST 0 {vdd}
VPA PHI_RAMP 0 {vdd}
VPS PHI_SMP 0 {vdd}
VPC PHI_CAL 0 {vdd}
VTOP VTOP 0 1.4
VTGT VTGT 0 0.4
RRAMP RAMP 0 1G
RSINK SINK 0 1G
CCTRL VCTRL 0 1p
VPARK VPARK 0 0.6
xswitch VDDA 0 PHI_RST PHI_RAMP PHI_SMP PHI_CAL VTOP RAMP VTGT OTA_INN SINK OTA_OUT VCTRL
+ VPARK ws_switch

.control
set num_threads=1

* EVERY PHASE HIGH AT VDDA, THEN 0.18 V BELOW AND ABOVE IT
* S_RST, S_SINK and S_CAL must stay fully driven; the figure is the extra VDDA current that
* the input inverters draw when the digital supply differs from VDDA.
op
let supply = v(VDDA)
let reference = -i(VDDA)
set supply = "$&supply"
set reference = "$&reference"
set worst_current = 0
set worst_drive = 0
foreach offset -0.18 0.18
  let level = $supply + $offset
  alter VPR dc = $&level
  alter VPA dc = $&level
  alter VPS dc = $&level
  alter VPC dc = $&level
  op
  let extra_ua = 1e6 * (-i(VDDA) - $reference)
  let drive = max(abs(v(xswitch.rst_b)), abs($supply - v(xswitch.cal_on)))
  let drive = max(drive, abs($supply - v(xswitch.sink_on)))
  echo "phases high at VDDA $offset V: extra VDDA current $&extra_ua uA, drive error $&drive V"
  if extra_ua gt $worst_current
    set worst_current = "$&extra_ua"
  end
  if drive gt $worst_drive
    set worst_drive = "$&drive"
  end
end
echo "phase_input_current_ua = $worst_current"
echo "phase_drive_error_v = $worst_drive"
.endc

.end

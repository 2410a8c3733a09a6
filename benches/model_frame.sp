* whiteslope model tables: ramp-node capacitance with the dark and the bright bank

.include $ROOT/spice/ws_rampgen.spice
.include $ROOT/benches/frame.inc
.param vin0 = 1.3 vin1 = 1.25

* PROBE
* It reaches RAMP through a resistor that is open until the control block alters it.
vprobe probe 0 dc 0.9 ac 1
rprobe probe RAMP 1e15

.control
set num_threads=1
shell rm -f cap_table.txt

* RAMP-NODE CAPACITANCE, DARK AND BRIGHT BANK
* One AC point at 10 kHz at each RAMP level, S_RST open and the sink off.
foreach image 0 1
  alterparam bank_bright = $image
  reset
  alter rprobe = 1
  foreach level $cap_levels
    alter vprobe dc = $level
    ac lin 1 10k 10k
    let c_ramp = abs(imag(i(vprobe))) / (2 * pi * 10e3)
    set c_text = "$&c_ramp"
    echo "$image $level $c_text" >> cap_table.txt
  end
end

echo "model_cap_sweeps = 1"
.endc

.end

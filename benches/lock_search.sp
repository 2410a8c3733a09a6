* whiteslope lock search: locked VCTRL with phases from bench sources

.include $ROOT/spice/ws_rampgen.spice
.include $ROOT/benches/frame.inc
.param vin0 = 1.3 vin1 = 1.25
.include $ROOT/benches/search.inc

.control
echo "vctrl_search = $vic_lock"
echo "slope_search = $slope_d"
.endc

.end

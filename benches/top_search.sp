* whiteslope top search: locked VCTRL at load 1.0 with phases from bench sources

.include $ROOT/spice/ws_rampgen.spice
.include $ROOT/benches/frame.inc
.param vin0 = 1.3 vin1 = 1.25 load = 1.0
.include $ROOT/benches/search.inc

.control
echo "vctrl_search = $vic_lock"
.endc

.end

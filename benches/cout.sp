* whiteslope cout: output capacitance between RAMP and VSSA

vssa VSSA 0 0
vramp RAMP 0 dc 0.9 ac 1
xcout RAMP VSSA ws_cout

.control
set num_threads=1
ac lin 1 10k 10k
let c_out = 1e12 * abs(imag(i(vramp))) / (2 * pi * 10e3)
echo "c_out_pf = $&c_out"
.endc

.end

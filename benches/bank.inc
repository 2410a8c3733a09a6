* BANK LOAD OF THE FRAME BENCHES
* The bank's tables start empty and are filled from the sweep below before any other analysis.
* A bench states its image with bank_bright (0 dark frame, 1 flat bright frame).
.param bank_bright = 0
.param bank_mean = 0
.param bd0 = 0 bd1 = 0 bd2 = 0 bd3 = 0 bd4 = 0 bd5 = 0 bd6 = 0 bd7 = 0 bd8 = 0 bd9 = 0 bd10 = 0
.param bd11 = 0 bd12 = 0 bd13 = 0 bd14 = 0 bd15 = 0 bd16 = 0 bd17 = 0 bd18 = 0 bd19 = 0 bd20 = 0
.param bd21 = 0 bd22 = 0 bd23 = 0 bd24 = 0 bd25 = 0 bd26 = 0 bd27 = 0 bd28 = 0 bd29 = 0 bd30 = 0
.param bd31 = 0 bd32 = 0 bd33 = 0 bd34 = 0 bd35 = 0 bd36 = 0 bd37 = 0 bd38 = 0 bd39 = 0 bd40 = 0
.param bd41 = 0 bd42 = 0 bd43 = 0 bd44 = 0 bd45 = 0 bd46 = 0 bd47 = 0 bd48 = 0 bd49 = 0 bd50 = 0
.param bd51 = 0 bd52 = 0 bd53 = 0 bd54 = 0 bd55 = 0
.param bb0 = 0 bb1 = 0 bb2 = 0 bb3 = 0 bb4 = 0 bb5 = 0 bb6 = 0 bb7 = 0 bb8 = 0 bb9 = 0 bb10 = 0
.param bb11 = 0 bb12 = 0 bb13 = 0 bb14 = 0 bb15 = 0 bb16 = 0 bb17 = 0 bb18 = 0 bb19 = 0 bb20 = 0
.param bb21 = 0 bb22 = 0 bb23 = 0 bb24 = 0 bb25 = 0 bb26 = 0 bb27 = 0 bb28 = 0 bb29 = 0 bb30 = 0
.param bb31 = 0 bb32 = 0 bb33 = 0 bb34 = 0 bb35 = 0 bb36 = 0 bb37 = 0 bb38 = 0 bb39 = 0 bb40 = 0
.param bb41 = 0 bb42 = 0 bb43 = 0 bb44 = 0 bb45 = 0 bb46 = 0 bb47 = 0 bb48 = 0 bb49 = 0 bb50 = 0
.param bb51 = 0 bb52 = 0 bb53 = 0 bb54 = 0 bb55 = 0
vbank_image bank_image 0 {bank_bright}
.include $ROOT/benches/bank_load.inc

* COLUMN SWEEP
* RAMP follows this source only while rbank_sweep is altered to 1 Ohm for the sweep; otherwise
* the resistor is open.
.param bank_sweep_time = {1.16 * 4096 * tclk}
vbank_sweep bank_sweep 0 pwl(0 1.48 1u 1.48 {1u + bank_sweep_time} 0.32)
rbank_sweep bank_sweep RAMP 1e15
vbank_time bank_time 0 {1.2u + bank_sweep_time}
vbank_columns bank_columns_value 0 {bank_columns}

.control
set num_threads=1

* C(V) OF THE TWO COLUMNS
* Column 0 at the dark level and column 1 at the bright level, RAMP swept from 1.48 to 0.32 V at
* the ramp's own slope. The charge that each column's INP gives back between two levels is its
* C(V) there, in both states and through its trip. The alters end at the reset below.
alter rbank_sweep = 1
alter vin0_source dc = 1.30
alter vin1_source dc = 0.50
let t_sweep = @vbank_time[dc]
set t_sweep = "$&t_sweep"
tran 10n $t_sweep 0 100n
let q_dark = integ(i(vsense0))
let q_bright = integ(i(vsense1))

* TABLES
echo "* ws_comp C(V) tables (F) of this run's sweep, written by benches/bank.inc" > bank_table.spice
meas tran t_edge when v(ramp)=0.34 fall=1
meas tran dark_low find q_dark at=t_edge
meas tran bright_low find q_bright at=t_edge
let cell = 0
while cell lt 56
  let level = 0.36 + 0.02 * cell
  meas tran t_edge when v(ramp)=$&level fall=1
  meas tran dark_high find q_dark at=t_edge
  meas tran bright_high find q_bright at=t_edge
  let c_dark = (dark_high - dark_low) / 0.02
  let c_bright = (bright_high - bright_low) / 0.02
  set index = "$&cell"
  set c_dark = "$&c_dark"
  set c_bright = "$&c_bright"
  alterparam bd$index = $c_dark
  alterparam bb$index = $c_bright
  echo ".param bd$index = $c_dark bb$index = $c_bright" >> bank_table.spice
  if abs(level - 0.40) lt 1e-3
    let dark_bottom = dark_high
    let bright_bottom = bright_high
  end
  if abs(level - 1.40) lt 1e-3
    let dark_top = dark_high
    let bright_top = bright_high
  end
  let dark_low = dark_high
  let bright_low = bright_high
  let cell = cell + 1
end

* NORMAL IMAGE
* Columns spread evenly from the dark to the bright level: a column's charge over the ramp
* moves linearly with its input while the two states differ by a constant, so the mean of the
* two measured columns stands for the spread.
let column_dark = (dark_top - dark_bottom) / 1.0
let column_bright = (bright_top - bright_bottom) / 1.0
let bank_mean = (column_dark + column_bright) / 2
set bank_mean = "$&bank_mean"
alterparam bank_mean = $bank_mean
echo ".param bank_mean = $bank_mean" >> bank_table.spice
let column_dark_ff = column_dark * 1e15
let column_bright_ff = column_bright * 1e15
let share_pf = @vbank_columns[dc] * bank_mean * 1e12
echo "bank_column_dark_ff = $&column_dark_ff"
echo "bank_column_bright_ff = $&column_bright_ff"
echo "bank_comparator_share_pf = $&share_pf"
reset
.endc

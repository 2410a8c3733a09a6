# Comparator bank load

The ramp drives one comparator input per column of its bank plus the wire between them. We
model that load as 258 ws_comp inputs and a linear wire share, so that the benches see the
bank's real C(V), its change with the image, and the trip of every column.

## The bank

A readout bank of the reference chip holds 260 column-parallel readout circuits, with the
ramp generator in the bank's peripheral circuit ("CMOS flat-panel X-ray detector with
dual-gain active pixel sensors and column-parallel readout circuits", section II; section V
counts the same 260 channels in each of five banks). One ramp therefore drives 260 comparator
inputs. Two of them are the IP's own columns, simulated as transistors, and the bench load
carries the other 258.

- Comparator share: 258 times the mean RAMP-side capacitance of a column over the ramp, for a
  normal image whose column inputs spread evenly from the dark level (1.30 V) to the bright
  level (0.50 V).
- Wire share: the rest of 20 pF x load, linear.
- Images: a dark frame has every column at 1.30 V, a flat bright frame every column at 0.50 V,
  and a half-bright frame half of each.

## How a bench builds the load

Every frame bench (calib, loop, noise, inl, window, top_search, bank and inl_bright) starts
with a sweep in `benches/bank.inc`. RAMP is pulled from 1.48 to 0.32 V at the ramp's own slope
through a 1 Ohm resistor, with column 0 at 1.30 V and column 1 at 0.50 V, and the charge that
each column's INP gives back between 20 mV steps is its C(V) there. Both states and the trip
are in these two curves. The tables then set the bank element of `benches/bank_load.inc`:

    C_bank(V) = 258 x ((1 - b) C_dark(V) + b C_bright(V)),   b = fraction of bright columns

and the wire is 20 pF x load less 258 times the mean of the two columns. A column's charge
over the ramp moves linearly with its input while the two states differ by a constant, so the
mean of a dark and a bright column stands for the normal image. The tables come from the same
corner, bias and mismatch sample as the bench. The top bench cannot run a sweep before its
logic starts (Icarus runs once in an ngspice process), so it includes the tables that its
lock search deck wrote into the same folder, and its bank follows column 0 from the dark
frames to the bright one.

The sweep adds about 3 s to each run of a frame bench, which takes 45 to 80 s for inl or bank
(measured on the ss_cold bank deck cut after the sweep).

## Comparator C(V)

The `comp_cv` bench sweeps five comparators at the ramp's slope, biased from the same units as
the `comp` bench. The column at 0.30 V stays in the input-below-RAMP state over the whole
range and the one at 1.50 V in the input-above-RAMP state; the columns at 0.50, 0.90 and
1.30 V trip inside it. Figures in fF, schematic, `comp_cv` runs on commit 6fe9dc1 (followers)
and on the comparator of commit 5751c7d.

| comparator | corner | input below RAMP | input above RAMP | span with trips | bright less dark charge |
|---|---|---|---|---|---|
| first (5751c7d) | tt | 24.4 to 33.0 | 7.4 to 30.3 | 31.4 | 11.6 fC |
| first (5751c7d) | ss_cold | 24.5 to 33.2 | 7.9 to 33.2 | 30.8 | 7.7 fC |
| first (5751c7d) | ff_hot | 24.1 to 32.7 | 7.3 to 21.6 | 33.3 | 11.9 fC |
| followers | tt | 1.21 to 1.31 | 1.21 to 1.31 | 0.10 | 0.000 fC |
| followers | ss_cold | 1.21 to 1.30 | 1.21 to 1.30 | 0.10 | 0.000 fC |
| followers | ff_hot | 1.21 to 1.31 | 1.21 to 1.31 | 0.10 | 0.000 fC |

The first comparator's share is 258 x 19.9 fF = 5.1 pF, a quarter of the nominal C_L. Its
failure and the fix are in `comparator-input-capacitance.md`. With the followers the share is
258 x 1.24 fF = 0.32 pF.

## The bow by hand

C_TOT is the bank, C_O (80 pF in the resized core of commit 5751c7d) and 1 pF of wire on
RAMP, about 96 pF at tt, load 0.7. A charge dQ that the bank takes around one level delays
the rest of the ramp by dQ / I_R, so after that level the ramp runs h = dQ / C_TOT above its
line. Against a best-fit line over the window, a step h at a fraction f of the window leaves
about h (1 - f + 3 f (1 - f) (2 f - 1)) at its edge, for f below one half.

- First comparator, dark frame: the column sits near 9 fF and rises to 27 fF around its trip.
  The excess over 9 fF inside the window is 4.3 fC a column, centred at 1.21 V, so
  dQ = 258 x 4.3 fC = 1.1 pC, h = 11.5 mV and f = 0.15: about 6.7 mV of INL by hand. The
  `inl` bench reads 6.19 mV (tt, load 0.7). The step is spread over 0.3 V, which is why the
  simulation reads a little less.
- First comparator, half-bright frame: 129 bright columns add 129 x 11.6 fC = 1.5 pC over the
  ramp, so at a fixed current the ramp ends 1.5 pC / 96 pF = 16 mV high (the `bank` bench
  reads 15.9 mV). Once the loop settles, the dark columns' codes shrink by that fraction of
  their own: -408 x 1.5 pC / 96 pC = -6 LSB at 1.30 V, partly offset by the bright columns'
  larger charge above 1.30 V (`bank` reads -5.2 and -9.3 LSB for the columns at 1.30 and
  1.25 V).
- Followers: the column capacitance falls by 0.1 fF from 0.4 to 1.4 V, nearly linearly. A
  linear change dC_bank over the window W = 0.9 V leaves dC_bank W / (12 C_TOT), here
  258 x 0.09 fF x 0.9 V / (12 x 96 pF) = 0.02 mV.

## Limits

- `bank_dark_shift`, within +-0.5 LSB. The back end subtracts an offset map taken from dark
  frames and divides by a gain map from near-saturation frames (reference, section V). A
  shift that depends on the image is in neither map, so it stays in every half-bright frame
  as a band along the rows. We hold it inside half an LSB, the ADC's own quantization, which
  is also below the 0.59 LSB column FPN that the reference chip reached after correction
  (section V).
- `comp_image_charge`, within +-0.47 fC. A dark column at 1.30 V codes 410, and a half-bright
  frame has 129 bright columns, so the shift is 410 x 129 x dq / Q_TOT. With C_TOT no smaller
  than 50 pF (the first cut's least, which the 80 pF C_O only raises), 0.5 LSB allows
  dq = 0.5 x 50 pC / (410 x 129) = 0.47 fC.
- `comp_input_flatness`, at most 1.0 fF. The plan gives voltage-dependent capacitance on RAMP
  0.4 mV of the 0.98 mV INL ("whiteslope: architecture, ports and budgets", section 4). A column whose capacitance changes by dC across the ramp leaves
  258 dC W / (12 C_TOT), so dC = 12 x 50 pF x 0.4 mV / (0.9 V x 258) = 1.0 fF. A trip peak
  acts as a step rather than a slope, and the `inl` and `inl_bright` rows judge it directly.
- `inl_bright`: the specification's INL limit, on a flat bright frame, where every column
  trips at 0.50 V inside the window.

## Results

With the followers, every row of the section holds at all five corners (schematic,
`signoff sim` of each bench on commit 6fe9dc1, one load a run, no mismatch samples). INL in mV,
shift in LSB.

| corner | inl, load 0.7 / 1.3 | inl_bright, load 0.7 / 1.3 | bank shift, load 0.7 / 1.3 | comp_cv span | image charge |
|---|---|---|---|---|---|
| tt | 0.118 / 0.128 | 0.123 / 0.132 | -0.018 / 0.000 | 0.103 fF | 0.000 fC |
| ss_cold | 0.121 / 0.134 | 0.125 / 0.138 | -0.001 / 0.000 | 0.100 fF | 0.000 fC |
| ss_hot | 0.197 / 0.202 | 0.201 / 0.207 | 0.000 / 0.000 | 0.092 fF | 0.000 fC |
| ff_cold | 0.108 / 0.110 | 0.111 / 0.114 | 0.000 / 0.000 | 0.112 fF | 0.000 fC |
| ff_hot | 0.210 / 0.196 | 0.213 / 0.200 | 0.000 / 0.000 | 0.104 fF | 0.000 fC |

The `bank_dark_shift` row is judged at load 0.7, where C_TOT is smallest and the shift
largest; load 1.3 was run once for the table. The shift is read to about 0.02 LSB: both ramps run at the dark frame's lock and each code is
taken against the time that its own ramp needs to reach the target, which is what the loop
sets once it has settled on the image. The comparator's delay does not scale with the ramp, so
the reading is off by the delay times the change of ramp current, 0.2 LSB for the first
comparator and nothing measurable with the followers.

On the same load the first comparator reads 6.19 mV of INL in a dark frame, 1.33 mV in a flat
bright frame and a shift of -5.2 and -9.3 LSB (tt, load 0.7). With the followers the
`comp_delay_difference` row reads -6.2 to -17.9 ns over the five corners, and the comparator
draws 16.3 uA at tt (`comp` bench). The `window`, `loop` and `noise` benches run on the new
load at tt, load 0.7, and meet their rows (0.43 V, 0.002 and 87 uV rms).

The top bench at tt runs its dark frames on the dark bank and its signal frame on the flat
bright bank. It reads a ramp end of -0.399 mV in the dark frame and -0.397 mV in the signal
frame, code spans of 3296 and 3297 and 0.113 mW (schematic, commit 6fe9dc1). That run took
35.6 minutes of one core, 41.8 minutes on the shared machine, past the bench's 40-minute
limit, so it ran from a scratch configuration that includes `signoff/whiteslope.toml` and sets
patience = 3. The top bench was not run at the other corners.

## Left open

- The normal image is the mean of a dark and a bright column. With the followers the two
  columns are equal, so this only matters for a comparator whose states differ.
- The frame benches other than bank and inl_bright state the dark frame. On the new load,
  calib ran at tt, load 1.0, with its ten mismatch samples (-0.39 mV, 3 sigma -1.21 mV), and
  loop, noise and window at tt, load 0.7. None of them ran at the other corners.
- Each frame bench run now pays for the sweep, and the section adds the comp_cv, bank and
  inl_bright benches. By our estimate that is about 30 minutes of one core over the five
  corners and the mismatch samples, or 4 minutes of the whole run on 8 cores.

# Charge at S_CAL closing

The charge bench holds RAMP at the target, presets VCTRL to 0.3, 0.6 and 0.9 V, and reads
C_CAL times the steps of VCTRL at S_CAL closing and opening, with the OTA's own current taken
out. At tt it reads 19.3 fC at 0.3 V, -0.2 fC at 0.6 V and -12.8 fC at 0.9 V (schematic,
`charge` bench), against 4 fC. The park holds OTA_OUT at VPARK (0.60 V at tt), so closing
S_CAL shares C_OUT (VCTRL - VPARK) with C_CAL, and the large stacked OTA devices make C_OUT
about 50 fF instead of the planned 15 to 25 fF. Its first version read the step over the
whole phase, which also counted the OTA's finite-gain current (18 fC at 0.3 V), so it now
reads the two edges alone.

At lock, VCTRL stays within about 0.1 V of VPARK over the corners and loads, which moves the
lock by about C_OUT x 0.1 V x D / (K C_CAL), about 1 mV. The `calib` rows carry that cost.
The row stays in `signoff/pending` until the OTA output node is smaller or VPARK follows the
load.

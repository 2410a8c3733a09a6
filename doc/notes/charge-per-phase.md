# Charge at S_CAL closing

The charge bench holds RAMP at the target, presets VCTRL to 0.3, 0.6 and 0.9 V, and reads
C_CAL times the step of VCTRL over one calibration phase. At tt it reads 38 fC at 0.3 V,
3.8 fC at 0.6 V and -17 fC at 0.9 V (schematic, `charge` bench), against 4 fC. The park
holds OTA_OUT at VPARK (0.60 V at tt), so closing S_CAL shares C_OUT (VCTRL - VPARK) with
C_CAL, and the stacked OTA devices make C_OUT about 0.13 pF instead of the planned 15 to
25 fF.

At lock, VCTRL stays within about 0.1 V of VPARK over the corners and loads, which moves the
lock by about C_OUT x 0.1 V x D / (K C_CAL), 2 to 3 mV. The `calib` rows carry that cost.
The row stays in `signoff/pending` until the OTA output node is smaller or VPARK follows the
load.

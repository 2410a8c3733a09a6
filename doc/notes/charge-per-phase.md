# Charge at S_CAL closing

The charge bench holds RAMP at the target, presets VCTRL to 0.3, 0.6 and 0.9 V, and reads
C_CAL times the steps of VCTRL at S_CAL closing and opening, with the OTA's own current taken
out. Its first version read the step over the whole phase, which also counted the OTA's
finite-gain current (18 fC at 0.3 V, tt), so it now reads the two edges alone.

With the first OTA it read 19 fC at 0.3 V, -0.2 fC at 0.6 V and -13 fC at 0.9 V at tt
(schematic), with VPARK at 0.60 V, so C_OUT was about 50 fF against the planned 15 to 25 fF.
The wide drain segments that give the present OTA its output range raise C_OUT to about
190 fF, and the bench now reads 61 to 86 fC, worst at ss_cold where VPARK sits near 0.3 V.

At lock, VCTRL stays within about 0.06 V of VPARK over the corners and loads, which moves the
lock by about C_OUT x 0.06 V x D / (K C_CAL), about 1 mV with C_CAL = 80 pF. The `calib`
rows carry that cost and are met. The row stays in `signoff/pending` until the OTA output
node is smaller or the park follows the load.

## With the resized OTA

The OTA for the fifth corner has W=200 L=1 drain segments on both sides of OUT, which hold
about 250 fF there. The bench reads 85 fC at tt and 167 fC at ff_hot, where VPARK sits near
0.97 V and the preset of 0.3 V is 0.67 V away (schematic, full run of the resized core). At
lock VCTRL stays within about 0.1 V of VPARK, and the 280 pF C_CAL takes the charge, so the
calib rows read -0.54 to -0.07 mV over the corners and loads. The row stays pending: it
asks for 4 fC at presets 0.3 V away from the park, which no OTA with the output range of
`vctrl-window-ff-hot.md` can meet without a park that follows VCTRL itself.

## With a follower park

ws_park, a 1 uA follower of VCTRL with an LVT PMOS pair, now drives the park node in place of
the replica branch of ws_bias (design note "Park on a follower of VCTRL"). OTA_OUT then waits
within about 2 mV of VCTRL, and the bench reads 0.15 to 0.20 fC over the five corners and 0.15
to 0.21 fC at the four crossings (schematic of ws_park and ws_bias, drawn core, one `signoff
sim` run a corner). The row is met and has left `signoff/pending`.
